* -----------------------------------------------------------------------------
* replica_loop.spice: a replica loop whose gain is known
* -----------------------------------------------------------------------------
* Stand-ins with ideal elements, for the replica_pm bench's surgery and margin.
* The device on RRM is a 1 mS transconductor into 100 kohm || 159.15 pF, then a
* buffer and 1 kohm || 159.15 pF back to RRM. Its gate carries 39.79 pF, which
* on RRM moves the tap's pole from 1 MHz to 800 kHz:
*   T(s) = 100 / ((1 + s / 2 pi 10 kHz) (1 + s / 2 pi 800 kHz))
* margin 48.17 deg at 736 kHz. A voltage injection alone sees the tap's
* 1 kohm || 159.15 pF drive the gate directly and reads 55.5 deg.

.subckt sg13_lv_pmos d g s b w=1u l=1u
Gm    d s g s 1m
Cgate g b   39.79p
.ends sg13_lv_pmos

.subckt kudrel_bias VDD VSS IREF SPEED VCM VBP VBN VTCM
Riref IREF VSS 10k
Rvbp  VBP  VSS 10k
Rvbn  VBN  VSS 10k
Rvtcm VTCM VSS 10k
.ends kudrel_bias

.subckt kudrel_core1 VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB
+ A AB DP DN SPEED VBP VBN VTCM
* error amplifier and its pole
XMEA EAD RRM VSS VSS sg13_lv_pmos
+ w=4u l=1u
Rea   EAD VSS 100k
Cea   EAD VSS 159.15p
* replica and its pole
Ebuf  VR  VSS EAD VSS 1
Rr    VR  RRM 1k
Cr    RRM VSS 159.15p
* switches with RRM on a channel terminal, not the gate
XSW1  RRM SPEED RRA VSS sg13_lv_pmos w=4u l=0.13u
Rra   RRA VSS 1meg
* outputs and inputs tied off
Rop   VOUTP VSS 10k
Ron   VOUTN VSS 10k
Rip   VINP  VSS 10k
Rin   VINN  VSS 10k
.ends kudrel_core1
