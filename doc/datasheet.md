# kudrel: 7-bit 40 MS/s pipeline ADC, IHP SG13G2, 1.2 V

## 1. Description

kudrel converts a differential input of +/-0.4 V at a 0.5 V common mode into a
7-bit code at 40 MS/s, or at 10 MS/s with every bias current at a quarter.
Five 1.5-bit stages and a 2-bit flash form the pipeline. Each stage samples
on bottom-plate switched capacitors with CMOS transmission gates, subtracts
its decision through a split-capacitor DAC and amplifies the residue with an
open-loop PMOS pair whose degeneration and resistor loads set a gain near 1.9.
A replica of the amplifier with its own loop holds each stage's output common
mode at VCM, and a loop in the bias generator holds the pairs' sources.

The residue gain is not exactly 2 and bends with the signal. The correction
logic (kudrel_correct, SystemVerilog) undoes this with one inverse table per
stage and decision for stages 1 to 3, built at each corner and mode from
block simulations of those stages, and nominal weights for stages 4, 5 and
the flash. SPEED selects the table bank. The output word DOUT is 10-bit two's
complement in units of LSB/4, saturating, with an over-range flag.

## 2. Pins

The analog macro (kudrel_adc) and the correction logic (kudrel_correct) have
the pins below. doc/ports.md gives the phases and every block's ports.

| Pin | Block | Direction | Function |
|---|---|---|---|
| VDD, VSS | kudrel_adc | supply | 1.08-1.32 V |
| CLK | kudrel_adc, kudrel_correct | in | conversion clock, 50 % duty; odd stages sample while high |
| SPEED | kudrel_adc, kudrel_correct | in | 1: 40 MS/s, 0: 10 MS/s at quarter bias; static while converting |
| VINP, VINN | kudrel_adc | in | input, 0.5 V common mode, +/-0.4 V differential full scale |
| VREFP, VREFN, VCM | kudrel_adc | in | 0.7 V, 0.3 V and 0.5 V references |
| IREF | kudrel_adc | in | 10 uA bias current into the pin |
| D1P/D1N .. D5P/D5N, F1-F3 | kudrel_adc | out | stage decisions and flash thermometer, to kudrel_correct |
| RST_N | kudrel_correct | in | asynchronous reset, active low: ideal tables (G = 2), w = 2 |
| TBL_ADDR[9:0], TBL_DATA[11:0], TBL_WE | kudrel_correct | in | table write port, on CLK rising |
| TBL_Q[11:0] | kudrel_correct | out | the word at TBL_ADDR, registered |
| DOUT[9:0], OVR, DVALID | kudrel_correct | out | corrected sample (LSB/4), over-range, valid |

## 3. Operating conditions

The figures of section 4 were measured at the three locked corners: tt
(1.20 V, 27 C), ss_cold (ss, 1.08 V, 0 C, rppd and MIM worst) and ff_hot (ff,
1.32 V, 85 C, rppd and MIM best). They are not bounds over every crossing of
the supply and temperature ranges below.

| Item | Value |
|---|---|
| Supply | 1.08-1.32 V |
| Temperature | 0-85 C |
| Input | +/-0.4 V differential at 0.5 V, from 50 ohm a side |
| References | from 10 ohm each |
| Clock | 40 MHz (SPEED = 1) or 10 MHz (SPEED = 0), edges about 100 ps |
| IREF | 10 uA |

## 4. Performance

Every figure below is from the CI run of commit 6d87f39 (`bash .ci/run`
on a clean clone, 2026-12-23), at the three corners in both modes unless the
condition says otherwise. Stage 1 runs from its extracted netlist, the other
blocks from their schematics with estimated wire loads, and the SNDR figures
come from the model.

| Parameter | Condition | Min | Max | Limit | Unit |
|---|---|---|---|---|---|
| Corrected SNDR, -1 dBFS | 40 MS/s, 4.912 MHz | 40.13 | 41.28 | >= 38 | dB |
| Corrected SNDR, -1 dBFS | 10 MS/s, 1.199 MHz | 40.64 | 40.84 | >= 38 | dB |
| Corrected SFDR, -1 dBFS | both modes | 57.14 | 59.60 | >= 50 (stretch) | dB |
| SNDR before correction | both modes | 34.83 | 36.99 | | dB |
| Corrected ramp error | 40 MS/s, 96 conversions, transistors | 0.81 | 1.48 | <= 2 | LSB |
| Corrected ramp error | 10 MS/s, 96 conversions, transistors | 0.71 | 0.88 | <= 2 | LSB |
| Model against transistor ramp, rms | both modes | 0.22 | 0.42 | <= 0.7 | LSB |
| Supply current | tt, 40 MS/s | | 3.63 | <= 6 | mA |
| Supply current | tt, 10 MS/s | | 1.38 | <= 2 | mA |
| Stage-1 amplifier offset, 3 sigma | 50 samples, extracted | -7.46 | 7.80 | +/-15 | mV |
| Comparator offset, 3 sigma | 50 samples | -14.45 | 14.21 | +/-50 | mV |
| Stage-1 settling error at 10 ns | ss_cold, 40 MS/s, extracted | | 1.67 | <= 3 | mV |
| Stage gain, stages 1-3 | block runs | 1.805 | 1.945 | 1.88-1.96 (budget) | |
| Replica loop phase margin | cores 1-3 | 62.96 | | >= 60 | deg |
| Output common mode after power-up | 1 us after VDD is up | | 9.72 | <= 20 | mV |
| Mode change, outputs settled | SPEED down / up | | 1.50 / 0.85 | <= 2 (budget) | us |
| Noise at the input | .noise estimate and sampled kT/C | 682 | 836 | 800 (budget) | uV rms |

The stage gain at ss_cold, 40 MS/s is 1.805, under the budget's 1.88, the
noise at 10 MS/s is above its budget at every corner, and the 41 dB stretch
figure at 40 MS/s is missed at ss_cold (40.13 dB). All three are on
signoff/pending, with the other misses.

## 5. SNDR budget

The budget of the plan is restated below beside the terms measured by the
sndr bench at tt in both modes (`signoff sim signoff/kudrel.toml sndr
--corner tt --at speed=1`, and the same with `--at speed=0`, on commit
0381c54). Powers are in mV^2 at the converter's input. The signal at
-1 dBFS (356.5 mV peak) is 63,550 mV^2.

| Term | Budget at G = 1.88 | tt, 40 MS/s | tt, 10 MS/s |
|---|---|---|---|
| Quantisation, residual nonlinearity, back-end weight, DOUT rounding | 7.39 | 4.32 | 4.67 |
| Amplifier noise | | 0.383 | 0.577 |
| Sampled kT/C | | 0.083 | 0.083 |
| Noise, all | 0.64 | 0.465 | 0.660 |
| Total | 8.03 (39.0 dB) | 4.78 (41.23 dB) | 5.33 (40.77 dB) |

The totals are the bench's corrected SNDR, and the first row is the total
less the noise. The noise is referred to the input through the stages'
measured gains (d = 0), so the amplifier noise reads 619 and 760 uV rms.
Referred through a gain of 2 a stage, as in the CI run of commit 963a7f7,
the same .noise figures give 594 and 730 uV rms. The sampled kT/C is 288 uV
rms at the input (204, 287 and 405 uV at the inputs of stages 1, 2 and 3).
At 10 MS/s all noise comes to 812 uV rms, over its 0.8 mV budget. It is
over at ff_hot (836 uV rms) and ss_cold (810 uV rms) too, and at 40 MS/s
it reads 682-724 uV rms at the three corners (`signoff sim
signoff/kudrel.toml sndr -j 1 --corner ff_hot --at speed=1,0`, and the same
at ss_cold, on commit 6a0f6af, whose noise estimate is that of commit
0381c54; doc/notes/cores-noise-over-budget-at-quarter-bias.md). The SNDR
stays 2.8 dB over its row because the other terms sit well under theirs.

## 6. Correction logic

Table words are 12-bit two's complement in units of Vref/1024. Each stage
and decision has 17 breakpoints at y_j = -1.25 Vref + j 5 Vref/32, linear
between them and extrapolated beyond the ends. The address is
TBL_ADDR = {bank, stage[1:0], dec[1:0], j[4:0]}, with stage 0, dec 0, j 0
the inverse back-end weight g = 1/w in units of 2^-11. A sample whose stage 1
tracks from CLK rising edge n appears on DOUT after rising edge n + 9.

The logic bench runs the RTL in Icarus against the bit-exact Python
reference. In the CI run it found no differing output word, no unknown
output bit after reset and no table word read back wrong. The table
memory and its two reads are kit cells placed by name: 3,829 flops, 308 clock
gates and trees of sg13g2_mux4_1 and sg13g2_mux2_1. One run of the flow
bench (flow/, `make flow`) on commit 5247ba8 placed 19,881 cells and gave
the figures below (`NUM_CORES=4 python3 -m kudrel.flow`). That run took
98 min, so the bench is not in CI and signoff does not yet measure these rows
(signoff/pending). The RTL of commit 06ae585, which the product carries,
places 19,246 cells and routes with no violation. Its slack is 4.086 ns
(setup) and 0.105 ns (hold) at worst, and the kit deck's main rules leave no
marker. Its extra rules were not run to the end.

| Figure | Slow library | Fast library | Limit |
|---|---|---|---|
| Setup slack at 40 MHz, 5 % derate | 2.330 ns | 6.788 ns | at least 0 |
| Hold slack | 0.373 ns | 0.092 ns | at least 0 |
| Router violations | 0 | | 0 |
| Kit DRC deck markers | 0 | | 0 |

## 7. Model

model/kudrel_model.sv is a real-number model of the five stages and the
flash that drives the correction RTL in Icarus. Each stage forms
y = R_k,d(x + n) from its residue curve R_k,d, measured in the same block
runs that build the tables, and its noise n. Stage 1 samples vin + e, with the
sampler's dynamic error e fitted on core 1 tracking the row's sine. Each
stage and the flash decide at the trip points that the comparators give at
the corner and mode, found by bench tracking loops in one transient to
within 0.0625 mV (kudrel/thresholds.py). At tt they sit 0.3 to 1.3 mV from
the ladder's taps. The adc bench's run of the model (model_rms_lsb)
decides at the trip points found in its own run, without noise. Each stage's noise is its
amplifier's, from .noise with each core held sampling, together with its
sampled kT/C, 2kT/C_s with C_s each side's sampling capacitance at the
corner. Both are estimates, because ngspice has no periodic noise analysis.
The top plate's own capacitance (pair gates, switches and wiring) holds
sampled charge too and is not counted. On stage 1 it is estimated at about a
quarter of C_s, so the true kT/C is about 12 % above the figure
(doc/notes/cores-noise-over-budget-at-quarter-bias.md).

## 8. Figures

Figure 1 shows the corrected ramp error of the whole converter in
transistors, stage 1 extracted. Figure 2 shows the model's spectra at tt,
40 MS/s. Both come from the CI run of commit 6d87f39 (`make plots` on its
run folders). Figure 3 is stage 1's layout at commit ef292b8.

![Figure 1: ramp error](kudrel-ramp.png)

![Figure 2: spectra](kudrel-spectrum.png)

![Figure 3: stage-1 layout](kudrel_core1-layout.png)
