* kudrel_core2: stage-2 core of the kudrel pipeline ADC (IHP SG13G2, 1.2 V)
*
* Derived from kudrel_core1 by scaling, s = 1/2 (its load, stage 3's 50 fF plus
* comparators, is about half of stage 1's): sampling capacitors 100 fF per side
* (two 50 fF halves), switch widths x 1/2, tails, pair, neutralisation and
* sinks x 1/2 (152 uA per side, 45 uA at SPEED=0), loads and degeneration x 2.
* Every current and conductance scales together, so G keeps stage 1's value:
* 1.912 simulated at tt, SPEED=1, driving kudrel_core3 and 2 x 15 fF per side
* (settle deck with this core under test). The circuit, the phases, the DAC
* and the quarter-bias switching (k_L = 1.95, k_s = 1.84) are kudrel_core1's.
* Unless marked as simulated on this core, the figures below are kudrel_core1's
* simulated values scaled by s (currents, widths and capacitances x 1/2,
* resistances x 2). Resistor values and switch R_on are simulated for this
* core's devices (kit models: rppd at tt, MOS at ss_cold).
*
* Bottom-plate sampler with CMOS transmission gates, split-capacitor 1.5-bit DAC,
* open-loop residue amplifier (PMOS pair, split tails, resistor degeneration,
* rppd loads to ground, replica-controlled output sinks), replica-bias loop,
* SPEED switches and DAC drivers.
*
*   VOUTP - VOUTN = G (x - d Vref/2),  x = VINP - VINN,  d = DP - DN
*   G = [Cs/(Cs+Cp)] * R_out / (Z_s + 1/gm)
*       Z_s   = Rs/2 || r_tail,   R_out = R_L || r_sink || r_pair (1 + gm Z_s)
*   L = gm Rs/2 = 6.1 at tt (gm 1.56 mS at 152 uA, Rs/2 = 3.90 kohm).
* The MOS output resistances (tt, SPEED=1: r_tail 14.4 kohm, r_sink 56 kohm,
* r_pair 13 kohm) set G together with the resistors, as in stage 1 (design
* note "cores: stage gain set by MOS output resistances, not by resistors
* alone").
*
* Sampling (S high): bottom plates track VINP/VINN (stage 1's residue), top
* plates held at VTCM (SE high); the falling edge of SE is the sampling
* instant. Amplify (A high): per side the 100 fF capacitor is two 50 fF halves.
*   P side: half a -> VREFP if DP else VCM; half b -> VREFN if DN else VCM
*   N side: half a -> VREFN if DP else VCM; half b -> VREFP if DN else VCM
* so the bottom-plate differential becomes d Vref/2; the common-source pair
* inverts, which gives the sign above.
*
* Quarter bias (SPEED = 0): kudrel_bias scales the bias by 1/4; the same
* devices stay on. The tails carry 45 uA (0.30 of 152 uA) and the pair's gm
* falls to 0.46 of its full value (0.72 / 1.56 mS); loads and degeneration are
* switched up by k_L = 1.95 and k_s = 1.84, and the output sinks take up the
* rest of the common mode.
*
* Replica bias: the same replica and error amplifier as kudrel_core1 (30 uA
* tail), here a 1/5 copy of one half (tail, pair device at VTCM, load, sink),
* its load tapped at one half and compared with the same tap of an identical
* string from VCM; the error amplifier drives both sinks' gates (VCTRL).
* The dominant pole is the gate capacitance on VCTRL, about 1.1 pF here
* (2 pF in stage 1), while the replica's own nodes are stage 1's, so the
* loop crosses over higher and with less phase margin than stage 1's.
* Phase margin (bench/replica_pm.sp with this core in place of kudrel_core1,
* 65 fF per output):
* 71-80 degrees over tt, ss_cold, ff_hot and both modes; crossover 5.0-13.6 MHz.
*
* Bias inputs (from kudrel_bias): VBP = gate of diode PMOS units W=10u L=1u
* carrying 10 uA each (2.5 uA at SPEED=0); VTCM = top-plate common mode, 0.2 V
* of tail headroom; VBN unused here.
* Junction areas: computed by the kit subcircuit from w and ng.
*
* Ports (doc/ports.md): VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM
*                       S SB SE SEB A AB DP DN SPEED VBP VBN VTCM
.subckt kudrel_core2 VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB
+ A AB DP DN SPEED VBP VBN VTCM

* ---------------------------------------------------------------- mode logic
* SPEEDB: complement of SPEED for the PMOS mode switches (static, minimum size)
XMSI1 SPEEDB SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSI2 SPEEDB SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u

* ---------------------------------------------------------------- DAC drivers
* DPB, DNB: complements; EA = A.DP (ref switch of the a halves), EC = A./DP
* (VCM switch of the a halves), FA = A.DN, FC = A./DN (b halves).
* NAND2 + INV each; minimum-size gates, they drive about 15 fF of TG gates.
XDI1 DPB DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDI2 DPB DP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDI3 DNB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDI4 DNB DN VDD VDD sg13_lv_pmos w=1u l=0.13u
* EA: NAND(A,DP) -> EAB, INV -> EA
XEA1 EAB A  nea VSS sg13_lv_nmos w=1u l=0.13u
XEA2 nea DP VSS VSS sg13_lv_nmos w=1u l=0.13u
XEA3 EAB A  VDD VDD sg13_lv_pmos w=1u l=0.13u
XEA4 EAB DP VDD VDD sg13_lv_pmos w=1u l=0.13u
XEA5 EA EAB VSS VSS sg13_lv_nmos w=1u l=0.13u
XEA6 EA EAB VDD VDD sg13_lv_pmos w=2u l=0.13u
* EC: NAND(A,DPB)
XEC1 ECB A   nec VSS sg13_lv_nmos w=1u l=0.13u
XEC2 nec DPB VSS VSS sg13_lv_nmos w=1u l=0.13u
XEC3 ECB A   VDD VDD sg13_lv_pmos w=1u l=0.13u
XEC4 ECB DPB VDD VDD sg13_lv_pmos w=1u l=0.13u
XEC5 EC ECB VSS VSS sg13_lv_nmos w=1u l=0.13u
XEC6 EC ECB VDD VDD sg13_lv_pmos w=2u l=0.13u
* FA: NAND(A,DN)
XFA1 FAB A  nfa VSS sg13_lv_nmos w=1u l=0.13u
XFA2 nfa DN VSS VSS sg13_lv_nmos w=1u l=0.13u
XFA3 FAB A  VDD VDD sg13_lv_pmos w=1u l=0.13u
XFA4 FAB DN VDD VDD sg13_lv_pmos w=1u l=0.13u
XFA5 FA FAB VSS VSS sg13_lv_nmos w=1u l=0.13u
XFA6 FA FAB VDD VDD sg13_lv_pmos w=2u l=0.13u
* FC: NAND(A,DNB)
XFC1 FCB A   nfc VSS sg13_lv_nmos w=1u l=0.13u
XFC2 nfc DNB VSS VSS sg13_lv_nmos w=1u l=0.13u
XFC3 FCB A   VDD VDD sg13_lv_pmos w=1u l=0.13u
XFC4 FCB DNB VDD VDD sg13_lv_pmos w=1u l=0.13u
XFC5 FC FCB VSS VSS sg13_lv_nmos w=1u l=0.13u
XFC6 FC FCB VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---------------------------------------------------------------- sampler
* Switch length: every TG at L = 0.3u. At ss_cold (1.08 V, 0 C) both devices
* of a TG are near threshold at 0.5 V; the kit's threshold falls with L, so at
* equal W/L a TG of L = 0.3u has R_on 0.8/2.4/3.0 kohm at 0.3/0.5/0.7 V against
* 2.2/24/4.7 kohm at L = 0.13u (N W/L = 10, P W/L = 20, simulated).
* Input TGs, one per half: N 1.5u / P 3u (W/L 5 / 10), R_on 1.7/5.5/5.9 kohm
* at 0.3/0.5/0.7 V, ss_cold (simulated; the narrow devices do a little worse
* than twice stage 1's): at most 0.30 ns with a 50 fF half (tracking lasts
* 11 ns).
XSPA1 VINP S  BPA VSS sg13_lv_nmos w=1.5u l=0.3u
XSPA2 VINP SB BPA VDD sg13_lv_pmos w=3u l=0.3u
XSPB1 VINP S  BPB VSS sg13_lv_nmos w=1.5u l=0.3u
XSPB2 VINP SB BPB VDD sg13_lv_pmos w=3u l=0.3u
XSNA1 VINN S  BNA VSS sg13_lv_nmos w=1.5u l=0.3u
XSNA2 VINN SB BNA VDD sg13_lv_pmos w=3u l=0.3u
XSNB1 VINN S  BNB VSS sg13_lv_nmos w=1.5u l=0.3u
XSNB2 VINN SB BNB VDD sg13_lv_pmos w=3u l=0.3u
* Sampling capacitors: 50 fF halves (5.73 um square cmim: 32.8 um^2 at
* 1.5 fF/um^2 = 49.2 fF, plus 0.9 fF of fringe at 40 aF/um)
XCPA TP BPA cap_cmim w=5.73u l=5.73u
XCPB TP BPB cap_cmim w=5.73u l=5.73u
XCNA TN BNA cap_cmim w=5.73u l=5.73u
XCNB TN BNB cap_cmim w=5.73u l=5.73u
* Top-plate reset to VTCM on SE. While this stage samples, this switch is in
* series with its sampling capacitors and so with stage 1's load: it must be
* fast. N 2u / P 2u at L = 0.3u, R_on 1.1 kohm at VTCM = 0.27 V (ss_cold,
* simulated), 0.11 ns with the 100 fF behind it; junctions add about 4 fF to
* the top plate.
XSTP1 TP SE  VTCM VSS sg13_lv_nmos w=2u l=0.3u
XSTP2 TP SEB VTCM VDD sg13_lv_pmos w=2u l=0.3u
XSTN1 TN SE  VTCM VSS sg13_lv_nmos w=2u l=0.3u
XSTN2 TN SEB VTCM VDD sg13_lv_pmos w=2u l=0.3u

* ---------------------------------------------------------------- DAC switches
* TGs N 2u / P 4u at L = 0.3u: R_on 1.2/3.9/4.5 kohm at VREFN/VCM/VREFP,
* ss_cold (simulated), x 50 fF = 0.22 ns at most
* P side, half a: VREFP (EA) or VCM (EC)
XDPA1 BPA EA  VREFP VSS sg13_lv_nmos w=2u l=0.3u
XDPA2 BPA EAB VREFP VDD sg13_lv_pmos w=4u l=0.3u
XDPA3 BPA EC  VCM   VSS sg13_lv_nmos w=2u l=0.3u
XDPA4 BPA ECB VCM   VDD sg13_lv_pmos w=4u l=0.3u
* P side, half b: VREFN (FA) or VCM (FC)
XDPB1 BPB FA  VREFN VSS sg13_lv_nmos w=2u l=0.3u
XDPB2 BPB FAB VREFN VDD sg13_lv_pmos w=4u l=0.3u
XDPB3 BPB FC  VCM   VSS sg13_lv_nmos w=2u l=0.3u
XDPB4 BPB FCB VCM   VDD sg13_lv_pmos w=4u l=0.3u
* N side, half a: VREFN (EA) or VCM (EC)
XDNA1 BNA EA  VREFN VSS sg13_lv_nmos w=2u l=0.3u
XDNA2 BNA EAB VREFN VDD sg13_lv_pmos w=4u l=0.3u
XDNA3 BNA EC  VCM   VSS sg13_lv_nmos w=2u l=0.3u
XDNA4 BNA ECB VCM   VDD sg13_lv_pmos w=4u l=0.3u
* N side, half b: VREFP (FA) or VCM (FC)
XDNB1 BNB FA  VREFP VSS sg13_lv_nmos w=2u l=0.3u
XDNB2 BNB FAB VREFP VDD sg13_lv_pmos w=4u l=0.3u
XDNB3 BNB FC  VCM   VSS sg13_lv_nmos w=2u l=0.3u
XDNB4 BNB FCB VCM   VDD sg13_lv_pmos w=4u l=0.3u

* ---------------------------------------------------------------- amplifier
* Tails: 15 x the VBP unit (W=10u L=1u, 10 uA): 152 uA each at 0.2 V (45 uA at
* SPEED=0). Stage 1's current density (10 uA per 10 um): at half of it the
* tail sat in triode (in stage 1, r_tail 4.5 instead of 7.2 kohm, and G moved
* 11 % between modes); r_tail 14.4 kohm here. W L = 150 um^2 for matching
* (tail mismatch refers to the input as dI Z_s).
XMT1 SP VBP VDD VDD sg13_lv_pmos w=150u l=1u ng=10
XMT2 SN VBP VDD VDD sg13_lv_pmos w=150u l=1u ng=10
* Pair: W=20u L=0.15u (4 fingers), 7.6 uA/um, gm 1.56 mS at 152 uA (gm/Id 10),
* bulk tied to its own source (no body effect at the 1.08 V corner);
* sigma(Vth) 1.3 mV each (W L = 3 um^2), divided by stage 1's G at the
* converter's input. Short L keeps its gate small against Cs.
XM1 VOUTP TP SP SP sg13_lv_pmos w=20u l=0.15u ng=4
XM2 VOUTN TN SN SN sg13_lv_pmos w=20u l=0.15u ng=4
* Neutralisation: off PMOS of the pair's size from each top plate to the
* opposite output (source = drain), overlap 2 Cgd: the top plate then sees
* Cgd (1+A) + 2 Cgd (1-A) = Cgd (3-A) instead of the Miller Cgd (1+A) (A about
* 2.2, Cgd 8 fF: 6.4 fF instead of 26 fF). Both are overlap capacitances of one
* device type, so the divider keeps its ratio; every part of the top plate is
* half of stage 1's, so Cs/(Cs+Cp) stays near stage 1's simulated 0.84.
XMNP VOUTN TP VOUTN VDD sg13_lv_pmos w=20u l=0.15u ng=4
XMNN VOUTP TN VOUTP VDD sg13_lv_pmos w=20u l=0.15u ng=4
* Degeneration Rs = 2 x 3.90 kohm (L = gm Rs/2 = 6.1 at tt); at SPEED=0 the
* middle 6.55 kohm (0.84 Rs) is added: Rs x 1.84. The PMOS switch (half of
* stage 1's: twice the R_on against twice the resistance) sits at the string's
* middle, the differential AC ground.
XRS1 SP  RSM1 VSS rppd w=1u l=14.912u
XRS2 RSM2 SN  VSS rppd w=1u l=14.912u
XRSX RSM1 RSM2 VSS rppd w=1u l=25.232u
XSWS RSM1 SPEEDB RSM2 VDD sg13_lv_pmos w=10u l=0.13u ng=2
* Loads R_L = 12.26 kohm (w=1u), plus 0.95 R_L (11.65 kohm) below a switch to
* ground at SPEED=0 (k_L = 1.95); the switch is half of stage 1's.
XRLP1 VOUTP GLP VSS rppd w=1u l=47.453u
XRLP2 GLP VSS VSS rppd w=1u l=45.059u
XSWLP GLP SPEED VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRLN1 VOUTN GLN VSS rppd w=1u l=47.453u
XRLN2 GLN VSS VSS rppd w=1u l=45.059u
XSWLN GLN SPEED VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* Output sinks: carry I - 0.5 V/R_L (111 uA; 24 uA at SPEED=0), gate from the
* replica loop. Stage 1's current density: strong inversion (gm/Id about 6,
* Vgs 0.52 V, saturated down to 0.3 V at the output). W L = 104 um^2 for
* matching: sink mismatch refers to the input as dI (Z_s + 1/gm). L = 4u for
* output resistance (about 56 kohm).
* The replica's devices are single fingers of these (exact 1/5 ratios).
XMS1 VOUTP VCTRL VSS VSS sg13_lv_nmos w=26u l=4u ng=5
XMS2 VOUTN VCTRL VSS VSS sg13_lv_nmos w=26u l=4u ng=5

* ---------------------------------------------------------------- replica bias
* 1/5 half circuit: tail 3 units (30 uA, two of the tail's 15 um fingers),
* pair device 4u/0.15u at VTCM (1/5 of 20u), load 5 R_L = 2 x 30.65 kohm tapped
* at one half (each half x 1.95 at SPEED=0), sink 5.2u/4u (one finger of the
* main sink).
XMTR SR VBP VDD VDD sg13_lv_pmos w=30u l=1u ng=2
XMPR VR VTCM SR SR sg13_lv_pmos w=4u l=0.15u
XMSR VR VCTRL VSS VSS sg13_lv_nmos w=5.2u l=4u
XRR1 VR  RRA VSS rppd w=0.5u l=60.08u
XRR2 RRA RRM VSS rppd w=0.5u l=57.06u
XRR3 RRM RRB VSS rppd w=0.5u l=60.08u
XRR4 RRB VSS VSS rppd w=0.5u l=57.06u
XSWR1 RRA SPEED  RRM VSS sg13_lv_nmos w=4u l=0.13u
XSWR2 RRA SPEEDB RRM VDD sg13_lv_pmos w=8u l=0.13u
XSWR3 RRB SPEED  VSS VSS sg13_lv_nmos w=4u l=0.13u
* reference string from VCM, identical, so the two taps match in both modes
XRC1 VCM RCA VSS rppd w=0.5u l=60.08u
XRC2 RCA RCM VSS rppd w=0.5u l=57.06u
XRC3 RCM RCB VSS rppd w=0.5u l=60.08u
XRC4 RCB VSS VSS rppd w=0.5u l=57.06u
XSWC1 RCA SPEED  RCM VSS sg13_lv_nmos w=4u l=0.13u
XSWC2 RCA SPEEDB RCM VDD sg13_lv_pmos w=8u l=0.13u
XSWC3 RCB SPEED  VSS VSS sg13_lv_nmos w=4u l=0.13u
* Error amplifier: PMOS pair at 0.25 V input, tail 1 unit (10 uA), NMOS mirror
* sized so that its diode sits near the sinks' Vgs (no systematic offset).
* rppd values above: simulated with the kit model at tt, 27 C (260 ohm/sq).
* RRM up -> less current in XEA -> VCTRL up -> sinks pull VR down.
XMET EAT VBP VDD VDD sg13_lv_pmos w=10u l=1u
XMEA EAD RRM EAT EAT sg13_lv_pmos w=4u l=1u
XMEB VCTRL RCM EAT EAT sg13_lv_pmos w=4u l=1u
XMEC EAD EAD VSS VSS sg13_lv_nmos w=1.2u l=4u
XMED VCTRL EAD VSS VSS sg13_lv_nmos w=1.2u l=4u
.ends kudrel_core2
