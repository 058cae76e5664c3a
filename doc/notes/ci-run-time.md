# CI: run time above its budget

Block: the whole CI run (`make test`: pytest, then `signoff run` on
crossed.toml, kudrel.toml and stage1.toml).

## Symptom

The CI run of commit a6febcd took 103 min on 8 cores, against the aim of
30 min and the budget of 40 min and 5 CPU hours (architecture, budget table,
"Simulation"). Summed over its runs it used about 15 CPU hours.

## Ledger

Run time of each run from its folder's file times, under the full load of
that CI run (eight runs at a time, the adc runs with two threads each).

| Bench | Runs | CPU hours |
|---|---|---|
| adc, whole-converter transients | 6 | 4.28 |
| adc, block runs for the tables | 6 | 2.25 |
| comp_offset | 300 | 2.61 |
| stage1.toml amp_offset (Magic's netlist) | 300 | 1.54 |
| powerup | 6 | 1.36 |
| amp_offset | 306 | 0.91 |
| gain_modes | 3 | 0.60 |
| crossed.toml (five benches) | 64 | 0.55 |
| settle | 1 | 0.41 |
| flash | 6 | 0.40 |
| gain_cm, clkgen, comp, replica_pm | 16 | 0.19 |

## Cause

- The whole converter is 1037 PSP transistors, 158 rppd resistors (the kit's
  r3_cmc model) and 95 MIM capacitors. Device evaluation takes 84 to 90 % of
  ngspice's time (rusage), about 17 ms a Newton iteration and 4.6 iterations
  an accepted time point.
- A period costs about 210 accepted time points at either rate. About 150 of
  them fall in the 1.5 ns after each clock edge, where the clock generator,
  the switches and the latches switch in turn. The maximum step (T/50) sets
  the rest. A 40 MS/s transient is 142 periods (42 of warm-up, 96 of ramp,
  4 to flush), about 30,400 time points and 45 min under CI's load; alone on
  the machine a period took 16.6 s.
- The adc runs alone, block runs included, took about 6.5 CPU hours in the
  CI run of commit a6febcd and 4.6 in that of commit d25990c, on a less
  loaded machine: most of the whole budget or more. The specification's
  rows want the converter in transistors at three corners in both modes.
- comp_offset, flash and amp_offset held a fixed maximum step (0.2 ns,
  0.2 ns, 50 ps) that at 10 MS/s forced four times the points a period that
  40 MS/s needed.

## Attempts

1. First cut (doc/notes/adc-transient-run-time.md): reltol 1e-3 and KLU in
   the ramp deck, 936 s to 776 s for the first cut's ramp. KLU was dropped
   once the references had their 10 ohm (doc/notes/adc-decks-klu-with-source-impedances.md).
2. Second cut (doc/notes/adc-second-cut-run-time.md): block runs and
   transient side by side, and the extracted core 1 merged to 84 devices
   (135 s against 160 s on an 8-period cut). CI of commit a6febcd: 103 min.
3. This session, each against hand reruns of that CI run's decks:
   - Adopted: the maximum step follows the period. comp_offset T/100 (24
     seeded samples at three corners, both modes: the same trip points
     within 0.02 mV; one ss_cold sample at 10 MS/s ran in 28 s against 49 s
     with the old step, on the same lightly loaded machine), flash T/100
     (the same codes; 170 s at 10 MS/s against 311 s in the CI run),
     amp_offset per/500 (nine samples at 10 MS/s: g within 0.004 %, vocm
     within 0.012 mV; 4.5 s against 14 s in the CI run). In that CI run the
     10 MS/s runs of these benches took 1.72 (comp_offset), 0.62 and 1.04
     (amp_offset, kudrel.toml and stage1.toml) and 0.26 CPU hours (flash);
     the change should save about 1.5 of them (estimate), which the final
     CI run shows.
   - Not adopted: a warm-up with the clock held (tt, 40 MS/s, 1 us with
     CLK low, then clocked). The loops reach their values with the clock
     held (VCTRL 529.24 mV against 529.20 mV clocked at 1 us), but the first
     clock edges kick VTCM down by 6 mV and VCTRL up by 10 mV, and 24
     periods later core 1's VCTRL was still 0.26 mV and its output common
     mode 0.57 mV from the clocked run's final values, no better than the
     clocked warm-up at 1 us. So the warm-up stays clocked.
   - Not adopted: gain_modes with a maximum step of per/100 instead of
     0.2 ns (749 s against 731 s, tt; g40 1.88065 against 1.88056).
   - Not adopted: settle with a maximum step of per/100 instead of per/500.
     It ran in 1088 s against 1466 s, but err_mv moved from 2.934 to
     2.882 mV (ss_cold, 40 MS/s): the larger step reads the residue less
     accurately, so the finer step stays.

## Status

The CI run of commit d25990c, with the adopted steps, took 60 min and about
9.0 CPU hours (crossed.toml 3.4 min, kudrel.toml 51 min, stage1.toml
4.6 min): the adc runs 4.6 CPU hours (transients up to 32.5 min), comp_offset
1.2, the amplifier-offset samples 1.0, powerup 0.9, the rest 1.3. The
machine was less loaded than in the run of commit a6febcd: benches that did
not change ran in 0.6 to 0.7 of their earlier time (settle 15.2 min against
24.5, powerup up to 12.4 min against 18.7, the 40 MS/s comparator-offset
runs 15.4 s against 21.4 s on average). Against that, the 10 MS/s runs of
the four changed benches fell to 0.26 to 0.34 of their earlier time
(comp_offset 13.9 s against 41.2 s, amp_offset 4.2 s against 14.5 s,
stage1.toml's 6.5 s against 25.0 s, flash 93 s against 317 s), so the
steps saved about 1.3 CPU hours at this run's load.

ci_time stays on signoff/pending. The six converter transients and their
block runs take nearly the whole 5 CPU hours by themselves (4.6 here).
