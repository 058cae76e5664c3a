* ============================================================================
* kudrel_bias.spice  bias currents and top-plate common mode
* ============================================================================
.subckt kudrel_bias VDD VSS IREF SPEED VCM VBP VBN VTCM

* ---------------------------------------------------------------- mode
XMI1  SPEEDB SPEED  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI2  SPEEDB SPEED  VDD VDD sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------- IREF input
* unit 0 always, units 1-3 in parallel at SPEED=0: every mirror falls to 1/4
XMN0  IREF   IREF   VSS VSS sg13_lv_nmos w=2u l=1u
XMN1  ND1    IREF   VSS VSS sg13_lv_nmos w=2u l=1u
XMN2  ND1    IREF   VSS VSS sg13_lv_nmos w=2u l=1u
XMN3  ND1    IREF   VSS VSS sg13_lv_nmos w=2u l=1u
XMNS  IREF   SPEEDB ND1 VSS sg13_lv_nmos w=4u l=0.13u
* 1 pF filter on the input, a pole of some 7 ns with the diodes' 1/gm. The
* bare input, 60 fF of gates on an ideal source, stopped the power-up
* transient at tt on a clock edge after the mode change.
XCIR  IREF   VSS        cap_cmim w=25.8u l=25.8u
* 10 k and 1 pF: kick-back filter on the comparator tails' gate line
XRBN  IREF   VBN    VSS rppd     w=0.5u l=19u
XCBN  VBN    VSS        cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------- VBP
* 160 uA in both modes: 16 units of 20u/2u at 10 uA, and at SPEED=0 64 units
* at 2.5 uA. The current slews the tails' gates, some 40 pF, down from VDD in
* about 0.15 us at power-up whatever the mode. Fingers of 10 um: wider ones
* leave the model's range.
XMN40 VBP    VBN    VSS VSS sg13_lv_nmos w=8u   l=1u ng=2
XMN41 VBP    VBN    VSS VSS sg13_lv_nmos w=8u   l=1u ng=2
XMN42 VBP    VBN    VSS VSS sg13_lv_nmos w=8u   l=1u ng=2
XMN43 VBP    VBN    VSS VSS sg13_lv_nmos w=8u   l=1u ng=2
XMP0  VBP    VBP    VDD VDD sg13_lv_pmos w=80u  l=2u ng=8
XMP1  VBP    VBP    VDD VDD sg13_lv_pmos w=80u  l=2u ng=8
XMP2  VBP    VBP    VDD VDD sg13_lv_pmos w=80u  l=2u ng=8
XMP3  VBP    VBP    VDD VDD sg13_lv_pmos w=80u  l=2u ng=8
* quarter bias: 48 more units each side
XMN44 NPD    VBN    VSS VSS sg13_lv_nmos w=32u  l=1u ng=4
XMN45 NPD    VBN    VSS VSS sg13_lv_nmos w=32u  l=1u ng=4
XMN46 NPD    VBN    VSS VSS sg13_lv_nmos w=32u  l=1u ng=4
XSWD  VBP    SPEEDB NPD VSS sg13_lv_nmos w=8u   l=0.13u ng=2
XMP4  NPU    VBP    VDD VDD sg13_lv_pmos w=320u l=2u ng=32
XMP5  NPU    VBP    VDD VDD sg13_lv_pmos w=320u l=2u ng=32
XMP6  NPU    VBP    VDD VDD sg13_lv_pmos w=320u l=2u ng=32
XSWU  NPU    SPEED  VBP VDD sg13_lv_pmos w=16u  l=0.13u ng=2
XCBP  VBP    VDD        cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------- VTCM loop
* The amplifiers' pair sources are held at VCM + 0.65 (VDD - VCM): a replica
* tail (16 units) feeds four 5 um fingers of the pair at the pair's current
* density, and the loop moves its gate, VTCM, until its source SR sits there.
* Tails and pairs then share a change of VDD, which keeps the stage gain flat
* over the supply range.
* NH: two thirds of that target, from VDD, VCM and VSS
XRH1  VDD    NH     VSS rhigh w=2u l=170.5u
XRH2  VCM    NH     VSS rhigh w=2u l=316.4u
XRH3  NH     VSS    VSS rhigh w=2u l=221.6u
XMTR  SR     VBP    VDD VDD sg13_lv_pmos w=320u l=2u ng=32
XMPR  DR     VTCM   SR  SR  sg13_lv_pmos w=20u  l=0.15u ng=4
* drain near 0.5 V, as the pair's drain
XMDR  DR     DR     VSS VSS sg13_lv_nmos w=16u  l=0.5u ng=2
* two thirds of SR: the NMOS pair then has room under its mirror at 1.08 V
XRS1  SR     SRD    VSS rhigh w=2u l=73.8u
XRS2  SRD    VSS    VSS rhigh w=2u l=147.5u
* error amplifier; its output EAX is the loop's one slow node, and an NMOS
* follower moves VTCM down to 0.2-0.6 V
XMEA  EAD    NH     EAS VSS sg13_lv_nmos w=20u  l=2u ng=2
XMEB  EAX    SRD    EAS VSS sg13_lv_nmos w=20u  l=2u ng=2
XMET  EAS    VBN    VSS VSS sg13_lv_nmos w=4u   l=1u
XMEC  EAD    EAD    VDD VDD sg13_lv_pmos w=20u  l=1u ng=2
XMED  EAX    EAD    VDD VDD sg13_lv_pmos w=20u  l=1u ng=2
XCEA  EAX    VSS        cap_cmim w=44.7u l=44.7u
XMEO  VDD    EAX    VTCM VSS sg13_lv_nmos w=16u l=0.5u ng=2
XMEL  VTCM   VBN    VSS VSS sg13_lv_nmos w=16u  l=1u ng=2
* VTCM: 4 pF against the five cores' top-plate resets
XCTC  VTCM   VSS        cap_cmim w=51.6u l=51.6u
.ends kudrel_bias
