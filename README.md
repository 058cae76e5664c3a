# kudrel

kudrel is a 7-bit, 40 MS/s pipeline ADC IP on IHP SG13G2 at 1.2 V for the
equalizer-adaptation and eye-monitor path of an optical-link receiver. Five
1.5-bit stages with open-loop, resistor-loaded residue amplifiers and a 2-bit
flash feed a SystemVerilog correction that inverts stages 1 to 3 through
per-decision look-up tables; a SPEED pin selects 40 MS/s or a 10 MS/s mode at
quarter bias, each with its own table bank. Full scale is 0.8 V peak-to-peak
differential at a 0.5 V common mode; DOUT is a saturating 10-bit word in units
of LSB/4 with an over-range flag.

This is the second cut. The amplifier's pair sources are held by a loop in the
bias generator, the benches drive the blocks through the specification's
source impedances with estimated wire loads, and stage 1's core is drawn
(layout/core1.py): it passes DRC and LVS, and every bench that holds stage 1
simulates its extracted netlist. The blocks ran at the eight crossed corners
(doc/crossings.md). What is not met or not built yet is listed in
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

From the CI run of commit 2c396ce (`bash .ci/run` on a clean clone with an
empty HOME, 2026-12-21, signoff 1.6c, 68 min on 8 cores, exit 0): each
configuration's spec/table.md as signoff wrote it. Where a row's bench holds
stage 1 (adc, settle, amp_offset, gain_cm, gain_modes, powerup, replica_pm),
stage 1 ran from its extracted netlist and every other block from its
schematic, which signoff's status calls "on the schematic". crossed.toml
runs stage 1 from its extracted netlist too.

The run ended **SIGNOFF OPEN** on kudrel.toml and crossed.toml (every row
that failed is on signoff/pending) and **SIGNOFF PASS** on stage1.toml.
The design is that of the CI runs of commits a6febcd and d25990c, and the
figures agree with the first's: those in mV within 0.01 mV, the gain's sigma/mean within
3e-6, the rest to their last printed digit. Since then the comparator-offset,
flash and amplifier-offset benches take a maximum time step that follows
the clock period (doc/notes/ci-run-time.md), and the comparator bench also
prints its cascodes' saturation margin (doc/notes/comp-cascode-saturation.md).
The notes in doc/notes/ give each change with its attempts.

### kudrel.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Corrected SNDR at 40 MS/s, model with this corner's tables, -1 dBFS sine near 4.9 MHz | at least 38 |  | dB |  |  |  | not measured |
| Corrected SNDR at 10 MS/s, model with this corner's tables, -1 dBFS sine near 1.2 MHz | at least 38 |  | dB |  |  |  | not measured |
| Whole ADC in transistors, stage 1 extracted: worst corrected ramp code from best-fit line, 40 MS/s | at most 2 | 1.264 | LSB | ss_cold speed=1 | 0.7115 | 1.264 | met on the schematic |
| Whole ADC in transistors, stage 1 extracted: worst corrected ramp code from best-fit line, 10 MS/s | at most 2 | 0.8017 | LSB | ss_cold speed=0 | 0.6713 | 0.8017 | met on the schematic |
| Whole ADC in transistors at the typical corner alone: worst corrected ramp code from best-fit line, both modes | at most 2 | 0.7914 | LSB | tt speed=0 | 0.7115 | 0.7914 | met on the schematic |
| Model against the transistor ramp's corrected codes, rms, 40 MS/s | at most 0.7 |  | LSB |  |  |  | not measured |
| Model against the transistor ramp's corrected codes, rms, 10 MS/s | at most 0.7 |  | LSB |  |  |  | not measured |
| Stage-1 amplifier input-referred offset, 3 sigma about the mean, extracted, both modes | at least -15, at most 15 | 12.559 | mV | ff_hot speed=1, 3sigma of 50 samples | -10.777 | 12.559 | met on the schematic |
| Comparator offset from its +Vref/4 threshold, 3 sigma about the mean, schematic, both modes | at least -50, at most 50 | -14.449 | mV | ff_hot speed=1, 3sigma of 50 samples | -14.449 | 14.205 | met on the schematic |
| Stage-1 residue error 10 ns into the amplify phase, 40 MS/s, extracted | at most 3 | 2.9338 | mV | ss_cold speed=1 | 2.9338 | 2.9338 | met on the schematic |
| Replica-bias loop phase margin, worst of the stage-1, stage-2 and stages-3-to-5 cores, both modes | at least 60 | 64 | deg | ss_cold speed=0 | 64 | 82.28 | met on the schematic |
| Worst stage output common mode from VCM after VDD rises from 0 V with no initial state, magnitude, both modes | at most 20 | 13.108 | mV | ff_hot speed=0 | 7.4622 | 13.108 | met on the schematic |
| Converter supply current averaged over the ramp, 40 MS/s | at most 6 | 3.6237 | mA | tt speed=1 | 3.6237 | 3.6237 | met on the schematic |
| Converter supply current averaged over the ramp, 10 MS/s | at most 2 | 1.3796 | mA | tt speed=0 | 1.3796 | 1.3796 | met on the schematic |
| Correction RTL in its self-checking Icarus bench against the bit-exact reference: output words that differ | at most 0 |  | count |  |  |  | not measured |
| Correction RTL in Icarus after reset: output bits that are unknown (X or Z) | at most 0 |  | count |  |  |  | not measured |
| Table memory: words that read back other than the pattern written through the TBL port | at most 0 |  | count |  |  |  | not measured |
| Correction logic in sg13g2_stdcell, worst setup slack at 40 MHz over the slow and fast library corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Correction logic in sg13g2_stdcell, worst hold slack over the slow and fast library corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Correction logic layout, violations left by the kit's DRC deck and the router's checker | at most 0 |  | count |  |  |  | not measured |
| Corrected SNDR at 40 MS/s, stretch | at least 41 |  | dB |  |  |  | not measured (stretch) |
| Corrected SFDR, both modes, stretch | at least 50 |  | dB |  |  |  | not measured (stretch) |
| Lowest stage gain of stages 1-3 over their decisions, from the adc bench's block runs (design review R2, R3) | at least 1.88 | 1.8051 |  | ss_cold speed=1 | 1.8051 | 1.8696 | missed on the schematic |
| Highest stage gain of stages 1-3 over their decisions, from the adc bench's block runs (design review R2, R3) | at most 1.96 | 1.9352 |  | ff_hot speed=0 | 1.8715 | 1.9352 | met on the schematic |
| Flash codes 0-3 all seen with its input swept over +/-Vref (design review R5) | at least 4 | 4 |  | tt speed=1 | 4 | 4 | met on the schematic |
| Stage-1 output common mode at the end of the amplify phase, amp_offset bench, nominal (design review R1, R20) | at least 495, at most 505 | 496.28 | mV | ff_hot speed=0 | 496.28 | 501.59 | met on the schematic |
| Stage-1 output common mode at the end of the amplify phase, sigma over seeded samples, 3 sigma at most 15 mV (design review R11, R20) | at most 5 | 6.6581 | mV | ss_cold speed=0, sigma of 50 samples | 3.5642 | 6.6581 | missed on the schematic |
| Stage gain's move with its input common mode, stage-1 core at vcm -/+ 15 mV, magnitude (design review R20; budget: output common mode) | at most 0.1 | 0.13872 | %/mV | ss_cold speed=1 | 0.028054 | 0.13872 | missed on the schematic |
| Stage-1 gain over seeded samples, every sample (design review R10, R18; budget: stage gain G) | at least 1.8, at most 1.98 | 1.8085 |  | ss_cold speed=1 sample 22 | 1.8085 | 1.9218 | met on the schematic |
| Stage-1 gain's sigma over its mean, seeded samples (design review R10, R18; budget: stage gain G) | at most 0.01 | 0.0087125 |  | ss_cold speed=1, sigma/mean of 50 samples | 0.0046913 | 0.0087125 | met on the schematic |
| Phase margin of the bias generator's VTCM loop with the five cores' top plates on VTCM (design review R27) | at least 60 | 67 | deg | ss_cold speed=1 | 67 | 82.31 | met on the schematic |
| Comparator mean threshold error over seeded samples (design review R5) | at least -10, at most 10 | -0.79116 | mV | ss_cold speed=0, mean of 50 samples | -0.79116 | -0.12218 | met on the schematic |
| Comparator decision delay after the sampling instant, 5 mV overdrive (budget: decision delay) | at most 0.6 | 0.53508 | ns | ss_cold speed=1 | 0.53508 | 0.53508 | met on the schematic |
| Non-overlap gap from P1 falling to P2 rising | at least 0.3, at most 0.8 | 0.72452 | ns | ss_cold | 0.3831 | 0.72452 | met on the schematic |
| Non-overlap gap from P2 falling to P1 rising | at least 0.3, at most 0.8 | 0.37687 | ns | ff_hot | 0.37687 | 0.71083 | met on the schematic |
| Output common mode of every core settled within 5 mV after SPEED falls, clock from 40 to 10 MHz (budget: mode change <= 2 us) | at most 2 | 1.4506 | us | ss_cold speed=1 | 1.4503 | 1.4506 | met on the schematic |
| Output common mode of every core settled within 5 mV after SPEED rises, 10 MHz clock (budget: mode change <= 2 us) | at most 2 | 0.8005 | us | ss_cold speed=0 | 0.7503 | 0.8005 | met on the schematic |
| Stage-1 G at 10 MS/s against 40 MS/s, one deck (second review, case 1; budget: same G within 1 %) | at least -1, at most 1 | 0.86778 | % | ss_cold | -0.8579 | 0.86778 | met on the schematic |

### stage1.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 amplifier input-referred offset, 3 sigma about the mean, extracted, both modes | at least -15, at most 15 | -8.5479 | mV | ss_cold speed=0, 3sigma of 50 samples | -8.5479 | 7.7132 | met |

### crossed.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 gain, amp_offset block bench, both modes (budget: stage gain G, crossings included) | at least 1.88 | 1.7515 |  | ss_cold_rcbest speed=1 | 1.7515 | 2.0662 | missed on the schematic |
| Stage-1 gain, amp_offset block bench, both modes (budget: stage gain G, crossings included) | at most 1.96 | 2.0662 |  | ff_lowv_hot_rcworst speed=1 | 1.7515 | 2.0662 | missed on the schematic |
| Non-overlap gap from P1 falling to P2 rising | at least 0.3, at most 0.8 | 0.73169 | ns | ss_hot_rcbest | 0.36903 | 0.73169 | met on the schematic |
| Non-overlap gap from P2 falling to P1 rising | at least 0.3, at most 0.8 | 0.3633 | ns | ff_cold_rcworst | 0.3633 | 0.71764 | met on the schematic |
| Comparator decision delay after the sampling instant, 5 mV overdrive, 40 MS/s (budget: decision delay) | at most 0.6 | 0.53876 | ns | ss_cold_rcbest speed=1 | 0.17614 | 0.53876 | met on the schematic |
| Replica-bias loop phase margin, worst of cores 1, 2 and 3, both modes (budget: replica loop) | at least 60 | 61.92 | deg | ff_cold_rcworst speed=0 | 61.92 | 82.83 | met on the schematic |
| Phase margin of the bias generator's VTCM loop with the five cores' top plates on VTCM (design review R27) | at least 60 | 63.58 | deg | ff_cold_rcworst speed=1 | 63.58 | 83.74 | met on the schematic |
| Stage-1 output common mode at the end of the amplify phase, amp_offset block bench (design review R25) | at least 495, at most 505 | 504.01 | mV | ff_lowv_hot_rcworst speed=1 | 496.26 | 504.01 | met on the schematic |
| Stage-1 gain's move with its input common mode, worst of the zero and outer codes (design review R20, R29) | at most 0.1 | 0.2026 | %/mV | ff_lowv_hot_rcworst speed=1 | 0.02763 | 0.2026 | missed on the schematic |

Beside the tables, from the same run's logs: corrected ramp error 0.71-1.26
LSB at 40 MS/s and 0.67-0.80 LSB at 10 MS/s; stage gains 1.805-1.935 over
stages 1-3, both modes; supply current 3.24-3.85 mA at 40 MS/s and
1.26-1.44 mA at 10 MS/s. The adc run at tt, 10 MS/s stopped on gear and ran
through on its trap rerun, as the bench's output says.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make adc     # the main job: the whole converter on the 96-conversion ramp at tt, 40 MS/s
    make test    # pytest, then `signoff run` on every configuration in signoff/

Other targets: `make stage` (stage-1 residue transfer, G, output common mode,
settling and current, both modes), `make lut` (the inverse tables of stages 1
to 3 at tt in both modes, written to build/lut/), `make mc` (50 fixed-seed
mismatch samples of the stage-1 amplifier and comparator offsets, both modes),
`make gds` (stage 1's core drawn into build/layout/), `make extract` (its
extracted netlist with identical pieces written once with a multiplier,
which the converter's benches simulate), `make layout` (the drawn core's sign-off, stage1.toml) and
`make layout-png` (the picture in doc/). Every simulation goes through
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

## Benches

| Bench | Kind | Prints | Runs and run time (CI run of d25990c) |
|---|---|---|---|
| adc | command (kudrel.adc) | stage 1-3 block runs with forced decisions for the tables, and beside them the whole converter on the 96-conversion ramp from a power-up; the correction RTL in Icarus: raw and corrected codes, max_err_lsb, raw_err_lsb, idd_ma, stage gains | 6 runs, up to 32.5 min each: converter transient 28-32 min, block runs 13-19 min beside it |
| settle | deck + kudrel.settle | stage-1 transfer points, G, output common mode, settling error 10 ns into the amplify phase, current; real clock generator and kudrel_stage2 load | 1 run, 15.2 min |
| amp_offset | deck | stage-1 amplifier input-referred offset, G and output common mode (50 seeded samples) | 306 runs, under 0.1 min each; 16 at the crossings; 300 in stage1.toml, up to 0.2 min |
| comp_offset | deck | comparator trip point minus +Vref/4, one tracking transient (50 seeded samples) | 300 runs, up to 0.5 min each |
| comp | deck | decision delay at 5 mV overdrive, input capacitance, current, the preamplifier cascodes' saturation margin | 1 run, 0.6 min; 8 at the crossings, up to 0.9 min |
| flash | deck | the flash over +/-Vref: codes seen, each threshold's error | 6 runs, up to 1.6 min |
| clkgen | deck | non-overlap gaps, early leads, edges, skew, current | 3 runs, up to 0.6 min; 8 at the crossings, up to 0.9 min |
| replica_pm | command (kudrel.replica_pm) | each core's replica loop and the bias generator's VTCM loop opened in a bench copy and measured by double injection: phase margin, crossover, DC gain | 6 runs, under 0.2 min; 16 at the crossings |
| gain_cm | deck | stage-1 G at vcm -/+ 15 mV, zero and outer codes | 6 runs, up to 0.8 min; 16 at the crossings, up to 0.8 min |
| powerup | deck + kudrel.powerup | power-up from 0 V, SPEED down and up: common-mode error and settling times | 6 runs, up to 12.4 min |
| gain_modes | deck | stage-1 G in both modes from one deck | 3 runs, up to 8.0 min |
| lut | command (kudrel.lut) | the tables for reading (make lut), stage gains; no row uses it | not run in CI |

The whole CI run took 60 min: crossed.toml 3.4 min, kudrel.toml 51 min,
stage1.toml 4.6 min, pytest 4 s. Summed over the runs it used about 9.0 CPU
hours: the adc runs 4.6 (transients 3.0, block runs 1.6), comp_offset 1.2,
powerup 0.9, the stage-1 amplifier offset samples 1.0 (0.4 in kudrel.toml,
0.6 in stage1.toml), the rest 1.3. Run times are wall-clock, up to eight
runs at a time on 8 cores, one ngspice thread each. The budget is 40 min
and 5 CPU hours (ci_time on signoff/pending, doc/notes/ci-run-time.md).

## Layout of the repository

| Folder | Holds |
|---|---|
| design/ | one `.subckt` a file: leaves kudrel_core1/2/3, kudrel_comp, kudrel_ladder, kudrel_clkgen, kudrel_bias; parents kudrel_stage1/2/3, kudrel_flash, kudrel_adc. Ports and phases: doc/ports.md |
| rtl/ | kudrel_pkg, kudrel_align, kudrel_tables, kudrel_interp, kudrel_correct (synthesisable SystemVerilog) |
| bench/ | ngspice decks and the Icarus bench of the correction |
| kudrel/ | Python: ngspice runs and raw files, the adc and lut command benches, tables, codes, the bit-exact correction reference |
| tests/ | pytest on signals whose answers are known, and the RTL against the reference |
| signoff/ | kudrel.toml (cells, benches, the project's rows), stage1.toml (the drawn core), crossed.toml (the crossed corners), the locked limits, pending |
| layout/ | core1.py (stage 1's core drawn with klayout.db), merge.py (its extracted netlist with identical pieces written once with a multiplier), png.py |
| doc/ | design_review.rst (the review table), crossings.md, layout.md, ports.md, notes/ (each design failure met: cause and fix) |
