kudrel_comp bench: one comparator at +Vref/4 (TP/TN = T055/T045) with the ladder
* Phases from ideal pulses (100 ps edges): S = P1 (high while CLK high, after a
* 0.5 ns gap), SE falls 0.25 ns before S (the sampling instant and strobe).
* Bias stand-in: ideal 10 uA [2.5 uA] into a diode-connected 2u/1u NMOS = VBN.
* Cycle plan (x = VINP - VINN, decision at the end of cycle k's S phase):
*   0,1 warm-up +/-0.3 V; 2 INP ramp for cin; 3..6 threshold +/-5 mV (delay on 5, 6);
*   7,8 full scale +/-0.4 V; 9..49 staircase 90..110 mV in 0.5 mV steps (threshold).
.param speed=1
.param T={speed > 0.5 ? 25n : 100n}
.param ib={speed > 0.5 ? 10u : 2.5u}
.param vth0=0.1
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

* input: x(k) changes at k*T - T/4 (mid reset), through 200 ohm / 1 pF (tau 0.2 ns)
BX XS 0 V = (floor((time+{T/4})/{T}) < 0.5 ? 0.3 :
+  floor((time+{T/4})/{T}) < 1.5 ? -0.3 :
+  floor((time+{T/4})/{T}) < 2.5 ? 0 :
+  floor((time+{T/4})/{T}) < 3.5 ? {vth0+5m} :
+  floor((time+{T/4})/{T}) < 4.5 ? {vth0-5m} :
+  floor((time+{T/4})/{T}) < 5.5 ? {vth0+5m} :
+  floor((time+{T/4})/{T}) < 6.5 ? {vth0-5m} :
+  floor((time+{T/4})/{T}) < 7.5 ? 0.4 :
+  floor((time+{T/4})/{T}) < 8.5 ? -0.4 :
+  {vth0-10m} + 0.5m*(floor((time+{T/4})/{T}) - 9))
* cycle 2: INP alone ramps 2 mV/ns x (25 ns / T) through the track phase
BR RP 0 V = (time > {2*T+0.1*T} && time < {2*T+0.45*T}) ? (time - {2*T+0.1*T})*{0.05/T} : (time >= {2*T+0.45*T} && time < {2*T+0.75*T}) ? {0.35*0.05} : 0
BP IPS 0 V = {vcm} + v(XS)/2 + v(RP)
BN INS 0 V = {vcm} - v(XS)/2
RP1 IPS IPF 200
CP1 IPF 0 1p
RN1 INS INF 200
CN1 INF 0 1p
VMP IPF INP 0
VMN INF INN 0

XL VREFP VREFN T040 T045 T050 T055 T060 0 kudrel_ladder
XC VDD 0 INP INN T055 T045 S SB SE SEB SPEED VBN OUTP OUTN kudrel_comp
CLP OUTP 0 5f
CLN OUTN 0 5f

.save v(outp) v(outn) i(vdd) i(vmp) v(xc.da) v(xc.db) v(xc.gp) v(xc.gn) v(xc.l1) v(xc.l2) v(inp) v(bp)
.tran 20p {50*T+T/2}

.param t5={5*T+T/2-0.2n}
.param t6={6*T+T/2-0.2n}
.meas tran tp5 WHEN v(outp)={vdd/2} RISE=1 FROM={5*T+T/2-0.3n} TO={5*T+T/2+10n}
.meas tran tn6 WHEN v(outn)={vdd/2} RISE=1 FROM={6*T+T/2-0.3n} TO={6*T+T/2+10n}
.meas tran tdec_pos_ns param='(tp5-t5)*1e9'
.meas tran tdec_neg_ns param='(tn6-t6)*1e9'
.meas tran tdec_ns param='max(tdec_pos_ns, tdec_neg_ns)'
* both signs: full scale cycles 7 (+0.4 V) and 8 (-0.4 V)
.meas tran outp_fs_pos find v(outp) at={8*T}
.meas tran outp_fs_neg find v(outp) at={9*T}
.meas tran outp_pos find v(outp) at={6*T}
.meas tran outp_neg find v(outp) at={7*T}
* threshold: count of positive decisions in the staircase 9..49
.meas tran ones_t INTEG v(outp) FROM={9*T+T/2+2n} TO={50*T+T/2+2n}
.meas tran n_pos param='floor(ones_t/vdd/T + 0.5)'
.meas tran thr_mv param='((vth0-10m) + 0.5m*(41 - n_pos) - 0.25m - vth0)*1e3'
* input capacitance seen by INP while tracking (cycle 2, INP ramp alone)
.meas tran iinp AVG i(vmp) FROM={2*T+0.25*T} TO={2*T+0.45*T}
.meas tran cin_ff param='iinp/(0.05/T)*1e15'
* average current of the comparator (VDD only; bias stand-in not included)
.meas tran iavg AVG i(vdd) FROM={9*T} TO={49*T}
.meas tran idd_ua param='-iavg*1e6'
.end
