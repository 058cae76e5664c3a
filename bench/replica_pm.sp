replica_pm: kudrel stage-1 replica-bias loop, loop gain and phase margin
* kudrel_core1 with the bias generator, held in its sampling phase (S, SE high:
* top plates at VTCM, a defined operating point), in the mode that speed says.
* The loop: error amplifier -> VCTRL (gates of the replica sink and of both
* output sinks) -> replica output VR -> tap RRM of the replica load -> error
* amplifier input gate.
* Loop broken for AC at the error amplifier's input: kudrel_core1 carries a
* 0 V source VLB between the tap RRM and the gate node RRMG. Its AC magnitude is
* set to 1 here, so v(RRMG) - v(RRM) = 1 and the loop gain is
*     T = -v(RRM) / v(RRMG).
* The DC operating point is the closed loop's (the source is 0 V at DC). The
* voltage injection is exact while the impedance into the gate (a few fF) is
* far above the tap's source impedance (13.5 kohm at speed=1, 35 kohm at
* speed=0), i.e. to well beyond 100 MHz, above the crossover.
* Figures: t0_db and ph0_deg (loop gain at 1 kHz; phase 0 = negative feedback), ugf_mhz (|T| = 1), pm_deg (180 degrees
* plus the phase of T at ugf), and vctrl (the sinks' gate voltage).
.param speed=1

VDD1 vdd1 0 {vdd}
VSPD spd 0 {speed*vdd}
IREF 0 iref 10u
VRP vrefp 0 {vcm+vref/2}
VRN vrefn 0 {vcm-vref/2}
VCMS vcmi 0 {vcm}
VH h 0 {vdd}
VL l 0 0

XB vdd1 0 iref spd vbp vbn vtcm kudrel_bias
* S SB SE SEB A AB DP DN = 1 0 1 0 0 1 0 0: sampling, input at vcm
XC1 vdd1 0 vcmi vcmi voutp voutn vrefp vrefn vcmi h l h l l h l l
+ spd vbp vbn vtcm kudrel_core1
CLP voutp 0 130f
CLN voutn 0 130f

.control
op
let vctrl = v(xc1.vctrl)
print vctrl
alter @v.xc1.vlb[acmag]=1
ac dec 40 1e3 1e9
let t = -v(xc1.rrm)/v(xc1.rrmg)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=1e3
meas ac ph0_deg find tph at=1e3
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
let ugf_mhz = ugf/1e6
* cph unwraps the phase; T starts at 0 degrees (negative feedback as defined)
let pm_deg = 180 + ph_ugf
print t0_db ph0_deg ugf_mhz pm_deg
.endc
.end
