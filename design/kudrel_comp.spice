* -----------------------------------------------------------------------------
* kudrel_comp.spice: comparator of the stages and the flash
* -----------------------------------------------------------------------------
* Decides on (INP - INN) - (TP - TN).
*   S low  (reset): bottom plates BP/BN on the threshold taps TP/TN; each preamp
*          input shorted to its own drain (auto-zero): the top plates store the
*          tap voltage against the preamp's own common mode and offset.
*   S high (track): bottom plates on INP/INN; the preamp amplifies
*          (INP - TP) - (INN - TN) continuously; the latch is in reset while SE is high.
*   SE falling (the stage's sampling instant): the StrongARM latch regenerates,
*          an SR latch (PMOS set, buffered NMOS reset, weak keeper) holds OUTP/OUTN until the next strobe.
* No pair sees the 0.5 V input common mode: the inputs are coupled by capacitors
* and the pair's gates sit at its own output common mode (VDD less the ~0.4 V load drop).
* Bias: VBN is the gate of the 2u/1u unit (10 uA at SPEED = 1, 2.5 uA at SPEED = 0);
* tail = 6 units (60 uA, 15 uA). Quarter bias: load 13k -> 52k by opening a PMOS
* short at the supply end, so the load drop (about 0.4 V) and the gain hold.
* Junction areas: not given, so the kit model computes as/ad/ps/pd from w and ng.
.subckt kudrel_comp VDD VSS INP INN TP TN S SB SE SEB SPEED VBN OUTP OUTN

* --- input transmission gates: long-ish L lowers Vth (kit: Vth falls with L),
* --- so both halves conduct at 0.3-0.7 V at ss_cold; Ron*Cin << 12 ns
XMS1 INP S BP VSS sg13_lv_nmos w=0.5u l=0.3u
XMS2 INP SB BP VDD sg13_lv_pmos w=1u l=0.3u
XMS3 INN S BN VSS sg13_lv_nmos w=0.5u l=0.3u
XMS4 INN SB BN VDD sg13_lv_pmos w=1u l=0.3u
XMR1 TP SB BP VSS sg13_lv_nmos w=0.5u l=0.3u
XMR2 TP S BP VDD sg13_lv_pmos w=1u l=0.3u
XMR3 TN SB BN VSS sg13_lv_nmos w=0.5u l=0.3u
XMR4 TN S BN VDD sg13_lv_pmos w=1u l=0.3u

* --- input capacitors, 20 fF each (the budget's limit: the pair's gate and
* --- Miller capacitance divide the input); MIM top on the floating gate
XCP GP BP cap_cmim w=3.65u l=3.65u
XCN GN BN cap_cmim w=3.65u l=3.65u

* --- preamplifier: NMOS pair, rppd loads to VDD, gain about 4 (auto-zero leaves
* --- Vos/(1+A) of the pair and loads; the latch offset is divided by A)
* small pair: its mismatch is auto-zeroed, its gate capacitance divides the input
XM1 CA GP TAIL VSS sg13_lv_nmos w=1.5u l=0.13u
XM2 CB GN TAIL VSS sg13_lv_nmos w=1.5u l=0.13u
* cascodes, gates on VDD: the floating gates GP/GN no longer see the latch's
* kick on DA/DB through the pair's Cgd. Saturated at ss_cold (0.29 V across
* them), close to triode at ff_hot (0.13 V), where the delay has margin.
* Junctions given: besides overlaps they are all the capacitance of CA/CB.
XM3 DA VDD CA VSS sg13_lv_nmos w=3u l=0.13u as=0.72p ad=0.72p ps=3.48u pd=3.48u
XM4 DB VDD CB VSS sg13_lv_nmos w=3u l=0.13u as=0.72p ad=0.72p ps=3.48u pd=3.48u
* tail: 6 x the 2u/1u bias unit, 60 uA [15 uA]; 40 uA left the decision at
* ss_cold 0.63 ns for 5 mV (the bandwidth and gain at the latch strobe)
XMT TAIL VBN VSS VSS sg13_lv_nmos w=12u l=1u
* loads: R1 = 13k always, R2 = 39k in series, shorted at its supply end at SPEED = 1
XRA1 DA MA VSS rppd w=0.5u l=24u
XRB1 DB MB VSS rppd w=0.5u l=24u
XRA2 MA VDD VSS rppd w=0.5u l=72u
XRB2 MB VDD VSS rppd w=0.5u l=72u
XMSA MA SPEEDB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMSB MB SPEEDB VDD VDD sg13_lv_pmos w=2u l=0.13u
* auto-zero: PMOS (the node sits near 0.8 V, too high for an NMOS at 1.08 V)
XMZA DA S GP VDD sg13_lv_pmos w=0.5u l=0.13u
XMZB DB S GN VDD sg13_lv_pmos w=0.5u l=0.13u

* --- SPEED complement
XMI1 SPEEDB SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI2 SPEEDB SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u

* --- StrongARM latch, evaluates while SE is low (clock SEB). DB rises for a
* --- positive input, so L1 falls: L1 low = positive decision
* input pair 4u/0.15u: strong enough at a 0.7 V gate (ss_cold), sigma(Vth) 5 mV
XML0 XT SEB VSS VSS sg13_lv_nmos w=5u l=0.13u
XML1 X1 DB XT VSS sg13_lv_nmos w=4u l=0.15u
XML2 X2 DA XT VSS sg13_lv_nmos w=4u l=0.15u
XML3 L1 L2 X1 VSS sg13_lv_nmos w=2u l=0.13u
XML4 L2 L1 X2 VSS sg13_lv_nmos w=2u l=0.13u
XML5 L1 L2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XML6 L2 L1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP1 L1 SEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP2 L2 SEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP3 X1 SEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP4 X2 SEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* --- buffers: each latch node sees one inverter in the same state at every
* --- strobe (a NAND SR latch on L1/L2 loaded them by its held state: hysteresis)
XMC1 P1S L1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMC2 P1S L1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMC3 P2S L2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMC4 P2S L2 VDD VDD sg13_lv_pmos w=1u l=0.13u
* --- output latch: L1 low pulls OUTP up directly (PMOS), its buffer P1S pulls
* --- OUTN down; a weak cross-coupled pair holds the state while L1 = L2 = high.
* --- (A NOR SR latch after the buffers cost 0.25 ns at ss_cold.)
XMA1 OUTP L1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMA2 OUTP P2S VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMB1 OUTN L2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMB2 OUTN P1S VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMK1 OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMK2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMK3 OUTN OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMK4 OUTN OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* --- wire loads, estimates at 0.2 fF/um: the preamp outputs DA, DB run from
* --- the folded load strings to the pair, the auto-zero switch and the latch, 25 um
CWDA DA VSS 5f
CWDB DB VSS 5f

* --- preamplifier output hold, 60 fF each. At ss_cold the strobe pulled DA/DB
* --- down by 0.14 V through the 4 um latch pair and halved DA - DB. With 60 fF
* --- the drop is 50 mV, and the P1 switches' kick on GP/GN reaches DA/DB
* --- (time constant about 1 ns, 4 ns at SPEED = 0) after the latch has resolved.
XCDA DA VSS cap_cmim w=6.32u l=6.32u
XCDB DB VSS cap_cmim w=6.32u l=6.32u
.ends kudrel_comp
