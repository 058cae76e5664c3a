powerup: kudrel bias and stages 1-2 from VDD = 0, then SPEED moved both ways
* Design review, second round, case 2: a bias that can stay dead, or a replica
* loop that rings after SPEED moves, is invisible to benches that start from an
* operating point. Here nothing starts converged: the transient starts with
* every node at 0 V (uic) and VDD ramps to its corner value in 0.5 us. The bench
* clock (10 MHz, through a kit inverter on an ideal bench supply), IREF and the
* references are present from the start, as on a chip whose receiver is up.
* SPEED is 1 through power-up, 0 from 3 us, 1 again from 6 us.
* Stage 1 (core and comparators) drives stage 2 (core and comparators), the
* real clock generator, bias and ladder around them; the input is held at x = 0.
* The output common mode of stage 1 and stage 2 is written at each P1E falling
* edge (the end of stage 1's sampling phase) and kudrel/powerup.py reads it:
*   cm_up_mv     worst |output CM - 500 mV| of stages 1-2 just before SPEED falls
*   up_us        time from VDD reaching its value to the CM staying within
*                5 mV of its value just before SPEED falls
*   down_us      time from SPEED falling to the CM staying within 5 mV of its
*                value just before SPEED rises again (window 3 us)
*   back_us      likewise after SPEED rises (window 3 us)
*   cm_slow_mv   worst |output CM - 500 mV| at SPEED = 0, just before it rises
.param speed=1
.param per=100n tr=50p
.include design/kudrel_stage1.spice
.include design/kudrel_stage2.spice
.option method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vddb vddb 0 {vdd}
Bspeed speed 0 v = v(vdd) * ((time < 3u) || (time > 6u) ? 1 : 0)
Vrefp vrefp 0 {vcm+vref/2}
Vrefn vrefn 0 {vcm-vref/2}
Vcm vcm 0 {vcm}
Vinp vinp 0 {vcm}
Vinn vinn 0 {vcm}
Iref vddb iref 10u
Vck ckin 0 pulse({vdd} 0 {per/2} {tr} {tr} {per/2-tr} {per})
Xckinv clk ckin vddb 0 sg13g2_inv_2
Xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb kudrel_clkgen
Xbias vdd 0 iref speed vbp vbn vtcm kudrel_bias
Xlad vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder
Xs1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b speed vbp vbn vtcm
+ t045 t055 d1p d1n kudrel_stage1
Xs2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b speed vbp vbn vtcm
+ t045 t055 d2p d2n kudrel_stage2
.control
save o1p o1n o2p o2n p1e vdd
tran 1n 9u uic
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
wrdata powerup.txt cm1 cm2 v(p1e) v(vdd)
.endc
.end
