* ============================================================================
* kudrel_core1.spice  stage-1 sampler, DAC and residue amplifier
* ============================================================================
.subckt kudrel_core1 VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB
+ A AB DP DN SPEED VBP VBN VTCM

* ---------------------------------------------------------------- mode
XMSI1 SPEEDB SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSI2 SPEEDB SPEED VDD VDD sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------- DAC drivers
* EA = A.DP and FA = A.DN take a half to the reference; EC = A./DP and
* FC = A./DN short the half to its partner on the other side
XDI1  DPB DP  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDI2  DPB DP  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XDI3  DNB DN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDI4  DNB DN  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XEA1  EAB A   nea VSS sg13_lv_nmos w=1u   l=0.13u
XEA2  nea DP  VSS VSS sg13_lv_nmos w=1u   l=0.13u
XEA3  EAB A   VDD VDD sg13_lv_pmos w=1u   l=0.13u
XEA4  EAB DP  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XEA5  EA  EAB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XEA6  EA  EAB VDD VDD sg13_lv_pmos w=2u   l=0.13u
XEC1  ECB A   nec VSS sg13_lv_nmos w=1u   l=0.13u
XEC2  nec DPB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XEC3  ECB A   VDD VDD sg13_lv_pmos w=1u   l=0.13u
XEC4  ECB DPB VDD VDD sg13_lv_pmos w=1u   l=0.13u
XEC5  EC  ECB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XEC6  EC  ECB VDD VDD sg13_lv_pmos w=2u   l=0.13u
XFA1  FAB A   nfa VSS sg13_lv_nmos w=1u   l=0.13u
XFA2  nfa DN  VSS VSS sg13_lv_nmos w=1u   l=0.13u
XFA3  FAB A   VDD VDD sg13_lv_pmos w=1u   l=0.13u
XFA4  FAB DN  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XFA5  FA  FAB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XFA6  FA  FAB VDD VDD sg13_lv_pmos w=2u   l=0.13u
XFC1  FCB A   nfc VSS sg13_lv_nmos w=1u   l=0.13u
XFC2  nfc DNB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XFC3  FCB A   VDD VDD sg13_lv_pmos w=1u   l=0.13u
XFC4  FCB DNB VDD VDD sg13_lv_pmos w=1u   l=0.13u
XFC5  FC  FCB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XFC6  FC  FCB VDD VDD sg13_lv_pmos w=2u   l=0.13u

* ---------------------------------------------------------------- sampler
* L = 0.3 um on every switch: the kit's threshold falls with length, so the
* gates still conduct at 0.5 V at ss_cold
* input, R_on <= 3.0 k over 0.3-0.7 V at ss_cold
XSPA1 VINP S   BPA VSS sg13_lv_nmos w=3u l=0.3u
XSPA2 VINP SB  BPA VDD sg13_lv_pmos w=6u l=0.3u
XSPB1 VINP S   BPB VSS sg13_lv_nmos w=3u l=0.3u
XSPB2 VINP SB  BPB VDD sg13_lv_pmos w=6u l=0.3u
XSNA1 VINN S   BNA VSS sg13_lv_nmos w=3u l=0.3u
XSNA2 VINN SB  BNA VDD sg13_lv_pmos w=6u l=0.3u
XSNB1 VINN S   BNB VSS sg13_lv_nmos w=3u l=0.3u
XSNB2 VINN SB  BNB VDD sg13_lv_pmos w=6u l=0.3u
* 100 fF halves
XCPA  TP   BPA cap_cmim w=8.1u l=8.1u
XCPB  TP   BPB cap_cmim w=8.1u l=8.1u
XCNA  TN   BNA cap_cmim w=8.1u l=8.1u
XCNB  TN   BNB cap_cmim w=8.1u l=8.1u
* top-plate reset; in series with stage 1's load while stage 2 samples
XSTP1 TP   SE  VTCM VSS sg13_lv_nmos w=4u l=0.3u
XSTP2 TP   SEB VTCM VDD sg13_lv_pmos w=4u l=0.3u
XSTN1 TN   SE  VTCM VSS sg13_lv_nmos w=4u l=0.3u
XSTN2 TN   SEB VTCM VDD sg13_lv_pmos w=4u l=0.3u

* ---------------------------------------------------------------- DAC switches
* R_on <= 2.3 k at ss_cold
XDPA1 BPA  EA  VREFP VSS sg13_lv_nmos w=4u l=0.3u
XDPA2 BPA  EAB VREFP VDD sg13_lv_pmos w=8u l=0.3u
XDNA1 BNA  EA  VREFN VSS sg13_lv_nmos w=4u l=0.3u
XDNA2 BNA  EAB VREFN VDD sg13_lv_pmos w=8u l=0.3u
XDPB1 BPB  FA  VREFN VSS sg13_lv_nmos w=4u l=0.3u
XDPB2 BPB  FAB VREFN VDD sg13_lv_pmos w=8u l=0.3u
XDNB1 BNB  FA  VREFP VSS sg13_lv_nmos w=4u l=0.3u
XDNB2 BNB  FAB VREFP VDD sg13_lv_pmos w=8u l=0.3u
* The zero code shorts each P half to its N half instead of taking both to
* VCM. The bottom plates then keep the sampled common mode, so the top
* plates do not move with the input's common mode.
XDSA1 BPA  EC  BNA   VSS sg13_lv_nmos w=4u l=0.3u
XDSA2 BPA  ECB BNA   VDD sg13_lv_pmos w=8u l=0.3u
XDSB1 BPB  FC  BNB   VSS sg13_lv_nmos w=4u l=0.3u
XDSB2 BPB  FCB BNB   VDD sg13_lv_pmos w=8u l=0.3u

* ---------------------------------------------------------------- amplifier
* tails: 32 units of the VBP device, fingers of 10 um
XMT1  SP    VBP    VDD  VDD sg13_lv_pmos w=640u l=2u ng=64
XMT2  SN    VBP    VDD  VDD sg13_lv_pmos w=640u l=2u ng=64
* pair: gm/Id about 10, short L keeps its gate small against Cs
XM1   VOUTP TP     SP   SP  sg13_lv_pmos w=40u l=0.15u ng=8
XM2   VOUTN TN     SN   SN  sg13_lv_pmos w=40u l=0.15u ng=8
* off devices of the pair's size cross-coupled: cancel the pair's Cgd
XMNP  VOUTN TP     VOUTN VDD sg13_lv_pmos w=40u l=0.15u ng=8
XMNN  VOUTP TN     VOUTP VDD sg13_lv_pmos w=40u l=0.15u ng=8
* degeneration 1.06 k per side; x5.9 at SPEED=0, trimmed against the loads'
* x5.07 for G at 10 MS/s; switch at the AC ground
XRS1  SP    RSM1   VSS  rppd w=1u l=4.06u
XRS2  RSM2  SN     VSS  rppd w=1u l=4.06u
XRSX  RSM1  RSM2   VSS  rppd w=1u l=39.54u
XSWS  RSM1  SPEEDB RSM2 VDD sg13_lv_pmos w=20u l=0.13u ng=4
* loads 4.47 k, low against the outputs' capacitance at ss_cold, so that
* the residue settles; 22.7 k at SPEED=0
XRLP1 VOUTP GLP    VSS  rppd w=2u l=34.36u
XRLP2 GLP   VSS    VSS  rppd w=2u l=140.00u
XSWLP GLP   SPEED  VSS  VSS sg13_lv_nmos w=20u l=0.13u ng=4
XRLN1 VOUTN GLN    VSS  rppd w=2u l=34.36u
XRLN2 GLN   VSS    VSS  rppd w=2u l=140.00u
XSWLN GLN   SPEED  VSS  VSS sg13_lv_nmos w=20u l=0.13u ng=4
* sinks take the current that the loads do not
XMS1  VOUTP VCTRL  VSS  VSS sg13_lv_nmos w=112u l=8u ng=16
XMS2  VOUTN VCTRL  VSS  VSS sg13_lv_nmos w=112u l=8u ng=16

* ---------------------------------------------------------------- replica bias
* one quarter of a half: tail, pair fingers at VTCM, sink, load 4 R_L tapped
* at 0.7 of VR; the error amplifier compares that tap with the same tap from
* VCM, at 0.35 V, where its pair keeps room above the mirror
XMTR  SR    VBP    VDD  VDD sg13_lv_pmos w=160u l=2u ng=16
XMPR  VR    VTCM   SR   SR  sg13_lv_pmos w=10u l=0.15u ng=2
XMSR  VR    VCTRL  VSS  VSS sg13_lv_nmos w=28u l=8u ng=4
* 4 R_L in both modes, tapped 1.9 % above the VCM string's: VR sits under
* VCM by the drawn core's lift of its output common mode in the amplify phase.
* The outputs sit at 4 R_L VCM k_c / R(RRM to VSS), so the lower string
* sets them
XRR1  VR    RRA    VSS  rppd w=1u l=19.60u
XRR2  RRA   RRM    VSS  rppd w=1u l=79.52u
XRR3  RRM   RRB    VSS  rppd w=1u l=49.14u
XRR4  RRB   VSS    VSS  rppd w=1u l=198.80u
* switches wide: at 40 MS/s the string then draws a quarter of a load's
* current, and the output common mode holds at ss_cold
XSWR1 RRA   SPEED  RRM  VSS sg13_lv_nmos w=16u l=0.13u ng=4
XSWR2 RRA   SPEEDB RRM  VDD sg13_lv_pmos w=8u l=0.13u
XSWR3 RRB   SPEED  VSS  VSS sg13_lv_nmos w=6u l=0.13u
XRC1  VCM   RCA    VSS  rppd w=1u l=27.46u
XRC2  RCA   RCM    VSS  rppd w=1u l=76.70u
XRC3  RCM   RCB    VSS  rppd w=1u l=64.44u
XRC4  RCB   VSS    VSS  rppd w=1u l=179.44u
XSWC1 RCA   SPEED  RCM  VSS sg13_lv_nmos w=16u l=0.13u ng=4
XSWC2 RCA   SPEEDB RCM  VDD sg13_lv_pmos w=8u l=0.13u
XSWC3 RCB   SPEED  VSS  VSS sg13_lv_nmos w=6u l=0.13u
* across the upper string: the tap follows VR above the string's pole, which
* sets the replica loop's margin at ss_cold, 10 MS/s
XCFF  RRM   VR         cap_cmim w=24u l=24u
* 2 pF on VCTRL, the loop's dominant pole, beside the sinks' 12 pF: the
* drawn strings' wiring left the margin under 60 deg at ff_cold_rcworst
XCCTRL VCTRL VSS       cap_cmim w=36u l=36u
* RRM up: less current in XMEA, VCTRL up, the sinks pull VR down. The
* pair is narrow because its gate loads the tap: at 16 um the loop lost
* its margin at ss_cold, 10 MS/s. A longer pair or less current would slow
* VCTRL at power-up as well. The tail is short so that VCTRL slews into
* the sinks' gates at power-up: at 2 um core 1 started 23 mV late at ss,
* 1.08 V, 85 C, passives best
XMET  EAT   VBP    VDD  VDD sg13_lv_pmos w=20u l=1.3u ng=2
XMEA  EAD   RRM    EAT  EAT sg13_lv_pmos w=8u   l=2u ng=2
XMEB  VCTRL RCM    EAT  EAT sg13_lv_pmos w=8u   l=2u ng=2
XMEC  EAD   EAD    VSS  VSS sg13_lv_nmos w=2u   l=4u
XMED  VCTRL EAD    VSS  VSS sg13_lv_nmos w=2u   l=4u
* start-up: while VR sits far above VCM the follower lifts VCTRL. Its gate
* is on the tap, at or below its source in operation: on VR it leaked into
* VCTRL at ff_hot, 10 MS/s and pulled the output common mode down
XMSU  VDD   RRM    VCTRL VSS sg13_lv_nmos w=8u l=0.5u ng=2
.ends kudrel_core1
