gain_cm: kudrel stage-1 gain against its input common mode, phases and decision forced
* ---------------------------------------------------------------------------
* gain_cm.sp: stage gain's move with the input common mode
* ---------------------------------------------------------------------------
* The stage-1 core with the bias generator and the sources, forced phases and
* load of bench/amp_offset.sp, in the mode that speed says. The input common
* mode is vcm + dcm while VCM stays at vcm; the next stage's top plates see
* such a shift whenever the stage before delivers another common mode.
* Eight conversions from a reset start, each read at the end of its amplify
* phase (A + 0.8 per): at dcm = -15 mV and +15 mV, the zero code at x = +0.1 V
* and -0.1 V, and the outer codes at x = +0.3 V (d = +1) and -0.3 V (d = -1),
* both 0.1 V from their code's centre:
*   g0_lo, g0_hi   (y(+0.1) - y(-0.1)) / 0.2 V, d = 0, at dcm = -15 and +15 mV
*   g1_lo, g1_hi   (y(+0.3) - y(-0.3)) / 0.2 V, d = +1 and -1
*   sens_pct_mv    the larger |g_hi - g_lo| / ((g_hi + g_lo) / 2) / 30 mV of the
*                  two codes, in % per mV
.include design/kudrel_bias.spice
.param speed=1
.param per={25n + (1-speed)*75n}
.param tr=50p
.param xamp=0.1
.param xin={xamp} dcm=0 dp=0 dn=0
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
XB     vdd1 0 iref spd vcmi vbp vbn vtcm kudrel_bias
VDP    dpin 0 {dp*vdd}
VDN    dnin 0 {dn*vdd}
XC1    vdd1 0 vinp vinn voutp voutn vrefp vrefn vcmi s sb se seb a ab dpin dnin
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

* ---- dcm -15 mV, x +0.1 V, d +0
alterparam dcm = -15m
alterparam xin = 0.1
alterparam dp = 0
alterparam dn = 0
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y0 = "$&yk"

* ---- dcm -15 mV, x -0.1 V, d +0
alterparam dcm = -15m
alterparam xin = -0.1
alterparam dp = 0
alterparam dn = 0
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y1 = "$&yk"

* ---- dcm +15 mV, x +0.1 V, d +0
alterparam dcm = 15m
alterparam xin = 0.1
alterparam dp = 0
alterparam dn = 0
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y2 = "$&yk"

* ---- dcm +15 mV, x -0.1 V, d +0
alterparam dcm = 15m
alterparam xin = -0.1
alterparam dp = 0
alterparam dn = 0
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y3 = "$&yk"

* ---- dcm -15 mV, x +0.3 V, d +1
alterparam dcm = -15m
alterparam xin = 0.3
alterparam dp = 1
alterparam dn = 0
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y4 = "$&yk"

* ---- dcm -15 mV, x -0.3 V, d -1
alterparam dcm = -15m
alterparam xin = -0.3
alterparam dp = 0
alterparam dn = 1
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y5 = "$&yk"

* ---- dcm +15 mV, x +0.3 V, d +1
alterparam dcm = 15m
alterparam xin = 0.3
alterparam dp = 1
alterparam dn = 0
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y6 = "$&yk"

* ---- dcm +15 mV, x -0.3 V, d -1
alterparam dcm = 15m
alterparam xin = -0.3
alterparam dp = 0
alterparam dn = 1
reset
tran 10p $tstop 0 50p
let vd = v(voutp) - v(voutn)
meas tran yk find vd at=$tread
set y7 = "$&yk"

let g0_lo = ($y0 - $y1)/0.2
let g0_hi = ($y2 - $y3)/0.2
let g1_lo = ($y4 - $y5)/0.2
let g1_hi = ($y6 - $y7)/0.2
let s0 = abs(g0_hi - g0_lo)/((g0_hi + g0_lo)/2)/30*100
let s1 = abs(g1_hi - g1_lo)/((g1_hi + g1_lo)/2)/30*100
let sens_pct_mv = s0
if s1 > s0
  let sens_pct_mv = s1
end
print g0_lo g0_hi g1_lo g1_hi sens_pct_mv
.endc
.end
