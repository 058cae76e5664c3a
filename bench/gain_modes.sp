gain_modes: kudrel stage-1 gain in both modes from one deck, decision forced to 0
* ---------------------------------------------------------------------------
* gain_modes.sp: stage-1 gain at 40 MS/s and at 10 MS/s
* ---------------------------------------------------------------------------
* Second review of the plan, case 1: scaling the load and degeneration
* resistors by exactly 4 at quarter bias raises the degeneration loop gain and
* moves G by about 7.7 % between modes; the plan allows 1 %. This deck runs the
* stage-1 core (decision forced to 0 by bench sources) on its real stage-2
* load (kudrel_stage2), with the real clock generator, bias and ladder, once at
* SPEED = 1 with a 40 MHz clock and once at SPEED = 0 with a 10 MHz clock. The
* bench clock is an ideal 50 % pulse through a kit sg13g2_inv_2; VINP and VINN
* come from ideal sources through 50 ohm, VREFP, VREFN and VCM through 10 ohm,
* IREF from an ideal source, and the lines between the blocks carry
* kudrel_adc's wire loads. Figures:
*   g40, g10     least-squares slope of the residue over x = -0.1 .. +0.1 V
*                (five conversions after the warm-up from power-up), read at
*                the end of the amplify phase
*   g_min, g_max the lower and the higher of the two
*   gmode_pct    100 (g10 / g40 - 1)
.param speed=1
.param per={25n + (1-speed)*75n}
* warm-up conversions after power-up: 1 us, while the common-mode loops settle;
* 42 at 40 MS/s, 12 at 10 MS/s (set again with speed in the control section)
.param nw=42
.param tr=50p
.include design/kudrel_stage2.spice
.option method=gear reltol=1e-4
* no operating point is solved (floating top plates, bistable latches: at
* ss_cold it fails): every node starts at 0 V and VDD rises in 20 ns
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddb vddb 0 {vdd}
Vspeed spd 0 {speed*vdd}
Vrefps vrefp_s 0 {vcm+vref/2}
Vrefns vrefn_s 0 {vcm-vref/2}
Vcms vcm_s 0 {vcm}
Rrefp vrefp_s vrefp 10
Rrefn vrefn_s vrefn 10
Rcm vcm_s vcm 10
Iref vddb iref 10u
* bench clock: CLK rises at per/2 + n per (through the kit inverter)
Vck ckin 0 pulse({vdd} 0 {per/2-tr/2} {tr} {tr} {per/2-tr} {per})
Xckinv clk ckin vddb 0 sg13g2_inv_2
* x for conversion n: 0 for n < nw (warm-up after power-up), then -0.1, -0.05,
* 0, +0.05, +0.1 V for n = nw .. nw+4; each moves a quarter period into the
* sampling phase (CLK high from per/2 + n per)
Vx x 0 pwl(0 0 {(nw+0.75)*per} 0 {(nw+0.75)*per+tr} -0.1
+ {(nw+1.75)*per} -0.1 {(nw+1.75)*per+tr} -0.05 {(nw+2.75)*per} -0.05 {(nw+2.75)*per+tr} 0
+ {(nw+3.75)*per} 0 {(nw+3.75)*per+tr} 0.05 {(nw+4.75)*per} 0.05 {(nw+4.75)*per+tr} 0.1)
Binp vinp_s 0 v = {vcm} + v(x)/2
Binn vinn_s 0 v = {vcm} - v(x)/2
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50
Vd0 d0 0 0
Xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb kudrel_clkgen
Xbias vdd 0 iref spd vcm vbp vbn vtcm kudrel_bias
Xlad vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder
Xc1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b d0 d0 spd vbp vbn vtcm kudrel_core1
Xl2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b spd vbp vbn vtcm t045 t055 d2p d2n kudrel_stage2
* kudrel_adc's wire loads between the blocks that this deck joins, 0.2 fF/um
Cwp1 p1 0 180f
Cwp1b p1b 0 180f
Cwp1e p1e 0 180f
Cwp1eb p1eb 0 180f
Cwp2 p2 0 180f
Cwp2b p2b 0 180f
Cwp2e p2e 0 180f
Cwp2eb p2eb 0 180f
Cwvrefp vrefp 0 180f
Cwvrefn vrefn 0 180f
Cwvcm vcm 0 180f
Cwt045 t045 0 180f
Cwt055 t055 0 180f
Cwvbp vbp 0 180f
Cwvbn vbn 0 180f
Cwvtcm vtcm 0 180f
Cwspd spd 0 180f
Cwvinp vinp 0 10f
Cwvinn vinn 0 10f
Cwo1p o1p 0 30f
Cwo1n o1n 0 30f
.control
save o1p o1n
let g = vector(2)
let sp = 1
while sp >= 0
  let nw = 12 + 30 * sp
  alterparam speed = $&sp
  alterparam nw = $&nw
  reset
  let per = 25e-9 + (1 - sp) * 75e-9
  let tstop = (nw + 6) * per
  tran 0.2n $&tstop 0 0.2n uic
  let vd = v(o1p) - v(o1n)
  * residue of conversion n, read just before the next CLK rising edge
  let sxy = 0
  let sxx = 0
  let n = nw
  while n <= nw + 4
    let tt = (n + 1.5) * per - 0.2e-9
    meas tran yy find vd at=$&tt
    let xx = -0.1 + 0.05 * (n - nw)
    let sxy = sxy + xx * yy
    let sxx = sxx + xx * xx
    let n = n + 1
  end
  let g[sp] = sxy / sxx
  let sp = sp - 1
end
let g40 = g[1]
let g10 = g[0]
let gmode_pct = 100 * (g10 / g40 - 1)
let g_min = g40
let g_max = g10
if g10 < g40
  let g_min = g10
  let g_max = g40
end
print g40 g10 g_min g_max gmode_pct
.endc
.end
