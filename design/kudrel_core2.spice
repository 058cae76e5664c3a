* ============================================================================
* kudrel_core2.spice  stage-2 sampler, DAC and residue amplifier
* ============================================================================
.subckt kudrel_core2 VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB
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
XSPA1 VINP S   BPA VSS sg13_lv_nmos w=1.5u l=0.3u
XSPA2 VINP SB  BPA VDD sg13_lv_pmos w=3u l=0.3u
XSPB1 VINP S   BPB VSS sg13_lv_nmos w=1.5u l=0.3u
XSPB2 VINP SB  BPB VDD sg13_lv_pmos w=3u l=0.3u
XSNA1 VINN S   BNA VSS sg13_lv_nmos w=1.5u l=0.3u
XSNA2 VINN SB  BNA VDD sg13_lv_pmos w=3u l=0.3u
XSNB1 VINN S   BNB VSS sg13_lv_nmos w=1.5u l=0.3u
XSNB2 VINN SB  BNB VDD sg13_lv_pmos w=3u l=0.3u
* 50 fF halves
XCPA  TP   BPA cap_cmim w=5.73u l=5.73u
XCPB  TP   BPB cap_cmim w=5.73u l=5.73u
XCNA  TN   BNA cap_cmim w=5.73u l=5.73u
XCNB  TN   BNB cap_cmim w=5.73u l=5.73u
* top-plate reset; in series with stage 1's load while stage 2 samples
XSTP1 TP   SE  VTCM VSS sg13_lv_nmos w=2u l=0.3u
XSTP2 TP   SEB VTCM VDD sg13_lv_pmos w=2u l=0.3u
XSTN1 TN   SE  VTCM VSS sg13_lv_nmos w=2u l=0.3u
XSTN2 TN   SEB VTCM VDD sg13_lv_pmos w=2u l=0.3u

* ---------------------------------------------------------------- DAC switches
* R_on <= 2.3 k at ss_cold
XDPA1 BPA  EA  VREFP VSS sg13_lv_nmos w=2u l=0.3u
XDPA2 BPA  EAB VREFP VDD sg13_lv_pmos w=4u l=0.3u
XDNA1 BNA  EA  VREFN VSS sg13_lv_nmos w=2u l=0.3u
XDNA2 BNA  EAB VREFN VDD sg13_lv_pmos w=4u l=0.3u
XDPB1 BPB  FA  VREFN VSS sg13_lv_nmos w=2u l=0.3u
XDPB2 BPB  FAB VREFN VDD sg13_lv_pmos w=4u l=0.3u
XDNB1 BNB  FA  VREFP VSS sg13_lv_nmos w=2u l=0.3u
XDNB2 BNB  FAB VREFP VDD sg13_lv_pmos w=4u l=0.3u
* The zero code shorts each P half to its N half instead of taking both to
* VCM. The bottom plates then keep the sampled common mode, so the top
* plates do not move with the input's common mode.
XDSA1 BPA  EC  BNA   VSS sg13_lv_nmos w=2u l=0.3u
XDSA2 BPA  ECB BNA   VDD sg13_lv_pmos w=4u l=0.3u
XDSB1 BPB  FC  BNB   VSS sg13_lv_nmos w=2u l=0.3u
XDSB2 BPB  FCB BNB   VDD sg13_lv_pmos w=4u l=0.3u

* ---------------------------------------------------------------- amplifier
* tails: 16 units of the VBP device, fingers of 10 um
XMT1  SP    VBP    VDD  VDD sg13_lv_pmos w=320u l=2u ng=32
XMT2  SN    VBP    VDD  VDD sg13_lv_pmos w=320u l=2u ng=32
* pair: gm/Id about 10, short L keeps its gate small against Cs
XM1   VOUTP TP     SP   SP  sg13_lv_pmos w=20u l=0.15u ng=4
XM2   VOUTN TN     SN   SN  sg13_lv_pmos w=20u l=0.15u ng=4
* off devices of the pair's size cross-coupled: cancel the pair's Cgd
XMNP  VOUTN TP     VOUTN VDD sg13_lv_pmos w=20u l=0.15u ng=4
XMNN  VOUTP TN     VOUTP VDD sg13_lv_pmos w=20u l=0.15u ng=4
* degeneration 3.20 k per side; x4 at SPEED=0, switch at the AC ground
XRS1  SP    RSM1   VSS  rppd w=1u l=12.16u
XRS2  RSM2  SN     VSS  rppd w=1u l=12.16u
XRSX  RSM1  RSM2   VSS  rppd w=1u l=74.30u
XSWS  RSM1  SPEEDB RSM2 VDD sg13_lv_pmos w=10u l=0.13u ng=2
* loads 11.90 k; x3.78 at SPEED=0
XRLP1 VOUTP GLP    VSS  rppd w=2u l=91.89u
XRLP2 GLP   VSS    VSS  rppd w=2u l=255.56u
XSWLP GLP   SPEED  VSS  VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRLN1 VOUTN GLN    VSS  rppd w=2u l=91.89u
XRLN2 GLN   VSS    VSS  rppd w=2u l=255.56u
XSWLN GLN   SPEED  VSS  VSS sg13_lv_nmos w=10u l=0.13u ng=2
* sinks take the current that the loads do not
XMS1  VOUTP VCTRL  VSS  VSS sg13_lv_nmos w=56u l=8u ng=8
XMS2  VOUTN VCTRL  VSS  VSS sg13_lv_nmos w=56u l=8u ng=8

* ---------------------------------------------------------------- replica bias
* one quarter of a half: tail, pair fingers at VTCM, sink, load 4 R_L tapped
* at 0.7 of VR; the error amplifier compares that tap with the same tap from
* VCM, at 0.35 V, where its pair keeps room above the mirror
XMTR  SR    VBP    VDD  VDD sg13_lv_pmos w=80u l=2u ng=8
XMPR  VR    VTCM   SR   SR  sg13_lv_pmos w=5u l=0.15u ng=1
XMSR  VR    VCTRL  VSS  VSS sg13_lv_nmos w=14u l=8u ng=2
XRR1  VR    RRA    VSS  rppd w=1u l=55.19u
XRR2  RRA   RRM    VSS  rppd w=1u l=153.69u
XRR3  RRM   RRB    VSS  rppd w=1u l=129.15u
XRR4  RRB   VSS    VSS  rppd w=1u l=358.97u
XSWR1 RRA   SPEED  RRM  VSS sg13_lv_nmos w=4u l=0.13u
XSWR2 RRA   SPEEDB RRM  VDD sg13_lv_pmos w=8u l=0.13u
XSWR3 RRB   SPEED  VSS  VSS sg13_lv_nmos w=4u l=0.13u
XRC1  VCM   RCA    VSS  rppd w=1u l=55.19u
XRC2  RCA   RCM    VSS  rppd w=1u l=153.69u
XRC3  RCM   RCB    VSS  rppd w=1u l=129.15u
XRC4  RCB   VSS    VSS  rppd w=1u l=358.97u
XSWC1 RCA   SPEED  RCM  VSS sg13_lv_nmos w=4u l=0.13u
XSWC2 RCA   SPEEDB RCM  VDD sg13_lv_pmos w=8u l=0.13u
XSWC3 RCB   SPEED  VSS  VSS sg13_lv_nmos w=4u l=0.13u
* across the upper string: at 10 MS/s the error amplifier's gate made the
* tap lag VR by 7 deg at crossover, and with 0.87 pF it leads by 6. A larger
* cap loads VR more than it lifts the margin
XCFF  RRM   VR         cap_cmim w=24u l=24u
* RRM up: less current in XMEA, VCTRL up, the sinks pull VR down
XMET  EAT   VBP    VDD  VDD sg13_lv_pmos w=10u l=2u
XMEA  EAD   RRM    EAT  EAT sg13_lv_pmos w=16u  l=2u ng=2
XMEB  VCTRL RCM    EAT  EAT sg13_lv_pmos w=16u  l=2u ng=2
XMEC  EAD   EAD    VSS  VSS sg13_lv_nmos w=2u   l=4u
XMED  VCTRL EAD    VSS  VSS sg13_lv_nmos w=2u   l=4u
* loop compensation: 6.9 pF, with the sinks' gates some 14 pF on VCTRL as
* in core 3. At 5.4 pF the loop crossed over at 2.85 MHz and kept 61.7 deg
* at ss_cold, 10 MS/s
XCVC  VCTRL VSS        cap_cmim w=68u l=68u

* ---------------------------------------------------------------- start-up
* While VR sits far above VCM the follower XMSU lifts VCTRL, as far as
* VR less a threshold. A follower alone also conducts in operation where
* VCTRL sits low (10 MS/s, hot) and closes a second loop beside the error
* amplifier, so XSUS cuts its drain once the loop is up. XSUD mirrors a
* quarter of XMEC: it has current, and SUY is low, only once RRM has come
* down to RCM and XMEA conducts
XSUD  SUY   EAD    VSS  VSS sg13_lv_nmos w=0.5u l=4u
* pull-up at one fifth of XSUD's current in operation, both modes from VBP
XSUP  SUY   VBP    VDD  VDD sg13_lv_pmos w=0.5u l=4u
XSUN  SUZ   SUY    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XSUV  SUZ   SUY    VDD  VDD sg13_lv_pmos w=1u   l=0.13u
* switch: fully on at start-up, gate at VDD in operation. L = 0.3 um:
* at 0.13 um it leaked 10 nA into VCTRL at ff_hot, 10 MS/s
XSUS  SUD   SUZ    VDD  VDD sg13_lv_pmos w=2u   l=0.3u
XMSU  SUD   VR     VCTRL VSS sg13_lv_nmos w=2u l=0.5u
.ends kudrel_core2
