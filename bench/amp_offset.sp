amp_offset: kudrel stage-1 amplifier offset, gain and output common mode, phases and decision forced
* ---------------------------------------------------------------------------
* amp_offset.sp: stage-1 amplifier offset, gain and output common mode
* ---------------------------------------------------------------------------
* The stage-1 core with the bias generator, which this deck includes itself,
* and nothing else of the IP. The phases and the decision (0) are forced by
* bench sources with 50 ps edges. VINP and VINN come from ideal sources through
* 50 ohm at x = +0.1 V, VREFP, VREFN and VCM through 10 ohm, IREF from an ideal
* source. One conversion from a reset start, in the mode that speed says:
*   0 .. 10 ns   sampling, top plates held at VTCM (S, SE high), so the
*                amplifier's input is reset; yrst = VOUTP - VOUTN at 9.5 ns
*   10 ns        SE falls (sampling instant), S 0.25 ns later, A 0.5 ns after S
*   A + 0.8 per  end of the amplify phase (20 ns at speed=1, 80 ns at speed=0,
*                settled): yamp and the output common mode
* Figures:
*   g        (yamp - yrst) / x, the gain from the stage input (sampling
*            capacitors' divider included)
*   vos_mv   yrst / g, the output offset with the input reset, referred to
*            the stage input
*   vocm_mv  (VOUTP + VOUTN) / 2 at the end of the amplify phase
* Load: stage 2's input while it samples (sampling capacitors 100 fF and two
* comparators of 20 fF) and the residue wire of kudrel_adc and kudrel_stage2
* (40 fF), 180 fF a side, as capacitors.
.include design/kudrel_bias.spice
.param speed=1
.param per={25n + (1-speed)*75n}
.param tr=50p
.param xin=0.1
.csparam perc={per}
.csparam xinc={xin}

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
VINPS  vinp_s  0 {vcm+xin/2}
VINNS  vinn_s  0 {vcm-xin/2}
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
XC1    vdd1 0 vinp vinn voutp voutn vrefp vrefn vcmi s sb se seb a ab 0 0
+      spd vbp vbn vtcm kudrel_core1
CLP    voutp 0 180f
CLN    voutn 0 180f

.option method=gear reltol=1e-4
.save v(voutp) v(voutn)

.control
let per = perc
let tstop = 10.85e-9 + 0.8*per + 0.1e-9
* maximum step per/500: 50 ps at 10 MS/s took 2.5 times the run time and moved g
* by 0.004 % and vocm by 0.012 mV (nine seeded samples of CI run a6febcd)
let tmax = per/500
tran 10p $&tstop 0 $&tmax
let vd = v(voutp) - v(voutn)
let vc = (v(voutp) + v(voutn))/2
let t1 = 9.5e-9
let t2 = 10.85e-9 + 0.8*per
meas tran yrst find vd at=$&t1
meas tran yamp find vd at=$&t2
meas tran ycm find vc at=$&t2
let g = (yamp - yrst)/xinc
let vos_mv = yrst/g*1000
let vos_out_mv = yrst*1000
let vocm_mv = ycm*1000
print g vos_out_mv vos_mv vocm_mv
.endc
.end
