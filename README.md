# kudrel

kudrel is a 7-bit, 40 MS/s pipeline ADC IP on IHP SG13G2 at 1.2 V for the
equalizer-adaptation and eye-monitor path of an optical-link receiver. Five
1.5-bit stages with open-loop, resistor-loaded residue amplifiers and a 2-bit
flash feed a SystemVerilog correction that inverts stages 1 to 3 through
per-decision look-up tables; a SPEED pin selects 40 MS/s or a 10 MS/s mode at
quarter bias, each with its own table bank. Full scale is 0.8 V peak-to-peak
differential at a 0.5 V common mode; DOUT is a saturating 10-bit word in units
of LSB/4 with an over-range flag.

This is the third cut. Stage 1's core is drawn (layout/core1.py), passes DRC
and LVS, and every bench that holds stage 1 simulates Magic's netlist of it.
A real-number model (model/kudrel_model.sv) takes each stage's residue curves
from block runs at the corner and mode, the sampler's dynamic error from core 1
tracking the row's sine, each amplifier's noise from .noise with each stage's
sampled kT/C, and the comparators' trip points from a search at the corner,
and drives the correction RTL in Icarus for the SNDR rows. The correction logic has a table
read port and clock-gated table words, and a self-checking bench. Its
OpenROAD flow (flow/) routes it clean with slack met, but a run takes 98 min,
so the flow bench is not in CI and signoff does not measure the logic's
slack and layout rows. The datasheet is doc/datasheet.md.
What is not met or not built yet is listed in
[signoff/pending](signoff/pending), which CI prints.

```
 VINP/VINN ─►[core1]─►[core2]─►[core3]─►[core3]─►[core3]─►[flash: 3 x comp]
              │ ▲      │ ▲      │ ▲      │ ▲      │ ▲              │
           2x comp  2x comp  2x comp  2x comp  2x comp             │
              └─ D1 ───┴─ D2 ───┴─ D3 ───┴─ D4 ───┴─ D5 ──── F ────┘
                                   │ 13 decision bits
 CLK ─►[clkgen]─► phases           ▼
 IREF,SPEED ─►[bias]   [ladder]◄─ VREFP/VREFN    [kudrel_correct (SV)] ─► DOUT[9:0], OVR
                                                  ▲ TBL_ADDR/DATA/WE, SPEED
```

## Results

From the CI run of commit 6d87f39 (`bash .ci/run` on a clean clone with an
empty HOME, 2026-12-23, signoff 1.6c, 91 min on 8 cores, exit 0): each
configuration's spec/table.md as signoff wrote it. Where a row's bench holds
stage 1 (adc, sndr, settle, amp_offset, gain_cm, gain_modes, powerup,
replica_pm), stage 1 ran from its extracted netlist and every other block
from its schematic, which signoff's status calls "on the schematic".
crossed.toml runs stage 1 from its extracted netlist too. The SNDR and SFDR
rows come from the model.

The run ended **SIGNOFF OPEN** on kudrel.toml and crossed.toml (every row
that failed is on signoff/pending) and **SIGNOFF PASS** on stage1.toml. The
three planted faults of kudrel.toml and the layout fault of stage1.toml were
each caught. The stretch row of 41 dB at 40 MS/s is missed at ss_cold
(40.13 dB); stretch rows gate nothing. The logic's slack and layout rows are
not measured by signoff, because the flow bench (98 min a run) is not in
kudrel.toml; one run by hand met all three (signoff/pending).

### kudrel.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Corrected SNDR at 40 MS/s, model with this corner's tables, -1 dBFS sine near 4.9 MHz | at least 38 | 40.127 | dB | ss_cold speed=1 | 40.127 | 41.279 | met on the schematic |
| Corrected SNDR at 10 MS/s, model with this corner's tables, -1 dBFS sine near 1.2 MHz | at least 38 | 40.642 | dB | ss_cold speed=0 | 40.642 | 40.842 | met on the schematic |
| Whole ADC in transistors, stage 1 extracted: worst corrected ramp code from best-fit line, 40 MS/s | at most 2 | 1.4839 | LSB | ss_cold speed=1 | 0.8131 | 1.4839 | met on the schematic |
| Whole ADC in transistors, stage 1 extracted: worst corrected ramp code from best-fit line, 10 MS/s | at most 2 | 0.8828 | LSB | tt speed=0 | 0.7138 | 0.8828 | met on the schematic |
| Whole ADC in transistors at the typical corner alone: worst corrected ramp code from best-fit line, both modes | at most 2 | 0.8828 | LSB | tt speed=0 | 0.8131 | 0.8828 | met on the schematic |
| Model against the transistor ramp's corrected codes, rms, 40 MS/s | at most 0.7 | 0.4216 | LSB | tt speed=1 | 0.3635 | 0.4216 | met on the schematic |
| Model against the transistor ramp's corrected codes, rms, 10 MS/s | at most 0.7 | 0.3844 | LSB | ff_hot speed=0 | 0.2224 | 0.3844 | met on the schematic |
| Stage-1 amplifier input-referred offset, 3 sigma about the mean, extracted, both modes | at least -15, at most 15 | 7.7988 | mV | ss_cold speed=0, 3sigma of 50 samples | -7.4621 | 7.7988 | met on the schematic |
| Comparator offset from its +Vref/4 threshold, 3 sigma about the mean, schematic, both modes | at least -50, at most 50 | -14.449 | mV | ff_hot speed=1, 3sigma of 50 samples | -14.449 | 14.205 | met on the schematic |
| Stage-1 residue error 10 ns into the amplify phase, 40 MS/s, extracted | at most 3 | 1.6713 | mV | ss_cold speed=1 | 1.6713 | 1.6713 | met on the schematic |
| Replica-bias loop phase margin, worst of the stage-1, stage-2 and stages-3-to-5 cores, both modes | at least 60 | 62.96 | deg | ss_cold speed=0 | 62.96 | 80.68 | met on the schematic |
| Worst stage output common mode from VCM after VDD rises from 0 V with no initial state, magnitude, both modes | at most 20 | 9.7211 | mV | ff_hot speed=1 | 4.4321 | 9.7211 | met on the schematic |
| Converter supply current averaged over the ramp, 40 MS/s | at most 6 | 3.6299 | mA | tt speed=1 | 3.6299 | 3.6299 | met on the schematic |
| Converter supply current averaged over the ramp, 10 MS/s | at most 2 | 1.3819 | mA | tt speed=0 | 1.3819 | 1.3819 | met on the schematic |
| Correction RTL in its self-checking Icarus bench against the bit-exact reference: output words that differ | at most 0 | 0 | count | tt | 0 | 0 | met |
| Correction RTL in Icarus after reset: output bits that are unknown (X or Z) | at most 0 | 0 | count | tt | 0 | 0 | met |
| Table memory: words that read back other than the pattern written through the TBL port | at most 0 | 0 | count | tt | 0 | 0 | met |
| Correction logic in sg13g2_stdcell, worst setup slack at 40 MHz over the slow and fast library corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Correction logic in sg13g2_stdcell, worst hold slack over the slow and fast library corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Correction logic layout, violations left by the kit's DRC deck and the router's checker | at most 0 |  | count |  |  |  | not measured |
| Corrected SNDR at 40 MS/s, stretch | at least 41 | 40.127 | dB | ss_cold speed=1 | 40.127 | 41.279 | missed on the schematic (stretch) |
| Corrected SFDR, both modes, stretch | at least 50 | 57.142 | dB | ss_cold speed=1 | 57.142 | 59.603 | met on the schematic (stretch) |
| Lowest stage gain of stages 1-3 over their decisions, from the adc bench's block runs (design review R2, R3) | at least 1.88 | 1.8046 |  | ss_cold speed=1 | 1.8046 | 1.8754 | missed on the schematic |
| Highest stage gain of stages 1-3 over their decisions, from the adc bench's block runs (design review R2, R3) | at most 1.96 | 1.9454 |  | ff_hot speed=0 | 1.8744 | 1.9454 | met on the schematic |
| Flash codes 0-3 all seen with its input swept over +/-Vref (design review R5) | at least 4 | 4 |  | tt speed=1 | 4 | 4 | met on the schematic |
| Stage-1 output common mode at the end of the amplify phase, amp_offset bench, nominal (design review R1, R20) | at least 495, at most 505 | 495.95 | mV | ff_hot speed=0 | 495.95 | 499.09 | met on the schematic |
| Stage-1 output common mode at the end of the amplify phase, sigma over seeded samples, 3 sigma at most 15 mV (design review R11, R20) | at most 5 | 8.1397 | mV | ss_cold speed=0, sigma of 50 samples | 3.5366 | 8.1397 | missed on the schematic |
| Stage gain's move with its input common mode, stage-1 core at vcm -/+ 15 mV, magnitude (design review R20; budget: output common mode) | at most 0.1 | 0.11511 | %/mV | ss_cold speed=1 | 0.027004 | 0.11511 | missed on the schematic |
| Stage-1 gain over seeded samples, every sample (design review R10, R18; budget: stage gain G) | at least 1.8, at most 1.98 | 1.8116 |  | ss_cold speed=1 sample 48 | 1.8116 | 1.9314 | met on the schematic |
| Stage-1 gain's sigma over its mean, seeded samples (design review R10, R18; budget: stage gain G) | at most 0.01 | 0.0070715 |  | ss_cold speed=1, sigma/mean of 50 samples | 0.0046632 | 0.0070715 | met on the schematic |
| Replica-bias loop DC gain at the tap, worst of cores 1, 2 and 3, with every path that conducts in operation (design review R34; budget: replica loop) | at least 30 | 39.43 | dB | ff_hot speed=1 | 39.43 | 53.55 | met on the schematic |
| Phase margin of the bias generator's VTCM loop with the five cores' top plates on VTCM (design review R27) | at least 60 | 66.64 | deg | ss_cold speed=1 | 66.64 | 81.85 | met on the schematic |
| Comparator mean threshold error over seeded samples (design review R5) | at least -10, at most 10 | -0.79116 | mV | ss_cold speed=0, mean of 50 samples | -0.79116 | -0.12218 | met on the schematic |
| Comparator decision delay after the sampling instant, 5 mV overdrive (budget: decision delay) | at most 0.6 | 0.53508 | ns | ss_cold speed=1 | 0.53508 | 0.53508 | met on the schematic |
| Non-overlap gap from P1 falling to P2 rising | at least 0.3, at most 0.8 | 0.72452 | ns | ss_cold | 0.3831 | 0.72452 | met on the schematic |
| Non-overlap gap from P2 falling to P1 rising | at least 0.3, at most 0.8 | 0.37687 | ns | ff_hot | 0.37687 | 0.71083 | met on the schematic |
| Output common mode of every core settled within 5 mV after SPEED falls, clock from 40 to 10 MHz (budget: mode change <= 2 us) | at most 2 | 1.5002 | us | ff_hot speed=1 | 1.4003 | 1.5002 | met on the schematic |
| Output common mode of every core settled within 5 mV after SPEED rises, 10 MHz clock (budget: mode change <= 2 us) | at most 2 | 0.8506 | us | ss_cold speed=0 | 0.7504 | 0.8506 | met on the schematic |
| Stage-1 residue error 10 ns into the amplify phase at x = +0.4 V, held right after the x = -0.4 V conversion, 40 MS/s, extracted | at most 3 | 1.6713 | mV | ss_cold speed=1 | 1.6713 | 1.6713 | met on the schematic |
| Stage-1 G at 10 MS/s against 40 MS/s, one deck (second review, case 1; budget: same G within 1 %) | at least -1, at most 1 | -1.533 | % | tt | -1.533 | 0.83031 | missed on the schematic |
| Model against core 1 tracking the row's sine: stage-1 residues at the next stage's sampling instant, rms, 40 MS/s (design review R6, R17) | at most 1 | 0.4271 | mV | ss_cold speed=1 | 0.0785 | 0.4271 | met on the schematic |
| Model against core 1 tracking the row's sine: stage-1 residues at the next stage's sampling instant, rms, 10 MS/s (design review R6, R17) | at most 1 | 0.1434 | mV | ss_cold speed=0 | 0.0678 | 0.1434 | met on the schematic |

### stage1.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 amplifier input-referred offset, 3 sigma about the mean, extracted, both modes | at least -15, at most 15 | -8.8929 | mV | ss_cold speed=0, 3sigma of 50 samples | -8.8929 | 8.8574 | met |

### crossed.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 gain, amp_offset block bench, both modes (budget: stage gain G, crossings included) | at least 1.88 | 1.7183 |  | ss_cold_rcbest speed=1 | 1.7183 | 2.0337 | missed on the schematic |
| Stage-1 gain, amp_offset block bench, both modes (budget: stage gain G, crossings included) | at most 1.96 | 2.0337 |  | ff_lowv_hot_rcworst speed=1 | 1.7183 | 2.0337 | missed on the schematic |
| Non-overlap gap from P1 falling to P2 rising | at least 0.3, at most 0.8 | 0.73169 | ns | ss_hot_rcbest | 0.36903 | 0.73169 | met on the schematic |
| Non-overlap gap from P2 falling to P1 rising | at least 0.3, at most 0.8 | 0.3633 | ns | ff_cold_rcworst | 0.3633 | 0.71764 | met on the schematic |
| Comparator decision delay after the sampling instant, 5 mV overdrive, 40 MS/s (budget: decision delay) | at most 0.6 | 0.53876 | ns | ss_cold_rcbest speed=1 | 0.17614 | 0.53876 | met on the schematic |
| Replica-bias loop phase margin, worst of cores 1, 2 and 3, both modes (budget: replica loop) | at least 60 | 60.02 | deg | ff_cold_rcworst speed=0 | 60.02 | 82.27 | met on the schematic |
| Replica-bias loop DC gain at the tap, worst of cores 1, 2 and 3, with every path that conducts in operation (design review R34; budget: replica loop) | at least 30 | 37.56 | dB | sf_hot speed=1 | 37.56 | 53.3 | met on the schematic |
| Phase margin of the bias generator's VTCM loop with the five cores' top plates on VTCM (design review R27) | at least 60 | 63.22 | deg | ff_cold_rcworst speed=1 | 63.22 | 83.29 | met on the schematic |
| Stage-1 output common mode at the end of the amplify phase, amp_offset block bench (design review R25) | at least 495, at most 505 | 495.86 | mV | ff_lowv_hot_rcworst speed=0 | 495.86 | 500.77 | met on the schematic |
| Stage-1 gain's move with its input common mode, worst of the zero and outer codes (design review R20, R29) | at most 0.1 | 0.16622 | %/mV | ff_lowv_hot_rcworst speed=1 | 0.026591 | 0.16622 | missed on the schematic |

Beside the tables, from the same run's logs: stage gains 1.805-1.945 over
stages 1-3, both modes; supply current 3.24-3.85 mA at 40 MS/s and
1.26-1.44 mA at 10 MS/s; SNDR before correction 34.8-37.0 dB; noise at the
input 682-836 uV rms, of which the amplifiers' .noise estimate is 619-768 uV
and the stages' sampled kT/C 264-331 uV.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make adc     # the main job: the whole converter on the 96-conversion ramp at tt, 40 MS/s
    make test    # pytest, then `signoff run` on every configuration in signoff/

Other targets: `make stage` (stage-1 residue transfer, G, output common mode,
settling and current, both modes), `make lut` (the inverse tables of stages 1
to 3 at tt in both modes, written to build/lut/), `make logic` (the
correction RTL's self-checking bench in Icarus and its three counts), `make mc` (50 fixed-seed
mismatch samples of the stage-1 amplifier and comparator offsets, both modes),
`make sndr` (the model on the row's sine at tt in both modes: SNDR and SFDR
after correction, SNDR before it), `make plots` (the datasheet's curves from
the last `signoff run`, with matplotlib), `make gds` (stage 1's core drawn into
build/layout/), `make extract` (its extracted netlist with identical pieces of
0.5 um or longer written once with a multiplier, which the converter's
benches simulate), `make layout` (the drawn core's sign-off, stage1.toml),
`make layout-png` (the picture in doc/) and `make flow` (the correction logic
through the kit's OpenROAD flow into build/flow/, with its slack, violations,
cell count, power and run time; not run by CI while its routing does not
converge). Every simulation goes through
`signoff sim`, one bench at a time; results and logs land in build/.

Tools the project needs:

- `signoff`, the project's sign-off tool. `signoff run signoff/NAME.toml`
  compares every row of a configuration; its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
  is on signoff/pending. It runs DRC, LVS and extraction of the drawn core
  with the kit's KLayout deck, Magic and netgen.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (PSP and r3_cmc compiled
  models), Icarus Verilog 13, GNU make, Python 3 with numpy and pytest
  (`requirements.txt`; the make targets install them), and KLayout's Python
  module (`$PYTHON_EXE`) for layout/core1.py. `make test` prints pytest's
  captured output, among it the count of mismatches between the RTL and the
  Python reference.
- For `make flow`, OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2
  platform (Yosys, OpenROAD, OpenSTA, KLayout); for `make plots`, matplotlib,
  which that target installs.

## Benches

Each bench's runs and run times below are wall-clock from the run folders of
the CI run of commit 6d87f39 (first input file to last output file of each
run folder, and the adc and sndr benches' own printed times), up to eight
runs at a time on 8 cores, one ngspice thread each.

| Bench | Kind | Prints | Runs and run time |
|---|---|---|---|
| adc | command (kudrel.adc) | stage 1-3 block runs with forced decisions for the tables, and beside them the whole converter on the 96-conversion ramp from a power-up; the correction RTL in Icarus; the model on the same ramp: raw and corrected codes, max_err_lsb, raw_err_lsb, model_rms_lsb, idd_ma, stage gains | 6 runs, up to 28 min each: converter transient 19-28 min, block runs 8-13 min and the trip-point search 2-3 min beside it |
| sndr | command (kudrel.sndr) | stage 1-3 block runs with a second stage 1 tracking the row's sine, a tracking-loop search of the stage and flash comparators' trip points, each core's .noise and sampling capacitors, the model and the RTL on 4096 samples: sndr_db, sfdr_db, sndr_raw_db, residue_rms_mv, the sampler fit, the thresholds, amplifier and kT/C noise | 6 runs, 13.5-20.6 min each, of which the trip-point search 1.5-2.4 min |
| settle | deck + kudrel.settle | stage-1 transfer points, G, output common mode, settling error 10 ns into the amplify phase at both full-scale steps, current; real clock generator and kudrel_stage2 load | 1 run, 12.0 min |
| amp_offset | deck | stage-1 amplifier input-referred offset, G and output common mode (50 seeded samples) | 306 runs of a few seconds; 16 at the crossings; 300 in stage1.toml |
| comp_offset | deck | comparator trip point minus +Vref/4, one tracking transient (50 seeded samples) | 300 runs, up to 0.3 min each |
| comp | deck | decision delay at 5 mV overdrive, input capacitance, current, the preamplifier cascodes' saturation margin | 1 run, 0.3 min; 8 at the crossings, up to 0.6 min |
| flash | deck | the flash over +/-Vref: codes seen, each threshold's error | 6 runs, up to 1.3 min |
| clkgen | deck | non-overlap gaps, early leads, edges, skew, current | 3 runs, up to 0.4 min; 8 at the crossings, up to 0.5 min |
| replica_pm | command (kudrel.replica_pm) | each core's replica loop and the bias generator's VTCM loop opened in a bench copy and measured by double injection: phase margin, crossover, DC gain, start-up current | 6 runs, under 0.2 min; 16 at the crossings |
| gain_cm | deck | stage-1 G at vcm -/+ 15 mV, zero and outer codes | 6 runs, up to 0.7 min; 16 at the crossings, up to 0.8 min |
| powerup | deck + kudrel.powerup | power-up from 0 V, SPEED down and up, 4 us past the move: common-mode error, settling times against the settled final value | 6 runs, up to 13.4 min |
| gain_modes | deck | stage-1 G in both modes from one deck | 3 runs, up to 6.3 min |
| logic | command (kudrel.logic) | the correction RTL in its self-checking Icarus bench on a transistor run's decisions (tests/cases) and on seeded random decisions and tables, from a reset: mismatches, unknown_bits, table_errors | 1 run, about 12 s |
| lut | command (kudrel.lut) | the tables for reading (make lut), stage gains; no row uses it | not run in CI |
| flow | command (kudrel.flow) | kudrel_correct through ORFS (flow/run.sh, 2 threads), OpenSTA on the routed design at the slow and fast corners, the kit's KLayout DRC deck: setup_slack_ns, hold_slack_ns, drc_count, cells, power_mw, flow_minutes | not in kudrel.toml: 98 min a run on 4 threads (43 min place and route, 55 min kit deck); `make flow` runs it |

The whole CI run of commit 6d87f39 took 91 min: crossed.toml 3 min,
kudrel.toml 84 min (its rows 55 min, the fault reruns 29 min), stage1.toml
4 min, pytest 69 s. Its CPU time was not measured. The CI run of commit
963a7f7 took 79 min and 415 min of user CPU time (6.9 hours); there the
summed wall time of the runs was largest for the adc runs (139 min, two
ngspice processes each), the sndr runs (94 min), powerup (61 min) and
comp_offset (56 min). The budget is 40 min and 5 CPU hours, 45 min and
6 hours with the model and the flow (ci_time on signoff/pending,
doc/notes/ci-run-time.md).

## Layout of the repository

| Folder | Holds |
|---|---|
| design/ | one `.subckt` a file: leaves kudrel_core1/2/3, kudrel_comp, kudrel_ladder, kudrel_clkgen, kudrel_bias; parents kudrel_stage1/2/3, kudrel_flash, kudrel_adc. Ports and phases: doc/ports.md |
| flow/ | the ORFS design setup of kudrel_correct (config.mk, the SDC, tracks and routing layers), run.sh and its OpenSTA script |
| rtl/ | kudrel_pkg, kudrel_align, kudrel_tables, kudrel_interp, kudrel_correct (synthesisable SystemVerilog) |
| bench/ | ngspice decks and the Icarus benches of the correction (the adc bench's, and the logic bench's self-checking one) |
| model/ | kudrel_model.sv, the real-number model of the stages and the flash |
| kudrel/ | Python: ngspice runs and raw files, the adc, sndr, lut, logic and flow command benches, tables, codes, the model's parameters, the noise estimate, the bit-exact correction reference, the datasheet's plots |
| tests/ | pytest on signals whose answers are known, and the RTL against the reference |
| signoff/ | kudrel.toml (cells, benches, the project's rows), stage1.toml (the drawn core), crossed.toml (the crossed corners), the locked limits, pending |
| layout/ | core1.py (stage 1's core drawn with klayout.db), merge.py (its extracted netlist with identical pieces of 0.5 um or longer written once with a multiplier), png.py |
| doc/ | datasheet.md, design_review.rst (the review table), crossings.md, layout.md, ports.md, notes/ (each design failure met: cause and fix), the datasheet's plots |
