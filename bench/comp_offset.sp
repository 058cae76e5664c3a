kudrel comp_offset: stage comparator trip point against +Vref/4, one tracking transient
* ---------------------------------------------------------------------------
* comp_offset.sp: comparator offset by a bench tracking loop
* ---------------------------------------------------------------------------
* The comparator, ladder, bias generator, clock generator, loads and sources
* of bench/comp.sp, in the mode that speed says, one seeded sample a run. The
* real clock generator drives the phases: the trip point follows the phase
* edges (at ss_cold, -2.75 mV with the generator against -8.71 mV with kit
* inverters that matched it at tt), so no stand-in serves at every corner.
* reltol is 1e-3 here: the trip points agree with 1e-4 within 0.001 mV
* (tt and ss_cold, 40 MS/s) in 57 % of the run time. At ss_cold, 10 MS/s one
* of eleven samples decided one 0.5 mV search step apart.
* Cycle k: x = VINP - VINN moves at k T + T/4 (mid reset), is tracked from
* about k T + T/2 and decided when P1E falls, about (k + 1) T + 0.3 ns.
* Cycles 0 and 1 are warm-up decisions (+0.3 V, -0.3 V); the search starts at
* x = Vref/4 in cycle 2.
* Search: while the comparator resets after the decision of cycle k >= 2, a
* bench integrator steps x against that decision by 64 mV / 2^(k-2), at least
* 0.5 mV (a binary search over +/-127.5 mV, then a 0.5 mV limit cycle about
* the trip point). x is read at each sampling instant (P1E falling) across the
* 50 ohm sources; over the last nlast (4) decisions the trip point is the midpoint
* of the highest x decided negative and the lowest x decided positive.
*   vos_mv    trip point - Vref/4, input-referred (to 0.25 mV)
* A run whose last decisions all have one sign has not found the trip point
* and prints no vos_mv, so the row counts it as not measured.
.param speed=1
.param T={speed > 0.5 ? 25n : 100n}
.param vth={vref/4}
.param tedge=50p
.param ncyc=14 nlast=4
.param cx=1p
.option method=gear reltol=1e-3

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

* ---------------------------------------------------------------- phases
VDDC   vddc   0 {vdd}
VCK    ckin 0 pulse({vdd} 0 {T/2-tedge/2} {tedge} {tedge} {T/2-tedge} {T})
XCKI   clk ckin vddc 0 sg13g2_inv_2
XCG    vddc 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb kudrel_clkgen
CL1    p1   0 290f
CL1B   p1b  0 260f
CE1    p1e  0 210f
CE1B   p1eb 0 280f
CL2    p2   0 310f
CL2B   p2b  0 230f
CE2    p2e  0 190f
CE2B   p2eb 0 290f

* ---------------------------------------------------------------- search
* warm-up offsets of x from Vref/4
VXW    xw 0 pwl(0 {0.3-vth} {1.25*T} {0.3-vth} {1.25*T+tedge} {-0.3-vth}
+ {2.25*T} {-0.3-vth} {2.25*T+tedge} 0)
* integrator: a window in each reset phase, from 0.1 T to 0.35 T after CLK falls
VWIN   win 0 pulse(0 1 {1.1*T} 1n 1n {0.25*T-1n} {T})
CX     xs 0 {cx}
RX     xs 0 1T
BSTEP  0 xs I = {cx/(0.25*T)} * v(win) * (v(outn) - v(outp)) / {vdd}
+ * (time > {3*T} ? max(0.5m, 64m * pow(0.5, floor(time/{T}) - 3)) : 0)
BINP   inp_s 0 V = {vcm} + ({vth} + v(xw) + v(xs)) / 2
BINN   inn_s 0 V = {vcm} - ({vth} + v(xw) + v(xs)) / 2
RINP   inp_s inp 50
RINN   inn_s inn 50

* ---------------------------------------------------------------- comparator
XC     vdd 0 inp inn t055 t045 p1 p1b p1e p1eb speed vbn outp outn kudrel_comp
COUTP  outp 0 40f
COUTN  outn 0 40f

* ---------------------------------------------------------------- wire loads
* kudrel_adc and kudrel_stage1 lines at this comparator, 0.2 fF/um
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
CWT045 t045  0 180f
CWT055 t055  0 180f
CWVBN  vbn   0 180f
CWSPD  speed 0 180f
CWINP  inp   0 20f
CWINN  inn   0 20f

.save v(outp) v(p1e) v(inp) v(inn)
.csparam tc={T}
.csparam nc={ncyc}
.csparam nl={nlast}
.csparam vt={vth}
.csparam vh={vdd/2}
* the latch is enabled at t = 0 (P1EB high): a latched state for the operating
* point, not the balanced one it regenerates from (ss_cold, 10 MS/s, sample 11
* stopped on 'timestep too small' 2.1 ns in); cycles 0 and 1 overwrite it
.nodeset v(xc.l1)={vdd} v(xc.l2)=0
* maximum step T/100: 0.2 ns at 10 MS/s cost 1.8 times the run time for the same
* trip points within 0.02 mV (24 seeded samples of CI run a6febcd, both modes)
.tran {T/100} {ncyc*T+T/2}

.control
run
let xd = v(inp) - v(inn)
* decision of cycle k at the (k+1)-th fall of P1E; its sign read a quarter period later
let hi = -1
let lo = 1
let npos = 0
let k = nc - nl
while k < nc
  let kf = k + 1
  meas tran ts when v(p1e)=$&vh fall=$&kf
  let tr = ts + tc/4
  meas tran xk find xd at=$&ts
  meas tran ok find v(outp) at=$&tr
  let xmv = (xk - vt)*1e3
  echo "cycle $&k: x - Vref/4 = $&xmv mV, OUTP $&ok V"
  if ok > vh
    let npos = npos + 1
    if xk < lo
      let lo = xk
    end
  else
    if xk > hi
      let hi = xk
    end
  end
  let k = k + 1
end
echo "positive decisions in the last $&nl: $&npos"
if npos > 0.5
  if npos < nl - 0.5
    let vos_mv = ((hi + lo)/2 - vt)*1e3
    print vos_mv
  else
    echo "no trip point found: every last decision positive"
  end
else
  echo "no trip point found: every last decision negative"
end
.endc
.end
