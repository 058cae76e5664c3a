* -----------------------------------------------------------------------------
* replica_loop_second_path.spice: a replica loop with a second path beside the tap
* -----------------------------------------------------------------------------
* Stand-ins with ideal elements. The device on RRM is a 1 mS transconductor
* into VCTRL (100 kohm || 159.15 pF), then a buffer to VR and 1 kohm ||
* 159.15 pF back to RRM, whose gate load (39.79 pF) puts the tap's pole at
* 800 kHz. XMSU, 90 uS from VR, draws current out of VCTRL beside the error
* amplifier, as a conducting start-up follower does through the replica. It
* adds 90 uS to VCTRL's 10 uS:
*   T(s) = 10 / ((1 + s / 2 pi 100 kHz) (1 + s / 2 pi 800 kHz))
* 20.00 dB at DC, margin 55.35 deg at 731 kHz. Opened at XMSU's gate as well,
* the loop would read 100 (40 dB).
* The buffer's 0.5 V offset sets VR = 4.545 mV at the operating point, where
* XMSU draws 409.1 nA out of VCTRL.

.subckt sg13_lv_pmos d g s b w=1u l=1u
Gm    d s g s 1m
Cgate g b   39.79p
.ends sg13_lv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=1u
Gm    d s g s {10*w}
.ends sg13_lv_nmos

.subckt kudrel_bias VDD VSS IREF SPEED VCM VBP VBN VTCM
Riref IREF VSS 10k
Rvbp  VBP  VSS 10k
Rvbn  VBN  VSS 10k
Rvtcm VTCM VSS 10k
.ends kudrel_bias

.subckt kudrel_core1 VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB
+ A AB DP DN SPEED VBP VBN VTCM
* error amplifier and its pole
XMEA  VCTRL RRM VSS VSS sg13_lv_pmos w=4u l=1u
Rea   VCTRL VSS 100k
Cea   VCTRL VSS 159.15p
* replica and its pole
Voff  VB  VSS 0.5
Ebuf  VR  VB  VCTRL VSS 1
Rr    VR  RRM 1k
Cr    RRM VSS 159.15p
* second path, gate on VR
XMSU  VCTRL VR VSS VSS sg13_lv_nmos w=9u l=1u
* outputs and inputs tied off
Rop   VOUTP VSS 10k
Ron   VOUTN VSS 10k
Rip   VINP  VSS 10k
Rin   VINN  VSS 10k
.ends kudrel_core1
