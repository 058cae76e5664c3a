# core1: settling misses on Magic's netlist of the drawn core

Block: kudrel_core1 (drawn, extracted) on its stage-2 load, bench/settle.sp
with kudrel.settle, ss_cold, 40 MS/s.

## Symptom

The settle row read 2.93 mV at ss_cold on the netlist that the benches
simulated, which layout/merge.py made from Magic's by writing each device's
pieces as one multi-finger device (ng = the number of pieces). Magic's own
netlist gave 4.60 mV at x = -0.4 V. The +0.4 V held run converted +0.3 V
first, so stage 2's capacitors never started from the opposite full-scale
DAC state there.

## Cause

Two faults in the benches hid one in the circuit.

- The merged view is not the extracted circuit. PSP given one device with
  ng pieces loads and gains differently from the separate one-finger pieces
  of the layout. A test pair of three 10 um pieces at tt showed the same DC
  current and a 1.6 % lower gate capacitance as one ng = 3 device, and the
  same figures as three pieces written once with m = 3.
- The +0.4 V step was held after +0.3 V, the easier of the two full-scale
  steps.
- The circuit: the residue settles on one time constant, the load resistors
  against the outputs' capacitance. An AC run of the drawn core in its
  sampling phase at ss_cold (scratch deck, outputs driven differentially)
  put 472 fF on each output against 4.49 k: stage 2 and its comparators
  184 fF, the bench's wire load 30 fF, the core's output wiring 40 fF and
  its devices 218 fF (sinks about 84, cross-coupled neutralisation devices
  about 78, of it 50 fF of well junction, pair 22, load resistors about 28).

## Fix

- layout/merge.py writes each set of pieces that are the same in every node
  and parameter once with the multiplier m (314 pieces, 131 instances). The
  settle bench at ss_cold, 40 MS/s gives the same figures on that view and
  on Magic's netlist, to the last printed digit (err_m400_mv 4.5995,
  err_p400_mv 5.0857, g 1.8035; `signoff sim ... settle --corner ss_cold
  --at speed=1` on kudrel.toml and on a copy pointing at Magic's netlist).
- The settle bench holds +0.4 V right after a -0.4 V conversion, and the
  project row settle_rise holds that step to 3 mV on its own.
- The loads fall from 5.95 k to 4.47 k at 40 MS/s (XRLP1, XRLN1 34.36 um)
  and the degeneration from 1.58 k to 1.06 k per side (XRS1, XRS2 4.06 um),
  which keeps G. The tails and the pair are unchanged, so the headroom is
  too. The loads carry a third more of each tail's current and the sinks
  less. The replica string follows the loads at 40 MS/s (XRR1 19.60,
  XRR3 49.34 um). At 10 MS/s the load and replica totals stay as they were
  (XRLP2 140.00, XRR2 79.52, XRR4 199.60 um), and XRSX (39.54 um) is
  trimmed for G at 10 MS/s.

## Attempts

Scratch runs on Magic's netlist of the old layout with the resistor
lengths scaled, the +0.4 V held run alone, ss_cold, 40 MS/s:

| Loads | Degeneration | err at +0.4 V | Final residue |
|---|---|---|---|
| as drawn | as drawn | 5.09 mV | 361.35 mV |
| x0.80 | x0.81 | 2.35 mV | 349.59 mV |
| x0.80 | x0.76 | 2.24 mV | 359.61 mV |
| x0.75 | x0.69 | 1.67 mV | 361.16 mV |
| x0.70 | x0.71 | 1.37 mV | 342.07 mV |
| x0.70 | x0.62 | 1.18 mV | 362.97 mV |

The drawn core with the loads at x0.75 and the degeneration at x0.69
(DRC and LVS clean) gave err_m400_mv 1.46 and err_p400_mv 1.66 at
ss_cold, 40 MS/s.

## Gain between modes

Less degeneration makes G follow the pair's gm more. G at 40 MS/s rose
by 2.1 % at tt, 1.4 % at ss_cold and 2.4 % at ff_hot, and the project row
gain_mode_change (G at 10 MS/s against 40 MS/s within 1 %) no longer
holds at tt. gain_modes on the two designs, both on the extracted view:

| Design | tt | ss_cold | ff_hot |
|---|---|---|---|
| before the fix | -0.81 % | +0.92 % | +0.74 % |
| 10 MS/s loads and degeneration scaled with the 40 MS/s ones (XRSX 29.02 um) | -1.52 % | +0.97 % | -1.09 % |
| 10 MS/s totals as before, XRSX 39.74 um | -1.87 % | +0.49 % | -0.52 % |
| 10 MS/s totals as before, XRSX 39.54 um (kept; CI run of commit 8f164b4) | -1.53 % | +0.84 % | -0.18 % |

Runs with the 10 MS/s load and degeneration moved apart (loads x0.75 or
x1.0, degeneration x0.80 to x1.0 of their 10 MS/s totals) fit a linear
model of the figure in the log of both within 0.05 points at ss_cold and
ff_hot. In it the difference between ss_cold and tt moves by only 0.05
points per unit of either log, so no pair of 10 MS/s factors brings the
three corners within 2 points: the difference comes from G at 40 MS/s,
which at ss_cold sits 2.6 % under tt while at 10 MS/s it sits 0.3 %
under (the tails' headroom at 1.08 V, design review R24). XRSX is set so
that ss_cold and ff_hot keep their margin and tt misses.

## Status

Met: in the CI run of commit 8f164b4 the settle row gave 1.67 mV at
ss_cold (1.48 mV at x = -0.4 V), and every row that held before held
again, but gain_mode_change at tt, which is listed on signoff/pending.
output_cm_sigma, already missed, moved from 6.73 to 7.33 mV at ss_cold,
10 MS/s (the earlier design on the same view against the CI run).
