kudrel_comp_offset: stage comparator trip point minus its +Vref/4 threshold, input-referred
* One comparator at +Vref/4 (TP/TN = T055/T045 of the ladder), phases and bias as
* in bench/comp.sp, in the mode that speed says. The trip point is found in a
* bounded number of comparator cycles, two runs of one sample's mismatch:
*   coarse: 21 cycles, x = Vref/4 - 80 mV .. + 80 mV in 8 mV steps;
*   fine:   21 cycles, 0.5 mV steps over +/-5 mV about the coarse trip.
* Each run starts with two warm-up decisions (+0.3 V, -0.3 V). The staircase
* rises, so the number of positive decisions n_pos gives the trip point:
* trip = x0 + dx (N - n_pos) - dx/2, to dx/2. vos_mv = trip - Vref/4 (0.1 V).
* A trip beyond +/-80 mV reads as +/-80 mV (it then fails the row, as it should).
.param speed=1
.param T={speed > 0.5 ? 25n : 100n}
.param ib={speed > 0.5 ? 10u : 2.5u}
.param vth0=0.1
.param x0=-80m dx=8m nst=21
.option method=gear reltol=1e-4

VDD VDD 0 {vdd}
VSPD SPEED 0 {speed > 0.5 ? vdd : 0}
VRP VREFP 0 {vcm + vref/2}
VRN VREFN 0 {vcm - vref/2}
IB 0 VBN {ib}
XMB VBN VBN 0 0 sg13_lv_nmos w=2u l=1u

VS S 0 PULSE(0 {vdd} 0.5n 0.1n 0.1n {T/2-0.6n} {T})
VSB SB 0 PULSE({vdd} 0 0.5n 0.1n 0.1n {T/2-0.6n} {T})
VSE SE 0 PULSE(0 {vdd} 0.5n 0.1n 0.1n {T/2-0.85n} {T})
VSEB SEB 0 PULSE({vdd} 0 0.5n 0.1n 0.1n {T/2-0.85n} {T})

* x(k) changes at k*T - T/4 (mid reset), through 200 ohm / 1 pF (tau 0.2 ns)
BX XS 0 V = (floor((time+{T/4})/{T}) < 0.5 ? 0.3 :
+  floor((time+{T/4})/{T}) < 1.5 ? -0.3 :
+  {vth0+x0} + {dx}*(floor((time+{T/4})/{T}) - 2))
BP IPS 0 V = {vcm} + v(XS)/2
BN INS 0 V = {vcm} - v(XS)/2
RP1 IPS INP 200
CP1 INP 0 1p
RN1 INS INN 200
CN1 INN 0 1p

XL VREFP VREFN T040 T045 T050 T055 T060 0 kudrel_ladder
XC VDD 0 INP INN T055 T045 S SB SE SEB SPEED VBN OUTP OUTN kudrel_comp
CLP OUTP 0 5f
CLN OUTN 0 5f

.save v(outp) v(tt) v(vdd)
* T and the step count as node voltages, for the control script's windows
VTT TT 0 {T}
VNS NS 0 {nst}
* tstep 0.2 ns: the steps follow the edges (breakpoints and truncation error)
.tran 0.2n {(nst+2)*T+T/2+3n}

.control
* coarse run; shell variables (set) carry values across the reset
run
let tc = v(tt)[0]
let vd = v(vdd)[0]
let ta = 2.5*tc + 2n
let tb = 23.5*tc + 2n
set ta = "$&ta"
set tb = "$&tb"
set tc = "$&tc"
set vd = "$&vd"
meas tran ones_c integ v(outp) from=$ta to=$tb
let npc = floor(ones_c/vd/tc + 0.5)
let c_mv = -80 + 8*(21 - npc) - 4
if npc > 20.5
  let c_mv = -80
end
if npc < 0.5
  let c_mv = 80
end
echo "coarse_n_pos = $&npc"
set c_mv = "$&c_mv"
* fine run: 0.5 mV steps from the coarse trip - 5.25 mV
let f0 = c_mv*1e-3 - 5.25e-3
set f0 = "$&f0"
alterparam x0 = $&f0
alterparam dx = 0.5m
reset
run
meas tran ones_f integ v(outp) from=$ta to=$tb
let npf = floor(ones_f/$vd/$tc + 0.5)
let vos = ($f0 + 0.5e-3*(21 - npf) - 0.25e-3)*1e3
if $c_mv < -79.9
  let vos = -80
end
if $c_mv > 79.9
  let vos = 80
end
echo "fine_n_pos = $&npf"
echo "vos_mv = $&vos"
.endc
.end
