settle: kudrel stage-1 core on its stage-2 load, decisions forced, clock held in the amplify phase for the final value
* ---------------------------------------------------------------------------
* settle.sp: stage-1 residue transfer, settling, common mode and current
* ---------------------------------------------------------------------------
* The stage-1 core with its real stage-2 load (kudrel_stage2: core2 and its
* two comparators, sampling on core1's amplify phase), the bias generator, the
* ladder, and the real clock generator driving both directly from the bench
* clock (an ideal 50 % pulse through a kit sg13g2_inv_2; 25 ns at speed=1,
* 100 ns at speed=0). VINP and VINN come from ideal sources through 50 ohm,
* VREFP, VREFN and VCM through 10 ohm, IREF from an ideal source. The lines
* between the blocks carry kudrel_adc's wire loads.
*
* Conversions, one a period after the warm-up (x and the forced decision move
* 2 ns into the sampling phase, after the amplify phase has ended):
*   n:  1    2    3  |  4    5    6    7   8    9    10  |  11    12
*   x: +0.1 -0.1  0  | -0.3 -0.2 -0.1  0  +0.1 +0.2 +0.3 | +0.4  -0.4  V
*   d:  0    0    0  | -1   -1    0    0   0   +1   +1   | +1    -1
* Figures:
*   tr_XXX_mv   residue VOUTP - VOUTN 0.3 ns before the end of conversion n's
*               amplify phase, XXX = x in mV (m = minus, p = plus)
*   g           least-squares slope of those residues against u = x - d vref/2
*               over n = 4..12
*   vocm_mv     output common mode at the end of the amplify phase, x = 0 (n = 7)
*   vocm_rst_mv output common mode at the end of the sampling phase
*   idd_ua      supply current of core1 and the bias over n = 4..10
*   idd2_ua     supply current of the stage-2 load, for reference
* Settling: the transient above holds the bench clock from 1 ns into the
* amplify phase of n = 12 (x = -0.4 V, d = -1, right after x = +0.4 V,
* d = +1) for nhold periods, every phase and decision then staying as it is.
* A second, shorter one converts x = -0.4 V (d = -1) after the warm-up and
* holds the next conversion, x = +0.4 V (d = +1), so each full-scale step
* starts from the opposite full-scale DAC state. Both write the residue and
* the output common mode (settle_m400.txt, settle_p400.txt) for
* kudrel.settle, which prints err_mv (the residue 10 ns after the amplify
* phase starts against its final value) and the drift after the final value.
.param speed=1
.param thold=1 dpf=0 dnf=1 late=0
.param per={25n + (1-speed)*75n}
* warm-up after power-up: nw conversions with x = 0 and d = 0
.param nw={speed > 0.5 ? 42 : 12}
.param t0={nw*per}
.param nhold={speed > 0.5 ? 2 : 1}
.param tr=50p
.csparam t0c={t0}
.csparam perc={per}
.csparam vrefc={vref}
.csparam vddh={vdd/2}
.csparam nholdc={nhold}

* ---------------------------------------------------------------- supplies
* No operating point is solved (floating top plates and bistable latches): every
* node starts at 0 V (uic) and the supplies rise in 20 ns.
VDD1   vdd1    0 pwl(0 0 20n {vdd})
VDD2   vdd2    0 pwl(0 0 20n {vdd})
VDDC   vddc    0 pwl(0 0 20n {vdd})
VDDB   vddb    0 {vdd}
VSPD   spd     0 {speed*vdd}
IREF   0 iref  10u
VRPS   vrefp_s 0 {vcm+vref/2}
VRNS   vrefn_s 0 {vcm-vref/2}
VCMS   vcm_s   0 {vcm}
RRP    vrefp_s vrefp 10
RRN    vrefn_s vrefn 10
RCM    vcm_s   vcmi  10

* ---------------------------------------------------------------- phases
* CLK high for the first half of each period (P1: stage 1 samples), low for the
* second (P2: it amplifies). From thold the bench clock stays high, so CLK stays
* low and P2, P2E stay high, P1 low, as they already are.
VCK    ckr  0 pulse(0 {vdd} {per/2-tr/2} {tr} {tr} {per/2-tr} {per})
BCK    ckin 0 V = time < {thold} ? v(ckr) : {vdd}
XCKI   clk ckin vddb 0 sg13g2_inv_2
XCG    vddc 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb kudrel_clkgen

* ---------------------------------------------------------------- input, decisions
VX     xs 0 pwl(0 0 {t0+1*per+2n} 0 {t0+1*per+2n+tr} 0.1 {t0+2*per+2n} 0.1 {t0+2*per+2n+tr} -0.1
+ {t0+3*per+2n} -0.1 {t0+3*per+2n+tr} 0 {t0+4*per+2n} 0 {t0+4*per+2n+tr} -0.3
+ {t0+5*per+2n} -0.3 {t0+5*per+2n+tr} -0.2 {t0+6*per+2n} -0.2 {t0+6*per+2n+tr} -0.1
+ {t0+7*per+2n} -0.1 {t0+7*per+2n+tr} 0 {t0+8*per+2n} 0 {t0+8*per+2n+tr} 0.1
+ {t0+9*per+2n} 0.1 {t0+9*per+2n+tr} 0.2 {t0+10*per+2n} 0.2 {t0+10*per+2n+tr} 0.3
+ {t0+11*per+2n} 0.3 {t0+11*per+2n+tr} 0.4 {t0+12*per+2n} 0.4 {t0+12*per+2n+tr} -0.4)
* the shorter held run (late = 1): -0.4 V with d = -1, then +0.4 V with d = +1
VXB    xsb 0 pwl(0 0 {t0+1*per+2n} 0 {t0+1*per+2n+tr} -0.4 {t0+2*per+2n} -0.4 {t0+2*per+2n+tr} 0.4)
VDPB   dpbr 0 pwl(0 0 {t0+2*per+2n} 0 {t0+2*per+2n+tr} {vdd})
VDNB   dnbr 0 pwl(0 0 {t0+1*per+2n} 0 {t0+1*per+2n+tr} {vdd} {t0+2*per+2n} {vdd} {t0+2*per+2n+tr} 0)
* a selector node, not the parameter: ngspice misread {late} and {1-late}
* written into these B sources (a mixed product came out as 1)
VLATE  late 0 {late}
BXSEL  xsel 0 V = v(xs)*(1 - v(late)) + v(xsb)*v(late)
BINP   vinp_s 0 V = {vcm} + 0.5*v(xsel)
BINN   vinn_s 0 V = {vcm} - 0.5*v(xsel)
RINP   vinp_s vinp 50
RINN   vinn_s vinn 50
VDP    dpr 0 pwl(0 0 {t0+9*per+2n} 0 {t0+9*per+2n+tr} {vdd} {t0+12*per+2n} {vdd} {t0+12*per+2n+tr} 0)
VDN    dnr 0 pwl(0 0 {t0+4*per+2n} 0 {t0+4*per+2n+tr} {vdd} {t0+6*per+2n} {vdd} {t0+6*per+2n+tr} 0
+ {t0+12*per+2n} 0 {t0+12*per+2n+tr} {vdd})
* the decisions stay at the held conversion's (dpf, dnf)
BDP    dp 0 V = time < {thold} ? v(dpr)*(1 - v(late)) + v(dpbr)*v(late) : {dpf*vdd}
BDN    dn 0 V = time < {thold} ? v(dnr)*(1 - v(late)) + v(dnbr)*v(late) : {dnf*vdd}

* ---------------------------------------------------------------- circuit
XB     vdd1 0 iref spd vcmi vbp vbn vtcm kudrel_bias
XC1    vdd1 0 vinp vinn voutp voutn vrefp vrefn vcmi p1 p1b p1e p1eb p2 p2b dp dn
+      spd vbp vbn vtcm kudrel_core1
XLAD   vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder
XS2    vdd2 0 voutp voutn o2p o2n vrefp vrefn vcmi p2 p2b p2e p2eb p1 p1b
+      spd vbp vbn vtcm t045 t055 d2p d2n kudrel_stage2
.include design/kudrel_stage2.spice

* ---------------------------------------------------------------- wire loads
* kudrel_adc's lines between the blocks that this deck joins, 0.2 fF/um
CWP1   p1    0 180f
CWP1B  p1b   0 180f
CWP1E  p1e   0 180f
CWP1EB p1eb  0 180f
CWP2   p2    0 180f
CWP2B  p2b   0 180f
CWP2E  p2e   0 180f
CWP2EB p2eb  0 180f
CWVRP  vrefp 0 180f
CWVRN  vrefn 0 180f
CWVCM  vcmi  0 180f
CWT045 t045  0 180f
CWT055 t055  0 180f
CWVBP  vbp   0 180f
CWVBN  vbn   0 180f
CWVTCM vtcm  0 180f
CWSPD  spd   0 180f
CWINP  vinp  0 10f
CWINN  vinn  0 10f
CWO1P  voutp 0 30f
CWO1N  voutn 0 30f

.option method=gear reltol=1e-4
.save v(voutp) v(voutn) v(p2) i(VDD1) i(VDD2)

.control
let per = perc
let t0 = t0c
* the freeze is placed 1 ns after an estimate of the amplify phase's start; the
* reads below use the measured rise of P2
let ta12 = t0 + 12*per + per/2 + 1e-9
let tab = t0 + 2*per + per/2 + 1e-9
let tmax = per/500

* ---- conversions 1..12, held from n = 12's amplify phase (x = -0.4 V)
let th = ta12 + 1e-9
alterparam thold = $&th
reset
let tstop = ta12 + nholdc*per
tran 10p $&tstop 0 $&tmax uic
let vd = v(voutp) - v(voutn)
let vc = (v(voutp) + v(voutn))/2
let y = vector(13)
let n = 4
while n < 13
  let tt = t0 + n*per + per - 0.3e-9
  meas tran yy find vd at=$&tt
  let y[n] = yy
  let n = n + 1
end
let tva = t0 + 7*per + per - 0.3e-9
let tvb = t0 + 7*per + per/2 - 0.5e-9
meas tran vca find vc at=$&tva
meas tran vcb find vc at=$&tvb
let ti1 = t0 + 4*per
let ti2 = t0 + 11*per
meas tran i1 avg i(VDD1) from=$&ti1 to=$&ti2
meas tran i2 avg i(VDD2) from=$&ti1 to=$&ti2
wrdata settle_m400.txt vd vc v(p2)

* least-squares gain against u = x - d vref/2
let u = vector(13)
let u[4] = -0.3 + vrefc/2
let u[5] = -0.2 + vrefc/2
let u[6] = -0.1
let u[7] = 0
let u[8] = 0.1
let u[9] = 0.2 - vrefc/2
let u[10] = 0.3 - vrefc/2
let u[11] = 0.4 - vrefc/2
let u[12] = -0.4 + vrefc/2
let su = 0
let sy = 0
let suu = 0
let suy = 0
let n = 4
while n < 13
  let su = su + u[n]
  let sy = sy + y[n]
  let suu = suu + u[n]*u[n]
  let suy = suy + u[n]*y[n]
  let n = n + 1
end
let g = (9*suy - su*sy)/(9*suu - su*su)
let tr_m300_mv = y[4]*1000
let tr_m200_mv = y[5]*1000
let tr_m100_mv = y[6]*1000
let tr_000_mv = y[7]*1000
let tr_p100_mv = y[8]*1000
let tr_p200_mv = y[9]*1000
let tr_p300_mv = y[10]*1000
let tr_p400_mv = y[11]*1000
let tr_m400_mv = y[12]*1000
let vocm_mv = vca*1000
let vocm_rst_mv = vcb*1000
let idd_ua = -i1*1e6
let idd2_ua = -i2*1e6
print tr_m400_mv tr_m300_mv tr_m200_mv tr_m100_mv tr_000_mv
print tr_p100_mv tr_p200_mv tr_p300_mv tr_p400_mv
print g vocm_mv vocm_rst_mv idd_ua idd2_ua

* ---- -0.4 V, then +0.4 V held from its amplify phase
let th = tab + 1e-9
alterparam thold = $&th
alterparam dpf = 1
alterparam dnf = 0
alterparam late = 1
reset
let tstop = tab + nholdc*per
tran 10p $&tstop 0 $&tmax uic
let vd = v(voutp) - v(voutn)
let vc = (v(voutp) + v(voutn))/2
wrdata settle_p400.txt vd vc v(p2)
.endc
.end
