# kudrel

kudrel is a 7-bit, 40 MS/s pipeline ADC IP on IHP SG13G2 at 1.2 V for the
equalizer-adaptation and eye-monitor path of an optical-link receiver. Five
1.5-bit stages with open-loop, resistor-loaded residue amplifiers and a 2-bit
flash feed a SystemVerilog correction that inverts stages 1 to 3 through
per-decision look-up tables; a SPEED pin selects 40 MS/s or a 10 MS/s mode at
quarter bias, each with its own table bank. Full scale is 0.8 V peak-to-peak
differential at a 0.5 V common mode; DOUT is a saturating 10-bit word in units
of LSB/4 with an over-range flag.

This is the first cut: every block is on transistors, and the whole converter
converts the specification's ramp within 2 LSB at every corner in both modes,
on the schematic (stage 1 is not drawn yet). What is not met or not built yet is listed in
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

From the CI run of commit 7b0e746 (`bash .ci/run` on a clean clone,
2026-12-20, signoff 1.6c, 34 min on 8 cores): signoff's spec/table.md as it
wrote it. The run ended **SIGNOFF OPEN**: all that failed is on
signoff/pending; nothing is signed off yet. Every row ran on the schematic: the
rows that the specification wants extracted (ramp40, ramp10, amp_offset,
settle) are not met until stage 1 is drawn, whatever the table says.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Corrected SNDR at 40 MS/s, model with this corner's tables, -1 dBFS sine near 4.9 MHz | at least 38 |  | dB |  |  |  | not measured |
| Corrected SNDR at 10 MS/s, model with this corner's tables, -1 dBFS sine near 1.2 MHz | at least 38 |  | dB |  |  |  | not measured |
| Whole ADC in transistors, stage 1 extracted: worst corrected ramp code from best-fit line, 40 MS/s | at most 2 | 0.8417 | LSB | ss_cold speed=1 | 0.6534 | 0.8417 | met on the schematic |
| Whole ADC in transistors, stage 1 extracted: worst corrected ramp code from best-fit line, 10 MS/s | at most 2 | 0.7012 | LSB | ff_hot speed=0 | 0.6557 | 0.7012 | met on the schematic |
| Model against the transistor ramp's corrected codes, rms, 40 MS/s | at most 0.7 |  | LSB |  |  |  | not measured |
| Model against the transistor ramp's corrected codes, rms, 10 MS/s | at most 0.7 |  | LSB |  |  |  | not measured |
| Stage-1 amplifier input-referred offset, 3 sigma about the mean, extracted, both modes | at least -15, at most 15 | 12.006 | mV | ff_hot speed=1, 3sigma of 50 samples | -11.869 | 12.006 | met on the schematic |
| Comparator offset from its +Vref/4 threshold, 3 sigma about the mean, schematic, both modes | at least -50, at most 50 | 18.659 | mV | ff_hot speed=1, 3sigma of 50 samples | -13.279 | 18.659 | met on the schematic |
| Stage-1 residue error 10 ns into the amplify phase, 40 MS/s, extracted | at most 3 | 1.7198 | mV | ss_cold speed=1 | 1.7198 | 1.7198 | met on the schematic |
| Converter supply current averaged over the ramp, 40 MS/s | at most 6 | 2.7711 | mA | tt speed=1 | 2.7711 | 2.7711 | met on the schematic |
| Converter supply current averaged over the ramp, 10 MS/s | at most 2 | 0.8368 | mA | tt speed=0 | 0.8368 | 0.8368 | met on the schematic |
| Correction logic in sg13g2_stdcell, worst setup slack at 40 MHz over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Correction logic in sg13g2_stdcell, worst hold slack over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Correction logic layout, violations left by the kit's DRC deck | at most 0 |  | count |  |  |  | not measured |
| Corrected SNDR at 40 MS/s, stretch | at least 41 |  | dB |  |  |  | not measured (stretch) |
| Corrected SFDR, both modes, stretch | at least 50 |  | dB |  |  |  | not measured (stretch) |
| Whole ADC in transistors at the typical corner: worst corrected ramp code from best-fit line, 40 MS/s (first cut, schematic) | at most 2 | 0.6867 | LSB | tt speed=1 | 0.6867 | 0.6867 | met on the schematic |
| Lowest stage gain of stages 1-3 over their decisions, from the adc bench's block runs (design review R2, R3) | at least 1.88 | 1.8347 |  | ss_cold speed=1 | 1.8347 | 1.9762 | missed on the schematic |
| Highest stage gain of stages 1-3 over their decisions, from the adc bench's block runs (design review R2, R3) | at most 1.96 | 1.9946 |  | ff_hot speed=1 | 1.8583 | 1.9946 | missed on the schematic |
| Flash codes 0-3 all seen with its input swept over +/-Vref (design review R5; on the converter's ramp the outer codes need G = 2, see doc/design-review.md) | at least 4 | 4 |  | tt speed=1 | 4 | 4 | met on the schematic |
| Stage-1 output common mode, settle bench (design review R1) | at least 480, at most 520 | 503.28 | mV | tt speed=1 | 496.8 | 503.28 | met on the schematic |
| Comparator mean threshold error over seeded samples (design review R5) | at least -10, at most 10 | 2.69 | mV | ff_hot speed=1, mean of 50 samples | 0.55 | 2.69 | met on the schematic |
| Comparator decision delay after the sampling instant, 5 mV overdrive (budget: decision delay) | at most 0.6 | 0.555 | ns | ss_cold speed=1 | 0.555 | 0.555 | met on the schematic |
| Non-overlap gap from P1 falling to P2 rising | at least 0.3, at most 0.8 | 0.34972 | ns | ff_hot | 0.34972 | 0.69781 | met on the schematic |
| Non-overlap gap from P2 falling to P1 rising | at least 0.3, at most 0.8 | 0.3497 | ns | ff_hot | 0.3497 | 0.69768 | met on the schematic |
| Replica-bias loop phase margin, stage 1 (budget: replica loop) | at least 60 | 78.047 | deg | ss_cold speed=1 | 78.047 | 84.014 | met on the schematic |
| Stages 1-2 output common mode after VDD ramps from 0 V with no initial state (second review, case 2) | at most 20 | 13.511 | mV | ff_hot | 7.815 | 13.511 | met on the schematic |
| Output common mode settled within 5 mV after SPEED falls (budget: mode change <= 2 us) | at most 2 | 0.5002 | us | ff_hot | 0.4003 | 0.5002 | met on the schematic |
| Output common mode settled within 5 mV after SPEED rises (budget: mode change <= 2 us) | at most 2 | 0.3004 | us | ss_cold | 0.3002 | 0.3004 | met on the schematic |
| Stage-1 G at 10 MS/s against 40 MS/s, one deck (second review, case 1; budget: same G within 1 %) | at least -1, at most 1 | 4.6884 | % | ss_cold | -4.0997 | 4.6884 | missed on the schematic |

Beside the table, from the same run's logs: raw (uncorrected) ramp error
0.95-2.10 LSB, corrected 0.65-0.84 LSB; stage gains 1.907-1.929 at tt,
40 MS/s and 1.933-1.954 at 10 MS/s; stage-1 G moves +1.06 % between modes
at tt (gain_modes).

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make adc     # the main job: the whole converter on the 96-conversion ramp at tt, 40 MS/s
    make test    # pytest, then `signoff run signoff/kudrel.toml`

Other targets: `make stage` (stage-1 residue transfer, G, output common mode,
settling and current, both modes), `make lut` (the inverse tables of stages 1
to 3 at tt in both modes, written to build/lut/), `make mc` (50 fixed-seed
mismatch samples of the stage-1 amplifier and comparator offsets, both modes).
Every simulation goes through `signoff sim`, one bench at a time; results and
logs land in build/.

Tools the project needs:

- `signoff`, the project's sign-off tool. `signoff run signoff/kudrel.toml`
  compares every row of the specification; its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
  is on signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (PSP and r3_cmc compiled
  models), Icarus Verilog 13, GNU make, Python 3 with numpy and pytest
  (`requirements.txt`; the make targets install them). `make test` prints
pytest's captured output, among it the count of mismatches between the RTL
and the Python reference.

## Benches

| Bench | Kind | Prints | Run time (CI run) |
|---|---|---|---|
| adc | command (kudrel.adc) | stage 1-3 block runs with forced decisions for the tables, the whole converter on the 96-conversion ramp from a power-up, the correction RTL in Icarus: raw and corrected codes, max_err_lsb, raw_err_lsb, idd_ma, stage gains g_min, g_max | 6 runs, 883-1054 s each (block runs 224-308 s, converter transient 650-755 s) |
| settle | deck | stage-1 transfer points, G, output common mode, settling error 10 ns into the amplify phase, current; real clock generator and kudrel_stage2 load | 6 runs, 219-398 s |
| amp_offset | deck | stage-1 amplifier input-referred offset (50 seeded samples) | 300 runs, 1-4 s |
| comp_offset | deck | comparator trip point minus +Vref/4, coarse then fine staircase (50 seeded samples) | 300 runs, 7-24 s |
| comp | deck | decision delay at 5 mV overdrive, threshold error, input capacitance, current | 1 run, 44 s |
| flash | deck | the flash over +/-Vref: codes seen, each threshold's error | 6 runs, 83-197 s |
| clkgen | deck | non-overlap gaps, early leads, edges, skew, current | 3 runs, 27-32 s |
| replica_pm | deck | replica-bias loop phase margin and crossover | 6 runs, about 1 s |
| powerup | deck + kudrel.powerup | power-up from 0 V, SPEED down and up: common-mode error and settling times | 3 runs, 412-430 s |
| gain_modes | deck | stage-1 G in both modes from one deck | 3 runs, 93-162 s |
| lut | command (kudrel.lut) | the tables for reading (make lut), stage gains; no row uses it, so signoff run skips it | not run in CI |

Run times are wall-clock per run in the CI run above, eight runs at a time on
8 cores, one ngspice thread each. pytest took under 1 s.

## Layout of the repository

| Folder | Holds |
|---|---|
| design/ | one `.subckt` a file: leaves kudrel_core1/2/3, kudrel_comp, kudrel_ladder, kudrel_clkgen, kudrel_bias; parents kudrel_stage1/2/3, kudrel_flash, kudrel_adc. Ports and phases: doc/ports.md |
| rtl/ | kudrel_pkg, kudrel_align, kudrel_tables, kudrel_interp, kudrel_correct (synthesisable SystemVerilog) |
| bench/ | ngspice decks and the Icarus bench of the correction |
| kudrel/ | Python: ngspice runs and raw files, the adc and lut command benches, tables, codes, the bit-exact correction reference |
| tests/ | pytest on signals whose answers are known, and the RTL against the reference |
| signoff/ | kudrel.toml (cells, benches, the project's rows), the locked limits, pending |
| doc/ | design-review.md (the review table), ports.md, notes/ (each design failure met: cause and fix) |
