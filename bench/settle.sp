settle: kudrel stage-1 core on its stage-2 load, residue transfer, settling, CM, current
* Stage-1 core (kudrel_core1) with its real stage-2 load (kudrel_stage2: core2
* and its two comparators, sampling on core1's amplify phase), the bias
* generator, the ladder, and the real clock generator on the bench clock (kit
* inverter; period 25 ns at speed=1, 100 ns at speed=0).
*
* Conversions, one a period (x and the forced decision change 2 ns into the
* sampling phase, after the amplify phase has ended):
*   n:  0   1    2    3  |  4    5    6    7   8    9    10  |  11    12
*   x:  0  +0.1 -0.1  0  | -0.3 -0.2 -0.1  0  +0.1 +0.2 +0.3 | +0.4  -0.4  V
*   d:  0   0    0    0  | -1   -1    0    0   0   +1   +1   | +1    -1
* n = 0..3 warm the bias and the replica loop up to their switching steady state.
* Figures:
*   tr_XXX_mv   residue VOUTP-VOUTN 0.3 ns before the end of conversion n's
*               amplify phase, XXX = x in mV (m = minus, p = plus)
*   g           least-squares slope of those residues against
*               u = x - d vref/2 over n = 4..12 (the gain of the transfer)
*   vocm_mv     output common mode at the end of the amplify phase, x = 0 (n=7)
*   vocm_rst_mv output common mode at the end of the sampling phase (reset)
*   err_mv      |residue 10 ns after the amplify phase starts (50 % of A's edge)
*               - final value|, worst of x = +0.4 (n = 11) and x = -0.4 (n = 12),
*               the full-scale residues +/-G vref/2. Final value: every phase is
*               frozen 1 ns into that conversion's amplify phase (A stays high,
*               S and SE low), so the residue keeps settling with the same
*               history; it is read 0.8 period (20 ns at speed=1) after A rose.
*               Later the residue drifts on (0.7 % in 50 ns) with the output
*               common mode, as the frozen top plates leak (gate tunnelling)
*               and the replica loop leaves its switching steady state: that
*               is not settling, so the read stops at twice the 10 ns window.
*               Two transients, one frozen at n = 12, one at n = 11.
*   err_q_mv    the same at 0.4 periods into the amplify phase (10 ns at
*               speed=1, 40 ns at speed=0: the quarter-speed counterpart)
*   idd_ua      mean supply current of core1 and the bias over n = 4..10
*   idd2_ua     mean supply current of core2 (the stage-2 load), for reference
.param speed=1
.param thold=1 dpf=0 dnf=1
.param per={25n + (1-speed)*75n}
* warm-up after power-up (doc/notes/adc-operating-point.md): 0.5 us, 22
* conversions at 40 MS/s and 7 at 10 MS/s, with x = 0 and d = 0; the
* conversions below count from t0
.param t0={550n + (1-speed)*150n}
.csparam t0c={t0}
.param tr=100p gap=0.5n early=0.25n
.csparam perc={per}
.csparam vrefc={vref}
.csparam vddh={vdd/2}

* ---------------------------------------------------------------- supplies
* No operating point is solved (floating top plates and bistable latches: at
* ss_cold ngspice's fallbacks fail): every node starts at 0 V (uic) and the
* supplies rise in 20 ns.
VDD1 vdd1 0 pwl(0 0 20n {vdd})
VDD2 vdd2 0 pwl(0 0 20n {vdd})
VSPD spd 0 {speed*vdd}
IREF 0 iref 10u
VRP vrefp 0 {vcm+vref/2}
VRN vrefn 0 {vcm-vref/2}
VCMS vcmi 0 {vcm}

* ---------------------------------------------------------------- phases
* The real clock generator on the bench clock: an ideal 50 % pulse through a
* kit inverter on its own supply (real edges), CLK high for the first half of
* each period (P1: stage 1 samples), low for the second (P2: it amplifies).
* Freeze at time thold (set inside core1's amplify phase): the bench clock
* stops low, so P2 and P2E stay high and P1 low, exactly as they already are.
VDDC vddc 0 pwl(0 0 20n {vdd})
VCK ckr 0 PULSE(0 {vdd} {per/2-tr/2} {tr} {tr} {per/2-tr} {per})
BCK ckin 0 V = time < {thold} ? v(ckr) : {vdd}
XCKI clk ckin vddc 0 sg13g2_inv_2
XCG vddc 0 clk p1 p1b p1e p1eb p2 p2b p2er p2ebr kudrel_clkgen

* ---------------------------------------------------------------- input, decisions
VX xs 0 PWL(0 0 {t0+1*per+2n} 0 {t0+1*per+2.1n} 0.1 {t0+2*per+2n} 0.1 {t0+2*per+2.1n} -0.1
+ {t0+3*per+2n} -0.1 {t0+3*per+2.1n} 0 {t0+4*per+2n} 0 {t0+4*per+2.1n} -0.3
+ {t0+5*per+2n} -0.3 {t0+5*per+2.1n} -0.2 {t0+6*per+2n} -0.2 {t0+6*per+2.1n} -0.1
+ {t0+7*per+2n} -0.1 {t0+7*per+2.1n} 0 {t0+8*per+2n} 0 {t0+8*per+2.1n} 0.1
+ {t0+9*per+2n} 0.1 {t0+9*per+2.1n} 0.2 {t0+10*per+2n} 0.2 {t0+10*per+2.1n} 0.3
+ {t0+11*per+2n} 0.3 {t0+11*per+2.1n} 0.4 {t0+12*per+2n} 0.4 {t0+12*per+2.1n} -0.4)
BINP vinp 0 V={vcm}+0.5*v(xs)
BINN vinn 0 V={vcm}-0.5*v(xs)
VDP dpr 0 PWL(0 0 {t0+9*per+2n} 0 {t0+9*per+2.1n} {vdd} {t0+12*per+2n} {vdd} {t0+12*per+2.1n} 0)
VDN dnr 0 PWL(0 0 {t0+4*per+2n} 0 {t0+4*per+2.1n} {vdd} {t0+6*per+2n} {vdd} {t0+6*per+2.1n} 0
+ {t0+12*per+2n} 0 {t0+12*per+2.1n} {vdd})
* decisions freeze with the phases, at the frozen conversion's d (dpf, dnf)
BDP dp 0 V = time < {thold} ? v(dpr) : {dpf*vdd}
BDN dn 0 V = time < {thold} ? v(dnr) : {dnf*vdd}
VD2 d2 0 0

* ---------------------------------------------------------------- circuit
XB vdd1 0 iref spd vbp vbn vtcm kudrel_bias
XC1 vdd1 0 vinp vinn voutp voutn vrefp vrefn vcmi p1 p1b p1e p1eb p2 p2b dp dn
+ spd vbp vbn vtcm kudrel_core1
* stage-2 load: kudrel_stage2 (core2 and its two comparators on the ladder's
* taps) samples on P2, amplifies on P1; its forced decision does not matter.
* Its top plates float at t = 0 (its SE is low while P1 is high), which leaves
* the operating point singular: its SE is also held high for the first 0.2 ns.
VINI ini 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
BSE2 p2e 0 V=max(v(p2er),v(ini))
BSEB2 p2eb 0 V=min(v(p2ebr),{vdd}-v(ini))
XLAD vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder
XS2 vdd2 0 voutp voutn o2p o2n vrefp vrefn vcmi p2 p2b p2e p2eb p1 p1b
+ spd vbp vbn vtcm t045 t055 d2p d2n kudrel_stage2

.include design/kudrel_stage2.spice
.option method=gear reltol=1e-4
.save v(voutp) v(voutn) v(p2) i(VDD1) i(VDD2)

.control
let per = perc
let t0 = t0c
* amplify phase of conversion n starts about (n + 1/2) per plus the clock
* generator's delay and gap (estimate, to place the freeze); the reads below use
* the measured rise of P2
let ta12 = t0 + 12*per + per/2 + 1e-9
let ta11 = t0 + 11*per + per/2 + 1e-9
let tq = 0.4*per
* ---- run A: conversions 0..12, frozen 1 ns into n = 12's amplify phase
let th = ta12 + 1e-9
alterparam thold=$&th
reset
let tstop = ta12 + 0.8*per + 3e-9
let tmax = per/500
tran 10p $&tstop 0 $&tmax uic
let vd = v(voutp) - v(voutn)
meas tran ta12m when v(p2)=$&vddh rise=13 td=$&t0
let ta12 = ta12m
let y = vector(13)
let n = 4
while n < 13
  let tt = t0 + n*per + per - 0.3e-9
  meas tran yy find vd at=$&tt
  let y[n] = yy
  let n = n + 1
end
let t1 = ta12 + 10e-9
let t2 = ta12 + tq
let t3 = ta12 + 0.8*per
meas tran ys find vd at=$&t1
meas tran yq find vd at=$&t2
meas tran yf find vd at=$&t3
let tva = t0 + 7*per + per - 0.3e-9
let tvb = t0 + 7*per + per/2 - 0.5e-9
meas tran vpa find v(voutp) at=$&tva
meas tran vna find v(voutn) at=$&tva
meas tran vpb find v(voutp) at=$&tvb
meas tran vnb find v(voutn) at=$&tvb
let ti1 = t0 + 4*per
let ti2 = t0 + 11*per
meas tran i1 avg i(VDD1) from=$&ti1 to=$&ti2
meas tran i2 avg i(VDD2) from=$&ti1 to=$&ti2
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
let vocm_mv = (vpa + vna)/2*1000
let vocm_rst_mv = (vpb + vnb)/2*1000
let idd_ua = -i1*1e6
let idd2_ua = -i2*1e6
let e12 = abs(ys - yf)*1000
let q12 = abs(yq - yf)*1000
let yfinal_m400_mv = yf*1000
print tr_m400_mv tr_m300_mv tr_m200_mv tr_m100_mv tr_000_mv
print tr_p100_mv tr_p200_mv tr_p300_mv tr_p400_mv yfinal_m400_mv
print g vocm_mv vocm_rst_mv idd_ua idd2_ua
* vectors stay in their plot: carry the two errors across the next analysis
set e12v = $&e12
set q12v = $&q12
* ---- run B: conversions 0..11, frozen 1 ns into n = 11's amplify phase
let th = ta11 + 1e-9
alterparam thold=$&th
alterparam dpf=1
alterparam dnf=0
reset
let tstop = ta11 + 0.8*per + 3e-9
tran 10p $&tstop 0 $&tmax uic
let vd = v(voutp) - v(voutn)
meas tran ta11m when v(p2)=$&vddh rise=12 td=$&t0
let ta11 = ta11m
let t1 = ta11 + 10e-9
let t2 = ta11 + tq
let t3 = ta11 + 0.8*per
meas tran ys find vd at=$&t1
meas tran yq find vd at=$&t2
meas tran yf find vd at=$&t3
let e11 = abs(ys - yf)*1000
let q11 = abs(yq - yf)*1000
let yfinal_p400_mv = yf*1000
let err_mv = e11
if $e12v > e11
  let err_mv = $e12v
end
let err_q_mv = q11
if $q12v > q11
  let err_q_mv = $q12v
end
print yfinal_p400_mv e11 q11
print err_mv err_q_mv
.endc
.end
