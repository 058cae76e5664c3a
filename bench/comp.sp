kudrel comp bench: decision delay, input capacitance and current of a stage comparator
* ---------------------------------------------------------------------------
* comp.sp: one stage comparator at +Vref/4 on its real phases
* ---------------------------------------------------------------------------
* The comparator of stage 1 that trips at +Vref/4 (TP/TN = T055/T045), on the
* ladder, the bias generator (IREF from an ideal source) and the clock
* generator, whose bench clock is an ideal 50 % pulse through a kit
* sg13g2_inv_2. S = P1 and SE = P1E: it tracks while CLK is high and decides
* when P1E falls. VINP and VINN come from ideal sources through 50 ohm,
* VREFP and VREFN through 10 ohm. The phase, reference and tap lines carry
* kudrel_adc's wire loads, and each phase the rest of the converter's load as
* in bench/clkgen.sp.
* Cycle k: x = VINP - VINN moves at k T + T/4 (mid reset), is tracked from
* k T + T/2 and decided at (k + 1) T:
*   0, 1  warm-up, +0.3 V and -0.3 V
*   2     x = 0, INP alone ramps 0.05 V/T through the track phase (cin)
*   3..6  Vref/4 + 5 mV, - 5 mV, + 5 mV, - 5 mV (delays on 5 and 6)
*   7, 8  full scale, +0.4 V and -0.4 V
* Figures:
*   tdec_ns         decision delay after P1E falls (50 %), 5 mV overdrive, worse sign
*   outp_*          OUTP after a decision (pos, neg: 5 mV; fs_pos, fs_neg: full scale)
*   cin_ff          capacitance into INP while tracking
*   idd_ua          comparator supply current over cycles 3 to 8
*   casc_margin_mv  vds - vdss of cascodes XM3, XM4 late in the track of cycle 5, smaller
* The threshold error is comp_offset's figure.
.param speed=1
.param T={speed > 0.5 ? 25n : 100n}
.param vth={vref/4}
.param tedge=50p
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies, bias
VDD    vdd    0 {vdd}
VDDC   vddc   0 {vdd}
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

* ---------------------------------------------------------------- input
VINPS  inp_s 0 pwl(0 {vcm+0.15}
+ {1.25*T} {vcm+0.15} {1.25*T+tedge} {vcm-0.15}
+ {2.25*T} {vcm-0.15} {2.25*T+tedge} {vcm}
+ {2.55*T} {vcm} {2.9*T} {vcm+0.0175}
+ {3.25*T} {vcm+0.0175} {3.25*T+tedge} {vcm+vth/2+2.5m}
+ {4.25*T} {vcm+vth/2+2.5m} {4.25*T+tedge} {vcm+vth/2-2.5m}
+ {5.25*T} {vcm+vth/2-2.5m} {5.25*T+tedge} {vcm+vth/2+2.5m}
+ {6.25*T} {vcm+vth/2+2.5m} {6.25*T+tedge} {vcm+vth/2-2.5m}
+ {7.25*T} {vcm+vth/2-2.5m} {7.25*T+tedge} {vcm+0.2}
+ {8.25*T} {vcm+0.2} {8.25*T+tedge} {vcm-0.2})
VINNS  inn_s 0 pwl(0 {vcm-0.15}
+ {1.25*T} {vcm-0.15} {1.25*T+tedge} {vcm+0.15}
+ {2.25*T} {vcm+0.15} {2.25*T+tedge} {vcm}
+ {3.25*T} {vcm} {3.25*T+tedge} {vcm-vth/2-2.5m}
+ {4.25*T} {vcm-vth/2-2.5m} {4.25*T+tedge} {vcm-vth/2+2.5m}
+ {5.25*T} {vcm-vth/2+2.5m} {5.25*T+tedge} {vcm-vth/2-2.5m}
+ {6.25*T} {vcm-vth/2-2.5m} {6.25*T+tedge} {vcm-vth/2+2.5m}
+ {7.25*T} {vcm-vth/2+2.5m} {7.25*T+tedge} {vcm-0.2}
+ {8.25*T} {vcm-0.2} {8.25*T+tedge} {vcm+0.2})
RINP   inp_s inp_w 50
RINN   inn_s inn 50
VMP    inp_w inp 0

* ---------------------------------------------------------------- comparator
XC     vdd 0 inp inn t055 t045 p1 p1b p1e p1eb speed vbn outp outn kudrel_comp
* output: the core's DAC drivers, 50 um in the stage, 100 um to the logic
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
CWINP  inp_w 0 20f
CWINN  inn   0 20f

.save v(outp) v(outn) v(p1e) i(vmp) i(vdd)
.save @n.xc.xm3.nsg13_lv_nmos[vsat] @n.xc.xm4.nsg13_lv_nmos[vsat]
.tran 20p {9.5*T}

* ---------------------------------------------------------------- figures
.meas tran ts5 WHEN v(p1e)={vdd/2} FALL=6
.meas tran ts6 WHEN v(p1e)={vdd/2} FALL=7
.meas tran tp5 WHEN v(outp)={vdd/2} RISE=1 FROM={6*T-2n} TO={6*T+10n}
.meas tran tn6 WHEN v(outn)={vdd/2} RISE=1 FROM={7*T-2n} TO={7*T+10n}
.meas tran tdec_pos_ns param='(tp5-ts5)*1e9'
.meas tran tdec_neg_ns param='(tn6-ts6)*1e9'
.meas tran tdec_ns param='max(tdec_pos_ns, tdec_neg_ns)'
.meas tran outp_pos find v(outp) at={6.5*T}
.meas tran outp_neg find v(outp) at={7.5*T}
.meas tran outp_fs_pos find v(outp) at={8.5*T}
.meas tran outp_fs_neg find v(outp) at={9.5*T-1n}
.meas tran iinp AVG i(vmp) FROM={2.7*T} TO={2.9*T}
.meas tran cin_ff param='iinp/(0.05/T)*1e15'
.meas tran iavg AVG i(vdd) FROM={3*T} TO={9*T}
.meas tran idd_ua param='-iavg*1e6'

* cascode saturation margin
* PSP's vsat is vds - vdss and not a velocity. Below zero the cascode is in triode.
.meas tran sat_m3 find @n.xc.xm3.nsg13_lv_nmos[vsat] at={5.9*T}
.meas tran sat_m4 find @n.xc.xm4.nsg13_lv_nmos[vsat] at={5.9*T}
.meas tran casc_margin_mv param='min(sat_m3, sat_m4)*1e3'
.end
