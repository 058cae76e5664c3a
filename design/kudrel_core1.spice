* kudrel_core1: stage-1 core of the kudrel pipeline ADC (IHP SG13G2, 1.2 V)
*
* Bottom-plate sampler with CMOS transmission gates, split-capacitor 1.5-bit DAC,
* open-loop residue amplifier (PMOS pair, split tails, resistor degeneration,
* rppd loads to ground, replica-controlled output sinks: the architecture's
* option (b)), replica-bias loop, SPEED switches and DAC drivers.
*
*   VOUTP - VOUTN = G (x - d Vref/2),  x = VINP - VINN,  d = DP - DN
*   G = [Cs/(Cs+Cp)] * R_out / (Z_s + 1/gm)
*       Z_s   = Rs/2 || r_tail      (source node to the differential ground)
*       R_out = R_L || r_sink || r_pair (1 + gm Z_s)
*   L = gm Rs/2 = 6.1 at tt (gm 3.11 mS at 304 uA, Rs/2 = 1.95 kohm).
* The MOS output resistances are NOT negligible (tt, SPEED=1: r_tail 7.2 kohm
* at the 0.2 V the tail is given, r_sink 28 kohm, r_pair 6.5 kohm): G is set
* by them and by the resistors together, not by the resistors alone. See
* doc/notes/cores-gain-not-resistor-ratio.md.
* Simulated (bench/settle.sp, tt): G = 1.918 (SPEED=1), 1.926 (SPEED=0);
* ss_cold SPEED=1: 1.839.
*
* Sampling (S high): bottom plates track VINP/VINN, top plates held at VTCM
* (SE high); the falling edge of SE is the sampling instant. While the top
* plates are reset the amplifier input is zero and its output rests at VCM.
* Amplify (A high): per side the 200 fF capacitor is two 100 fF halves.
*   P side: half a -> VREFP if DP else VCM; half b -> VREFN if DN else VCM
*   N side: half a -> VREFN if DP else VCM; half b -> VREFP if DN else VCM
* so the bottom-plate differential becomes d Vref/2. The top plate of the P
* capacitor drives the gate of the pair device whose drain is VOUTP (the
* common-source stage inverts, which gives the sign above).
*
* Quarter bias (SPEED = 0): kudrel_bias scales the bias by 1/4; the same
* devices stay on. The tails then carry 90 uA, not 76 uA (0.30 of 304 uA: at
* 0.2 V the full-current tail sits at the edge of saturation), and the pair's
* gm falls to 0.46 of its full value (1.43 / 3.11 mS). The loads and the
* degeneration are switched up by k_L = 1.95 and k_s = 1.84 (not one common
* factor: at full current r_tail is 3.7 Rs/2, at quarter current 9 Rs/2, so
* Z_s does not scale with Rs; the two factors were chosen from the simulated
* gm, r_tail, r_sink and r_pair of both modes and checked in bench/settle.sp,
* G differs by 0.4 % at tt). The output sinks take up the rest of the common
* mode. The switches sit at the ground end of the loads and in the middle of
* the degeneration string (the AC ground of the pair).
*
* Replica bias: a 1/10 copy of one half (tail, pair device at VTCM, load, sink)
* with its load tapped at one half; a PMOS-input error amplifier compares the
* tap with the same tap of an identical string from VCM (headroom: no pair
* takes 0.5 V; the input pair sees 0.25 V) and drives the gates of all sinks
* (VCTRL). The sinks' gate capacitance (about 2 pF) is the loop's dominant
* pole. At balance no current flows in Rs, so the replica needs none.
* Phase margin (bench/replica_pm.sp): 78-84 degrees over tt, ss_cold, ff_hot
* and both modes; crossover 2.7-7.4 MHz.
*
* Bias inputs (from kudrel_bias): VBP = gate of diode PMOS units W=10u L=1u
* carrying 10 uA each (2.5 uA at SPEED=0); VTCM = top-plate common mode, 0.2 V
* of tail headroom; VBN unused here.
* Junction areas: the kit subcircuit computes as/ad/ps/pd from w and ng when
* they are not given (sg13g2_moslv_mod.lib), so they are left to it.
*
* Ports (doc/ports.md): VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM
*                       S SB SE SEB A AB DP DN SPEED VBP VBN VTCM
.subckt kudrel_core1 VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB
+ A AB DP DN SPEED VBP VBN VTCM

* ---------------------------------------------------------------- mode logic
* SPEEDB: complement of SPEED for the PMOS mode switches
XMSI1 SPEEDB SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSI2 SPEEDB SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u

* ---------------------------------------------------------------- DAC drivers
* DPB, DNB: complements; EA = A.DP (ref switch of the a halves), EC = A./DP
* (VCM switch of the a halves), FA = A.DN, FC = A./DN (b halves).
* NAND2 + INV each; minimum-size gates, they drive about 30 fF of TG gates.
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
* Switch length: at ss_cold (1.08 V, 0 C) both devices of a TG are near
* threshold at 0.5 V; the kit's threshold falls with L, so at equal W/L a TG of
* L = 0.3u has R_on 0.8/2.4/3.0 kohm at 0.3/0.5/0.7 V against 2.2/24/4.7 kohm
* at L = 0.13u (N W/L = 10, P W/L = 20, simulated).
* Input TGs, one per half: N 3u / P 6u at L = 0.3u, R_on <= 3.0 kohm at ss_cold
* over 0.3-0.7 V (2.4 kohm at 0.5 V, 3.0 at 0.7 V: 0.30 ns with a 100 fF half;
* tracking lasts 11 ns).
XSPA1 VINP S  BPA VSS sg13_lv_nmos w=3u l=0.3u
XSPA2 VINP SB BPA VDD sg13_lv_pmos w=6u l=0.3u
XSPB1 VINP S  BPB VSS sg13_lv_nmos w=3u l=0.3u
XSPB2 VINP SB BPB VDD sg13_lv_pmos w=6u l=0.3u
XSNA1 VINN S  BNA VSS sg13_lv_nmos w=3u l=0.3u
XSNA2 VINN SB BNA VDD sg13_lv_pmos w=6u l=0.3u
XSNB1 VINN S  BNB VSS sg13_lv_nmos w=3u l=0.3u
XSNB2 VINN SB BNB VDD sg13_lv_pmos w=6u l=0.3u
* Sampling capacitors: 100 fF halves (8.1 um square cmim, 1.5 fF/um^2 plus fringe)
XCPA TP BPA cap_cmim w=8.1u l=8.1u
XCPB TP BPB cap_cmim w=8.1u l=8.1u
XCNA TN BNA cap_cmim w=8.1u l=8.1u
XCNB TN BNB cap_cmim w=8.1u l=8.1u
* Top-plate reset to VTCM on SE. The next stage's top-plate switch is in series
* with this stage's load while it samples, so it must be fast: N 4u / P 4u at
* L = 0.3u, R_on about 0.6 kohm at VTCM = 0.27 V (ss_cold); junctions add
* about 8 fF to the top plate.
XSTP1 TP SE  VTCM VSS sg13_lv_nmos w=4u l=0.3u
XSTP2 TP SEB VTCM VDD sg13_lv_pmos w=4u l=0.3u
XSTN1 TN SE  VTCM VSS sg13_lv_nmos w=4u l=0.3u
XSTN2 TN SEB VTCM VDD sg13_lv_pmos w=4u l=0.3u

* ---------------------------------------------------------------- DAC switches
* TGs N 4u / P 8u at L = 0.3u: R_on <= 2.3 kohm at ss_cold (at VREFP), x 100 fF = 0.23 ns
* P side, half a: VREFP (EA) or VCM (EC)
XDPA1 BPA EA  VREFP VSS sg13_lv_nmos w=4u l=0.3u
XDPA2 BPA EAB VREFP VDD sg13_lv_pmos w=8u l=0.3u
XDPA3 BPA EC  VCM   VSS sg13_lv_nmos w=4u l=0.3u
XDPA4 BPA ECB VCM   VDD sg13_lv_pmos w=8u l=0.3u
* P side, half b: VREFN (FA) or VCM (FC)
XDPB1 BPB FA  VREFN VSS sg13_lv_nmos w=4u l=0.3u
XDPB2 BPB FAB VREFN VDD sg13_lv_pmos w=8u l=0.3u
XDPB3 BPB FC  VCM   VSS sg13_lv_nmos w=4u l=0.3u
XDPB4 BPB FCB VCM   VDD sg13_lv_pmos w=8u l=0.3u
* N side, half a: VREFN (EA) or VCM (EC)
XDNA1 BNA EA  VREFN VSS sg13_lv_nmos w=4u l=0.3u
XDNA2 BNA EAB VREFN VDD sg13_lv_pmos w=8u l=0.3u
XDNA3 BNA EC  VCM   VSS sg13_lv_nmos w=4u l=0.3u
XDNA4 BNA ECB VCM   VDD sg13_lv_pmos w=8u l=0.3u
* N side, half b: VREFP (FA) or VCM (FC)
XDNB1 BNB FA  VREFP VSS sg13_lv_nmos w=4u l=0.3u
XDNB2 BNB FAB VREFP VDD sg13_lv_pmos w=8u l=0.3u
XDNB3 BNB FC  VCM   VSS sg13_lv_nmos w=4u l=0.3u
XDNB4 BNB FCB VCM   VDD sg13_lv_pmos w=8u l=0.3u

* ---------------------------------------------------------------- amplifier
* Tails: 30 x the VBP unit (W=10u L=1u, 10 uA): 304 uA each at 0.2 V (90 uA at
* SPEED=0). W = 300u rather than 150u: at 150u the tail sat in triode
* (r_tail 4.5 kohm, G moved 11 % between modes); W L = 300 um^2 also for
* matching (tail mismatch refers to the input as dI Z_s).
XMT1 SP VBP VDD VDD sg13_lv_pmos w=300u l=1u ng=20
XMT2 SN VBP VDD VDD sg13_lv_pmos w=300u l=1u ng=20
* Pair: W=40u L=0.15u (8 fingers), 7.6 uA/um, gm 3.11 mS at 304 uA (gm/Id 10),
* bulk tied to its own source (no body effect at the 1.08 V corner);
* sigma(Vth) 0.9 mV each. Short L keeps its gate small against Cs.
XM1 VOUTP TP SP SP sg13_lv_pmos w=40u l=0.15u ng=8
XM2 VOUTN TN SN SN sg13_lv_pmos w=40u l=0.15u ng=8
* Neutralisation: off PMOS of the pair's size from each top plate to the
* opposite output (source = drain), overlap 2 Cgd: the top plate then sees
* Cgd (1+A) + 2 Cgd (1-A) = Cgd (3-A) instead of the Miller Cgd (1+A) (A about
* 2.2, Cgd 16 fF: 13 fF instead of 51 fF). Both are overlap capacitances of one
* device type, so the divider keeps its ratio; Cs/(Cs+Cp) = 0.84 simulated.
XMNP VOUTN TP VOUTN VDD sg13_lv_pmos w=40u l=0.15u ng=8
XMNN VOUTP TN VOUTP VDD sg13_lv_pmos w=40u l=0.15u ng=8
* Degeneration Rs = 2 x 1.95 kohm (L = gm Rs/2 = 6.1 at tt); at SPEED=0 the
* middle 3.28 kohm (0.84 Rs) is added: Rs x 1.84. The PMOS switch sits at the
* string's middle, the differential AC ground.
XRS1 SP  RSM1 VSS rppd w=1u l=7.32u
XRS2 RSM2 SN  VSS rppd w=1u l=7.32u
XRSX RSM1 RSM2 VSS rppd w=1u l=12.48u
XSWS RSM1 SPEEDB RSM2 VDD sg13_lv_pmos w=20u l=0.13u ng=4
* Loads R_L = 6.13 kohm (w=2u), plus 0.95 R_L below a switch to ground at SPEED=0
XRLP1 VOUTP GLP VSS rppd w=2u l=47.17u
XRLP2 GLP VSS VSS rppd w=2u l=44.79u
XSWLP GLP SPEED VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XRLN1 VOUTN GLN VSS rppd w=2u l=47.17u
XRLN2 GLN VSS VSS rppd w=2u l=44.79u
XSWLN GLN SPEED VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
* Output sinks: carry I - 0.5 V/R_L (223 uA; 49 uA at SPEED=0), gate from the
* replica loop. Strong inversion (gm/Id about 6, Vgs 0.52 V, saturated down to
* 0.3 V at the output) and W L = 208 um^2 for matching: sink mismatch refers to
* the input as dI (Z_s + 1/gm). L = 4u for output resistance (28 kohm; 8u gave
* only 36 kohm for twice the drain capacitance).
* The replica's devices are single fingers of these (exact 1/10 ratios).
XMS1 VOUTP VCTRL VSS VSS sg13_lv_nmos w=52u l=4u ng=10
XMS2 VOUTN VCTRL VSS VSS sg13_lv_nmos w=52u l=4u ng=10

* ---------------------------------------------------------------- replica bias
* 1/10 half circuit: tail 3 units (30 uA), pair device 4u/0.15u at VTCM,
* load 10 R_L = 61.3 kohm tapped at one half (2 x 30.65k, each x 1.95 at
* SPEED=0), sink 5.2u/4u (one finger of the main sink).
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
* rppd lengths: R = 259 ohm/sq x l/(w + 6 nm) + end (36 ohm at w=2u, 70 at 1u,
* 140 at 0.5u), simulated.
* RRM up -> less current in XEA -> VCTRL up -> sinks pull VR down.
XMET EAT VBP VDD VDD sg13_lv_pmos w=10u l=1u
XMEA EAD RRM EAT EAT sg13_lv_pmos w=4u l=1u
XMEB VCTRL RCM EAT EAT sg13_lv_pmos w=4u l=1u
XMEC EAD EAD VSS VSS sg13_lv_nmos w=1.2u l=4u
XMED VCTRL EAD VSS VSS sg13_lv_nmos w=1.2u l=4u
.ends kudrel_core1
