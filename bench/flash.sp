kudrel_flash bench: the flash with the ladder on a slow staircase over +/-Vref, phases forced through kit inverters
* ---------------------------------------------------------------------------
* flash.sp: flash codes and thresholds on a staircase input
* ---------------------------------------------------------------------------
* The flash on the ladder and the bias generator (IREF from an ideal source).
* It samples with the even stages (S = P2): it tracks while CLK is low and
* decides when P2E falls. Its phases are forced: ideal pulses with the clock
* generator's timing at tt drive kit sg13g2_inv_2 inverters loaded with 100 fF.
* The comparators' trip points follow the phase edges, which these match at
* tt only, so the threshold errors below are good to a few mV; the codes seen
* are the figure. VINP and VINN come from ideal sources through
* 50 ohm, VREFP and VREFN through 10 ohm; the lines carry kudrel_adc's wire loads.
* x = VINP - VINN: two warm-up conversions (+0.3 V, -0.3 V), then 80 steps of
* 10 mV from -395 mV to +395 mV (the thresholds fall between steps), one a
* conversion, each moving mid-reset with a 50 ps edge.
* Each comparator's SR latch holds its bit for one period, so integrating an
* indicator over the staircase counts conversions: n_codeJ = conversions with
* f = J, and the count of F_i = 1 gives each trip point on a monotonic input.
.include design/kudrel_flash.spice
.param speed=1
.param T={speed > 0.5 ? 25n : 100n}
.param x0=-0.395 dx=10m nst=80
.param tedge=50p
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies, bias
VDD    vdd    0 {vdd}
VDDB   vddb   0 {vdd}
VSPD   speed  0 {speed*vdd}
VRPS   vrefp_s 0 {vcm+vref/2}
VRNS   vrefn_s 0 {vcm-vref/2}
RRP    vrefp_s vrefp 10
RRN    vrefn_s vrefn 10
IREF   0 iref 10u
VCMS   vcm_s   0 {vcm}
RCM    vcm_s   vcm   10
XB     vddb 0 iref speed vcm vbp vbn vtcm kudrel_bias
XL     vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder

* ---------------------------------------------------------------- forced phases
* conversion k: P2E from k T + 0.85 ns to k T + T/2 + 0.33 ns, P2 0.15 ns
* later on both edges
VDDK   vddk 0 {vdd}
VQ2    q2   0 pulse({vdd} 0 0.95n {tedge} {tedge} {T/2-0.53n} {T})
VQ2B   q2b  0 pulse(0 {vdd} 0.95n {tedge} {tedge} {T/2-0.53n} {T})
VQ2E   q2e  0 pulse({vdd} 0 0.8n {tedge} {tedge} {T/2-0.56n} {T})
VQ2EB  q2eb 0 pulse(0 {vdd} 0.8n {tedge} {tedge} {T/2-0.56n} {T})
XQ2    p2   q2   vddk 0 sg13g2_inv_2
XQ2B   p2b  q2b  vddk 0 sg13g2_inv_2
XQ2E   p2e  q2e  vddk 0 sg13g2_inv_2
XQ2EB  p2eb q2eb vddk 0 sg13g2_inv_2
CQ2    p2   0 100f
CQ2B   p2b  0 100f
CQ2E   p2e  0 100f
CQ2EB  p2eb 0 100f

* ---------------------------------------------------------------- input
* conversion k tracks from k T and decides at k T + T/2; its x moves at k T - T/4
VXW    xw 0 pwl(0 {0.3-x0} {0.75*T} {0.3-x0} {0.75*T+tedge} {-0.3-x0}
+ {1.75*T} {-0.3-x0} {1.75*T+tedge} 0)
BXS    xs 0 V = {x0} + {dx} * max(0, floor((time+{T/4})/{T}) - 3
+ + min(1, (time + {T/4} - {T}*floor((time+{T/4})/{T})) / {tedge}))
BINP   inp_s 0 V = {vcm} + (v(xw) + v(xs)) / 2
BINN   inn_s 0 V = {vcm} - (v(xw) + v(xs)) / 2
RINP   inp_s inp 50
RINN   inn_s inn 50

* ---------------------------------------------------------------- flash
XF     vdd 0 inp inn p2 p2b p2e p2eb speed vbn t040 t050 t060 f1 f2 f3 kudrel_flash
* decision lines to the logic, 100 um
CF1    f1 0 20f
CF2    f2 0 20f
CF3    f3 0 20f

* ---------------------------------------------------------------- wire loads
* kudrel_adc lines at the flash, 0.2 fF/um
CWVRP  vrefp 0 180f
CWVRN  vrefn 0 180f
CWT040 t040  0 180f
CWT050 t050  0 180f
CWT060 t060  0 180f
CWVBN  vbn   0 180f
CWSPD  speed 0 180f
CWINP  inp   0 30f
CWINN  inn   0 30f

* ---------------------------------------------------------------- code indicators
* f = (F1 + F2 + F3)/vdd rounded
BC0 c0 0 V = abs((v(f1)+v(f2)+v(f3))/{vdd} - 0) < 0.5 ? 1 : 0
BC1 c1 0 V = abs((v(f1)+v(f2)+v(f3))/{vdd} - 1) < 0.5 ? 1 : 0
BC2 c2 0 V = abs((v(f1)+v(f2)+v(f3))/{vdd} - 2) < 0.5 ? 1 : 0
BC3 c3 0 V = abs((v(f1)+v(f2)+v(f3))/{vdd} - 3) < 0.5 ? 1 : 0

.save v(f1) v(f2) v(f3) v(c0) v(c1) v(c2) v(c3)
* maximum step T/100: 0.2 ns at 10 MS/s took twice the run time for the same
* codes and counts within 1e-4 of a conversion (CI run a6febcd against hand reruns)
.tran {T/100} {(nst+2)*T+T/2+3n}

* ---------------------------------------------------------------- figures
.param ta={2*T+T/2+2n}
.param tb={(nst+2)*T+T/2+2n}
.meas tran i0 INTEG v(c0) FROM={ta} TO={tb}
.meas tran i1 INTEG v(c1) FROM={ta} TO={tb}
.meas tran i2 INTEG v(c2) FROM={ta} TO={tb}
.meas tran i3 INTEG v(c3) FROM={ta} TO={tb}
.meas tran n_code0 param='floor(i0/T + 0.5)'
.meas tran n_code1 param='floor(i1/T + 0.5)'
.meas tran n_code2 param='floor(i2/T + 0.5)'
.meas tran n_code3 param='floor(i3/T + 0.5)'
.meas tran codes_seen param='(n_code0 > 0.5 ? 1 : 0) + (n_code1 > 0.5 ? 1 : 0) + (n_code2 > 0.5 ? 1 : 0) + (n_code3 > 0.5 ? 1 : 0)'
* conversions with a code other than 0..3 (should be none)
.meas tran n_other param='nst - n_code0 - n_code1 - n_code2 - n_code3'
.meas tran j1 INTEG v(f1) FROM={ta} TO={tb}
.meas tran j2 INTEG v(f2) FROM={ta} TO={tb}
.meas tran j3 INTEG v(f3) FROM={ta} TO={tb}
* thresholds (trip points in x) and their errors from -Vref/2, 0, +Vref/2
.meas tran thr1_mv param='(x0 + dx*(nst - floor(j1/vdd/T + 0.5)) - dx/2)*1e3'
.meas tran thr2_mv param='(x0 + dx*(nst - floor(j2/vdd/T + 0.5)) - dx/2)*1e3'
.meas tran thr3_mv param='(x0 + dx*(nst - floor(j3/vdd/T + 0.5)) - dx/2)*1e3'
.meas tran err1_mv param='thr1_mv + vref/2*1e3'
.meas tran err2_mv param='thr2_mv'
.meas tran err3_mv param='thr3_mv - vref/2*1e3'
.end
