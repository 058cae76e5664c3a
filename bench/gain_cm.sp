gain_cm: kudrel stage-1 gain against its input common mode, phases and decision forced
* ---------------------------------------------------------------------------
* gain_cm.sp: stage gain's move with the input common mode
* ---------------------------------------------------------------------------
* The stage-1 core with the bias generator and the sources, forced phases and
* load of bench/amp_offset.sp, in the mode that speed says. The input common
* mode is vcm + dcm while VCM stays at vcm; the next stage's top plates see
* such a shift whenever the stage before delivers another common mode.
* Four conversions from a reset start, x = +0.1 V and -0.1 V at dcm = -15 mV
* and +15 mV, each read at the end of its amplify phase (A + 0.8 per):
*   g_lo, g_hi     (y(+x) - y(-x)) / 2x at dcm = -15 mV and +15 mV
*   sens_pct_mv    |g_hi - g_lo| / ((g_hi + g_lo) / 2) / 30 mV, in % per mV
.include design/kudrel_bias.spice
.param speed=1
.param per={25n + (1-speed)*75n}
.param tr=50p
.param xamp=0.1
.param xin={xamp} dcm=0
.csparam perc={per}
.csparam xinc={xamp}

* ---------------------------------------------------------------- sources
VDD1   vdd1    0 {vdd}
VSPD   spd     0 {speed*vdd}
IREF   0 iref  10u
VRPS   vrefp_s 0 {vcm+vref/2}
VRNS   vrefn_s 0 {vcm-vref/2}
VCMS   vcm_s   0 {vcm}
RRP    vrefp_s vrefp 10
RRN    vrefn_s vrefn 10
RCM    vcm_s   vcmi  10
VINPS  vinp_s  0 {vcm+dcm+xin/2}
VINNS  vinn_s  0 {vcm+dcm-xin/2}
RINP   vinp_s  vinp 50
RINN   vinn_s  vinn 50

* ---------------------------------------------------------------- forced phases
VS     s   0 pwl(0 {vdd} 10.25n {vdd} {10.25n+tr} 0)
VSB    sb  0 pwl(0 0 10.25n 0 {10.25n+tr} {vdd})
VSE    se  0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0)
VSEB   seb 0 pwl(0 0 10n 0 {10n+tr} {vdd})
VA     a   0 pwl(0 0 10.8n 0 {10.8n+tr} {vdd})
VAB    ab  0 pwl(0 {vdd} 10.8n {vdd} {10.8n+tr} 0)

* ---------------------------------------------------------------- core and load
XB     vdd1 0 iref spd vbp vbn vtcm kudrel_bias
XC1    vdd1 0 vinp vinn voutp voutn vrefp vrefn vcmi s sb se seb a ab 0 0
+      spd vbp vbn vtcm kudrel_core1
CLP    voutp 0 180f
CLN    voutn 0 180f

.option method=gear reltol=1e-4
.save v(voutp) v(voutn)

.control
let tstop = 10.85e-9 + 0.8*perc + 0.1e-9
let tread = 10.85e-9 + 0.8*perc
set tstop = "$&tstop"
set tread = "$&tread"

* ---- dcm = -15 mV
alterparam dcm = -15m
alterparam xin = $&xinc
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran y1 find vd at=$tread
set y1 = "$&y1"
alterparam xin = -$&xinc
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran y2 find vd at=$tread
set y2 = "$&y2"

* ---- dcm = +15 mV
alterparam dcm = 15m
alterparam xin = $&xinc
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran y3 find vd at=$tread
set y3 = "$&y3"
alterparam xin = -$&xinc
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran y4 find vd at=$tread

let g_lo = ($y1 - $y2)/(2*xinc)
let g_hi = ($y3 - y4)/(2*xinc)
let sens_pct_mv = abs(g_hi - g_lo)/((g_hi + g_lo)/2)/30*100
print g_lo g_hi sens_pct_mv
.endc
.end
