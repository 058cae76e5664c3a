powerup: kudrel converter from VDD = 0 V in the row's mode, then SPEED moved to the other mode
* ---------------------------------------------------------------------------
* powerup.sp: start-up from 0 V and one mode change
* ---------------------------------------------------------------------------
* The whole converter (kudrel_adc, its wire loads included) starts with every
* node at 0 V (uic) and VDD rising to its corner value in 20 ns. IREF, the
* references (through 10 ohm) and the bench clock (an ideal 50 % pulse
* through a kit sg13g2_inv_2 on a bench supply) are present from the start, as
* on a chip whose receiver is up; VINP = VINN = vcm through 50 ohm.
* SPEED is held in the row's mode (speed) with the clock at that mode's rate
* (40 MHz at speed=1, 10 MHz at speed=0) until tmove = 1.2 us. Then SPEED moves
* to the other mode and the run goes on for 4 us with a 10 MHz clock, which
* both modes convert at: a 40 MHz clock after SPEED rises would cost four
* times the run time of that window for a figure that the bias and the
* replica loops set. The maximum time step stays at 1 ns: at 5 ns the run
* at ff_hot, 40 MS/s stopped on a time step too small at IREF after 387 ns.
* At every end of an amplify phase (P2E falling for stages 1, 3, 5, P1E falling
* for stages 2, 4) the deck writes each core's output common mode
* (powerup.txt), and kudrel.powerup prints:
*   cm_up_mv     the largest |output common mode - vcm| over the five cores,
*                at the first end of an amplify phase 1 us after VDD is up
*   move_us      time from tmove until every core's common mode stays within
*                5 mV of its final value, the mean of the run's last 1 us
*   drift_mv     the largest spread of a core's reads in that last 1 us; the
*                bench fails above 1 mV, where the final value has not settled
*   cm_end_mv    the largest |final value - vcm|
.param speed=1
.param tmove=1.2u tend=5.2u tedge=50p
.param per0={speed > 0.5 ? 25n : 100n}
.param per1=100n
.csparam tendc={tend}
.option method=gear reltol=1e-3

* ---------------------------------------------------------------- supplies
VDD    vdd   0 pwl(0 0 20n {vdd})
VDDB   vddb  0 {vdd}
VSL    sl    0 pwl(0 {speed} {tmove} {speed} {tmove+tedge} {1-speed})
BSPD   speed 0 V = v(vdd) * v(sl)
IREF   vddb iref 10u
VRPS   vrefp_s 0 {vcm+vref/2}
VRNS   vrefn_s 0 {vcm-vref/2}
VCMS   vcm_s   0 {vcm}
RRP    vrefp_s vrefp 10
RRN    vrefn_s vrefn 10
RCM    vcm_s   vcm   10
VINPS  vinp_s  0 {vcm}
VINNS  vinn_s  0 {vcm}
RINP   vinp_s  vinp 50
RINN   vinn_s  vinn 50

* ---------------------------------------------------------------- bench clock
* Both trains start a period at tmove (a multiple of 100 ns), so the switch
* between them makes no extra edge.
VCK0   ck0  0 pulse({vdd} 0 {per0/2-tedge/2} {tedge} {tedge} {per0/2-tedge} {per0})
VCK1   ck1  0 pulse({vdd} 0 {per1/2-tedge/2} {tedge} {tedge} {per1/2-tedge} {per1})
BCK    ckin 0 V = time < {tmove} ? v(ck0) : v(ck1)
XCKI   clk ckin vddb 0 sg13g2_inv_2

* ---------------------------------------------------------------- converter
XADC   vdd 0 clk speed vinp vinn vrefp vrefn vcm iref
+      d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n f1 f2 f3 kudrel_adc
.include design/kudrel_stage1.spice
.include design/kudrel_stage2.spice
.include design/kudrel_stage3.spice
.include design/kudrel_flash.spice
.include design/kudrel_adc.spice

.control
save xadc.o1p xadc.o1n xadc.o2p xadc.o2n xadc.o3p xadc.o3n xadc.o4p xadc.o4n
+ xadc.o5p xadc.o5n xadc.p1e xadc.p2e vdd
tran 1n $&tendc uic
let cm1 = (v(xadc.o1p) + v(xadc.o1n)) / 2
let cm2 = (v(xadc.o2p) + v(xadc.o2n)) / 2
let cm3 = (v(xadc.o3p) + v(xadc.o3n)) / 2
let cm4 = (v(xadc.o4p) + v(xadc.o4n)) / 2
let cm5 = (v(xadc.o5p) + v(xadc.o5n)) / 2
wrdata powerup.txt cm1 cm2 cm3 cm4 cm5 v(xadc.p1e) v(xadc.p2e) v(vdd)
.endc
.end
