amp_offset: kudrel stage-1 amplifier, input-referred offset
* Stage-1 core (kudrel_core1) with the bias generator, static input x = +0.1 V
* (VINP = vcm + 0.05, VINN = vcm - 0.05), decision 0, in the mode that speed says.
* One conversion from a reset start:
*   0 .. 10 ns   sampling, top plates held at VTCM (S, SE high): the amplifier's
*                input is reset; yrst = VOUTP - VOUTN read at 9.5 ns
*   10 ns        SE falls (sampling instant), S falls 0.25 ns later,
*                A rises 0.5 ns after that (ideal 100 ps edges)
*   A + 0.8 per  yamp read (20 ns at speed=1, 80 ns at speed=0: settled)
* g      = (yamp - yrst) / x, the small-signal gain from the stage input
*          (sampling capacitors' divider included)
* vos_mv = yrst / g: the output offset with the input reset, referred to the
*          stage input, in mV
* Load: 2 x 15 fF + 100 fF per side stands in for stage 2; the offset is a DC
* figure and the gain is read after settling, so the load does not enter.
.param speed=1
.param per={25n + (1-speed)*75n}
.param tr=100p
.param xin=0.1
.csparam perc={per}
.csparam xinc={xin}

VDD1 vdd1 0 {vdd}
VSPD spd 0 {speed*vdd}
IREF 0 iref 10u
VRP vrefp 0 {vcm+vref/2}
VRN vrefn 0 {vcm-vref/2}
VCMS vcmi 0 {vcm}
VINP vinp 0 {vcm+xin/2}
VINN vinn 0 {vcm-xin/2}
VS   s   0 PWL(0 {vdd} 10.25n {vdd} {10.25n+tr} 0)
VSB  sb  0 PWL(0 0 10.25n 0 {10.25n+tr} {vdd})
VSE  se  0 PWL(0 {vdd} 10n {vdd} {10n+tr} 0)
VSEB seb 0 PWL(0 0 10n 0 {10n+tr} {vdd})
VA   a   0 PWL(0 0 10.8n 0 {10.8n+tr} {vdd})
VAB  ab  0 PWL(0 {vdd} 10.8n {vdd} {10.8n+tr} 0)

XB vdd1 0 iref spd vbp vbn vtcm kudrel_bias
XC1 vdd1 0 vinp vinn voutp voutn vrefp vrefn vcmi s sb se seb a ab 0 0
+ spd vbp vbn vtcm kudrel_core1
CLP voutp 0 130f
CLN voutn 0 130f

.option method=gear reltol=1e-4
.save v(voutp) v(voutn)

.control
let per = perc
let tstop = 10.85e-9 + 0.8*per + 0.1e-9
let tmax = 50e-12
tran 10p $&tstop 0 $&tmax
let vd = v(voutp) - v(voutn)
let t1 = 9.5e-9
let t2 = 10.85e-9 + 0.8*per
meas tran yrst find vd at=$&t1
meas tran yamp find vd at=$&t2
let g = (yamp - yrst)/xinc
let vos_mv = yrst/g*1000
let vos_out_mv = yrst*1000
print g vos_out_mv vos_mv
.endc
.end
