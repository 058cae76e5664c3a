kudrel clkgen bench: gaps, early lead, edges, skew and current on the converter's phase loads
* ---------------------------------------------------------------------------
* clkgen.sp: non-overlapping clock generator on stand-in loads
* ---------------------------------------------------------------------------
* The bench clock is an ideal 50 % pulse (40 MHz at speed = 1, 10 MHz at
* speed = 0, 50 ps edges) through a kit sg13g2_inv_2, as in the converter.
* Stand-in loads: each phase's load in the converter plus the 900 um phase
* line of kudrel_adc (180 fF). The block loads are the charge per rising edge
* over the supply (tt, 40 MS/s, stages 1 to 5 and the flash driven by ideal
* phases in a transient that is not a committed bench): P1 112, P1B 76, P1E 28,
* P1EB 100, P2 126, P2B 52, P2E 14, P2EB 106 fF.
* Figures (all at 50 % of vdd unless named otherwise):
*   gap12_ns  P1 falling to P2 rising;  gap21_ns  P2 falling to P1 rising
*   gap12_tg_ns, gap21_tg_ns  the same gaps taken from the later of P/PB
*             turning off to the earlier of P/PB turning on (transmission gates)
*   egap12_ns P1 falling to P2E rising; egap21_ns P2 falling to P1E rising
*   lead1_ns, lead2_ns  P1E falling to P1 falling, P2E falling to P2 falling
*   tr_ps, tf_ps  worst 10-90 % rise and fall over the eight loaded outputs
*   skew_ps   worst |crossing of a phase - crossing of its complement|
*   idd_ua    generator supply current averaged over one period, with loads
.param speed=1
.param per={25n + 75n*(1-speed)}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDDA vdda 0 {vdd}
VDDG vddg 0 {vdd}
VSPD spd 0 {speed}
* ideal pulse, low from 1 ns for half a period: CLK (inverted) high first
VIN ck0 0 pulse({vdd} 0 1n 50p 50p {per/2-50p} {per})
XINV clk ck0 vdda 0 sg13g2_inv_2

XDUT vddg 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb kudrel_clkgen

CL1  p1   0 290f
CL1B p1b  0 260f
CE1  p1e  0 210f
CE1B p1eb 0 280f
CL2  p2   0 310f
CL2B p2b  0 230f
CE2  p2e  0 190f
CE2B p2eb 0 290f

.option method=gear reltol=1e-4
.control
save v(vdda) v(spd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(VDDG)
* three periods at 40 MHz, two at 10 MHz; the last full period is measured
op
let ncyc = 3 - (1-v(spd))
let per = 25e-9 + 75e-9*(1-v(spd))
let tstop = 1e-9 + (ncyc+0.1)*per
set tstop = $&tstop
tran 2p $tstop
let vh = 0.5*v(vdda)[0]
let v1 = 0.1*v(vdda)[0]
let v9 = 0.9*v(vdda)[0]
let ncyc = 3 - (1-v(spd)[0])
let per = 25e-9 + 75e-9*(1-v(spd)[0])
let t0 = 1e-9 + (ncyc-1)*per
let th = t0 + per/2
let t1 = t0 + per
* --- CLK rises at t0: P2, P2B, P2E, P2EB switch off, then P1 ... on
meas tran a_p2f  when v(p2)=$&vh   fall=1 td=$&t0
meas tran a_p2bf when v(p2b)=$&vh  rise=1 td=$&t0
meas tran a_p2ef when v(p2e)=$&vh  fall=1 td=$&t0
meas tran a_p2ebf when v(p2eb)=$&vh rise=1 td=$&t0
meas tran a_p1r  when v(p1)=$&vh   rise=1 td=$&t0
meas tran a_p1br when v(p1b)=$&vh  fall=1 td=$&t0
meas tran a_p1er when v(p1e)=$&vh  rise=1 td=$&t0
meas tran a_p1ebr when v(p1eb)=$&vh fall=1 td=$&t0
* --- CLK falls at th: P1 ... off, then P2 ... on
meas tran b_p1f  when v(p1)=$&vh   fall=1 td=$&th
meas tran b_p1bf when v(p1b)=$&vh  rise=1 td=$&th
meas tran b_p1ef when v(p1e)=$&vh  fall=1 td=$&th
meas tran b_p1ebf when v(p1eb)=$&vh rise=1 td=$&th
meas tran b_p2r  when v(p2)=$&vh   rise=1 td=$&th
meas tran b_p2br when v(p2b)=$&vh  fall=1 td=$&th
meas tran b_p2er when v(p2e)=$&vh  rise=1 td=$&th
meas tran b_p2ebr when v(p2eb)=$&vh fall=1 td=$&th
* --- 10-90 % edges, each output's rise and fall within the measured period
meas tran r1   trig v(p1)   val=$&v1 rise=1 td=$&t0 targ v(p1)   val=$&v9 rise=1 td=$&t0
meas tran f1   trig v(p1)   val=$&v9 fall=1 td=$&t0 targ v(p1)   val=$&v1 fall=1 td=$&t0
meas tran r1b  trig v(p1b)  val=$&v1 rise=1 td=$&t0 targ v(p1b)  val=$&v9 rise=1 td=$&t0
meas tran f1b  trig v(p1b)  val=$&v9 fall=1 td=$&t0 targ v(p1b)  val=$&v1 fall=1 td=$&t0
meas tran r2   trig v(p2)   val=$&v1 rise=1 td=$&t0 targ v(p2)   val=$&v9 rise=1 td=$&t0
meas tran f2   trig v(p2)   val=$&v9 fall=1 td=$&t0 targ v(p2)   val=$&v1 fall=1 td=$&t0
meas tran r2b  trig v(p2b)  val=$&v1 rise=1 td=$&t0 targ v(p2b)  val=$&v9 rise=1 td=$&t0
meas tran f2b  trig v(p2b)  val=$&v9 fall=1 td=$&t0 targ v(p2b)  val=$&v1 fall=1 td=$&t0
meas tran r1e  trig v(p1e)  val=$&v1 rise=1 td=$&t0 targ v(p1e)  val=$&v9 rise=1 td=$&t0
meas tran f1e  trig v(p1e)  val=$&v9 fall=1 td=$&t0 targ v(p1e)  val=$&v1 fall=1 td=$&t0
meas tran r1eb trig v(p1eb) val=$&v1 rise=1 td=$&t0 targ v(p1eb) val=$&v9 rise=1 td=$&t0
meas tran f1eb trig v(p1eb) val=$&v9 fall=1 td=$&t0 targ v(p1eb) val=$&v1 fall=1 td=$&t0
meas tran r2e  trig v(p2e)  val=$&v1 rise=1 td=$&t0 targ v(p2e)  val=$&v9 rise=1 td=$&t0
meas tran f2e  trig v(p2e)  val=$&v9 fall=1 td=$&t0 targ v(p2e)  val=$&v1 fall=1 td=$&t0
meas tran r2eb trig v(p2eb) val=$&v1 rise=1 td=$&t0 targ v(p2eb) val=$&v9 rise=1 td=$&t0
meas tran f2eb trig v(p2eb) val=$&v9 fall=1 td=$&t0 targ v(p2eb) val=$&v1 fall=1 td=$&t0
meas tran iavg avg i(VDDG) from=$&t0 to=$&t1

let gap12_ns = (b_p2r - b_p1f)*1e9
let gap21_ns = (a_p1r - a_p2f)*1e9
compose on12 values $&b_p2r $&b_p2br
compose off12 values $&b_p1f $&b_p1bf
compose on21 values $&a_p1r $&a_p1br
compose off21 values $&a_p2f $&a_p2bf
let gap12_tg_ns = (vecmin(on12) - vecmax(off12))*1e9
let gap21_tg_ns = (vecmin(on21) - vecmax(off21))*1e9
let egap12_ns = (b_p2er - b_p1f)*1e9
let egap21_ns = (a_p1er - a_p2f)*1e9
let lead1_ns = (b_p1f - b_p1ef)*1e9
let lead2_ns = (a_p2f - a_p2ef)*1e9
compose tr values $&r1 $&r1b $&r2 $&r2b $&r1e $&r1eb $&r2e $&r2eb
compose tf values $&f1 $&f1b $&f2 $&f2b $&f1e $&f1eb $&f2e $&f2eb
let tr_ps = vecmax(tr)*1e12
let tf_ps = vecmax(tf)*1e12
let s1 = a_p1r-a_p1br
let s2 = b_p1f-b_p1bf
let s3 = a_p2f-a_p2bf
let s4 = b_p2r-b_p2br
let s5 = a_p1er-a_p1ebr
let s6 = b_p1ef-b_p1ebf
let s7 = a_p2ef-a_p2ebf
let s8 = b_p2er-b_p2ebr
compose sk values $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8
let skew_ps = vecmax(abs(sk))*1e12
let idd_ua = -iavg*1e6
print gap12_ns gap21_ns gap12_tg_ns gap21_tg_ns egap12_ns egap21_ns
print lead1_ns lead2_ns tr_ps tf_ps skew_ps idd_ua
.endc
.end
