* kudrel_bias: bias generator of the kudrel pipeline ADC (IHP SG13G2, 1.2 V)
*
* Plain mirrors of the bench reference IREF (10 uA flowing into the IREF pin).
* No self-biased loop, so no start-up circuit is needed: with IREF present the
* only operating point is the intended one.
*
* SPEED = 0 scales every current once by 1/4 (design review R1): the input
* diode grows from one NMOS unit (W=2u L=1u) to four, so each unit, and every
* mirror of VBN, carries 2.5 uA instead of 10 uA. Nothing downstream scales
* again.
*
* Outputs:
*   VBN  gate of a diode-connected sg13_lv_nmos W=2u L=1u unit carrying 10 uA
*        (SPEED=1) or 2.5 uA (SPEED=0): it is the input diode itself (doc/ports.md).
*   VBP  gate of diode-connected sg13_lv_pmos W=10u L=1u units carrying 10 uA
*        each (2.5 uA at SPEED=0). The cores mirror it for their tails, replicas
*        and error amplifiers. Four units carry 40 uA, so that the node (1/gm
*        about 1.3 kohm, loaded by every tail gate, some 15 pF) settles in tens
*        of ns after the tails' drains kick it.
*   VTCM top-plate common mode of the residue amplifiers' PMOS pairs:
*        VTCM = VDD - I Rh - |Vgs(replica)|, with a replica of the pair device
*        at the pair's current density (W=1.33u L=0.15u at 10 uA = 40u at
*        300 uA) and I Rh = 0.2 V (20 kohm at 10 uA, 80 kohm at 2.5 uA). The
*        pair's source then sits 0.2 V below VDD whatever the corner, so the
*        tails keep 0.2 V (>= 0.15 V) and VTCM follows VDD and |Vgs| (0.43 V at
*        tt; lower at ss_cold, higher at ff_hot).
* Supply current: 50 uA (SPEED=1), 12.5 uA (SPEED=0), plus IREF from the bench.
* Junction areas: computed by the kit subcircuit from w and ng.
.subckt kudrel_bias VDD VSS IREF SPEED VBP VBN VTCM
* SPEEDB for the switches
XMI1 SPEEDB SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI2 SPEEDB SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u
* Input diode: unit 0 always, units 1-3 switched in at SPEED=0 (drain switch,
* W=4u: its drop, a few mV at 7.5 uA, only lowers the units' Vds)
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u
XMN1 ND1 IREF VSS VSS sg13_lv_nmos w=2u l=1u
XMN2 ND1 IREF VSS VSS sg13_lv_nmos w=2u l=1u
XMN3 ND1 IREF VSS VSS sg13_lv_nmos w=2u l=1u
XMNS IREF SPEEDB ND1 VSS sg13_lv_nmos w=4u l=0.13u
* VBN is the input diode's gate through a 10 kohm rppd (gates only: no DC
* drop); with the 1 pF it filters comparator kick-back (10 ns, well inside the
* 2 us mode change). A 1 ohm ideal resistor here made a 1 ps pole that stopped
* the 10 MS/s transient (doc/notes/bias-stiff-vbn-filter.md).
XRBN IREF VBN VSS rppd w=0.5u l=19u
XCBN VBN VSS cap_cmim w=25.8u l=25.8u
* VBP: four NMOS units from VBN into four PMOS units (separate devices)
XMN4 VBP VBN VSS VSS sg13_lv_nmos w=2u l=1u
XMN6 VBP VBN VSS VSS sg13_lv_nmos w=2u l=1u
XMN7 VBP VBN VSS VSS sg13_lv_nmos w=2u l=1u
XMN8 VBP VBN VSS VSS sg13_lv_nmos w=2u l=1u
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u
XMP3 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u
XCBP VBP VDD cap_cmim w=25.8u l=25.8u
* VTCM: Rh = 20k + 60k from VDD, the 60k shorted at SPEED=1 by a PMOS at the
* supply end; pair-replica diode; NMOS unit sink; 1 pF to hold it against the
* top plates' reset charge.
XRH2 VDD NH1 VSS rppd w=1u l=230u
XSWH NH1 SPEEDB VDD VDD sg13_lv_pmos w=4u l=0.13u
XRH1 NH1 NH VSS rppd w=1u l=76.7u
XMPR VTCM VTCM NH NH sg13_lv_pmos w=1.33u l=0.15u
XMN5 VTCM VBN VSS VSS sg13_lv_nmos w=2u l=1u
XCTC VTCM VSS cap_cmim w=25.8u l=25.8u
.ends kudrel_bias
