kudrel_flash bench: the flash with the ladder on a slow ramp
* x = VINP - VINN rises from -397.5 mV to +397.5 mV in 160 steps of 5 mV (thresholds fall between steps), one
* step per conversion, changing mid-reset. Phases and bias as in bench/comp.sp
* (ideal pulses, 100 ps edges; 10 uA [2.5 uA] into a 2u/1u diode = VBN).
* Each comparator's SR latch holds its bit for one period, so integrating an
* indicator over the ramp counts conversions: n_codeJ = conversions with f = J,
* nF_i = conversions with F_i = 1 (the trip point follows for a monotonic ramp).
.include design/kudrel_flash.spice
.param speed=1
.param T={speed > 0.5 ? 25n : 100n}
.param ib={speed > 0.5 ? 10u : 2.5u}
.param x0=-0.3975 dx=5m nst=160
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

* two warm-up conversions (+0.3 V, -0.3 V), then the ramp; 200 ohm / 1 pF source
BX XS 0 V = (floor((time+{T/4})/{T}) < 0.5 ? 0.3 :
+  floor((time+{T/4})/{T}) < 1.5 ? -0.3 :
+  {x0} + {dx}*(floor((time+{T/4})/{T}) - 2))
BP IPS 0 V = {vcm} + v(XS)/2
BN INS 0 V = {vcm} - v(XS)/2
RP1 IPS INP 200
CP1 INP 0 1p
RN1 INS INN 200
CN1 INN 0 1p

XL VREFP VREFN T040 T045 T050 T055 T060 0 kudrel_ladder
XF VDD 0 INP INN S SB SE SEB SPEED VBN T040 T050 T060 F1 F2 F3 kudrel_flash
CL1 F1 0 5f
CL2 F2 0 5f
CL3 F3 0 5f

* code indicators: f = (F1 + F2 + F3)/vdd rounded
BC0 C0 0 V = abs((v(F1)+v(F2)+v(F3))/{vdd} - 0) < 0.5 ? 1 : 0
BC1 C1 0 V = abs((v(F1)+v(F2)+v(F3))/{vdd} - 1) < 0.5 ? 1 : 0
BC2 C2 0 V = abs((v(F1)+v(F2)+v(F3))/{vdd} - 2) < 0.5 ? 1 : 0
BC3 C3 0 V = abs((v(F1)+v(F2)+v(F3))/{vdd} - 3) < 0.5 ? 1 : 0

.save v(f1) v(f2) v(f3) v(c0) v(c1) v(c2) v(c3)
.tran 0.2n {(nst+2)*T+T/2+3n}
.param ta={2*T+T/2+2n}
.param tb={(nst+2)*T+T/2+2n}
.meas tran i0 INTEG v(c0) FROM={ta} TO={tb}
.meas tran i1 INTEG v(c1) FROM={ta} TO={tb}
.meas tran i2 INTEG v(c2) FROM={ta} TO={tb}
.meas tran i3 INTEG v(c3) FROM={ta} TO={tb}
.meas tran n_code0 param='floor(i0/T + 0.5)'
.meas tran n_code1 param='floor(i1/T + 0.5)'
.meas tran n_code2 param='floor(i2/T + 0.5)'
.meas tran n_code3 param='floor(i3/T + 0.5)'
.meas tran codes_seen param='(n_code0 > 0.5 ? 1 : 0) + (n_code1 > 0.5 ? 1 : 0) + (n_code2 > 0.5 ? 1 : 0) + (n_code3 > 0.5 ? 1 : 0)'
* conversions with a code other than 0..3 (should be none)
.meas tran n_other param='nst - n_code0 - n_code1 - n_code2 - n_code3'
.meas tran j1 INTEG v(f1) FROM={ta} TO={tb}
.meas tran j2 INTEG v(f2) FROM={ta} TO={tb}
.meas tran j3 INTEG v(f3) FROM={ta} TO={tb}
* thresholds (trip points in x) and their errors from -Vref/2, 0, +Vref/2
.meas tran thr1_mv param='(x0 + dx*(nst - floor(j1/vdd/T + 0.5)) - dx/2)*1e3'
.meas tran thr2_mv param='(x0 + dx*(nst - floor(j2/vdd/T + 0.5)) - dx/2)*1e3'
.meas tran thr3_mv param='(x0 + dx*(nst - floor(j3/vdd/T + 0.5)) - dx/2)*1e3'
.meas tran err1_mv param='thr1_mv + vref/2*1e3'
.meas tran err2_mv param='thr2_mv'
.meas tran err3_mv param='thr3_mv - vref/2*1e3'
.end
