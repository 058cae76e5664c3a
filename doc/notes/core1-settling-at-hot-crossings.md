# core1: settling error above 3 mV at a hot crossing

Block: kudrel_core1 (drawn, extracted) on its stage-2 load, bench/settle.sp
with kudrel.settle, 40 MS/s.

## Symptom

The settle row holds the stage-1 residue within 3 mV of its final value
10 ns into the amplify phase at ss_cold, the corner that the specification
names for settling. The same bench at the locked corners and the eight
crossings, on the design of commit 115ad38 and the extracted view that
gives Magic's figures (`signoff sim signoff/kudrel.toml settle --corner
CORNER --at speed=1` and `signoff sim signoff/crossed.toml settle --at
speed=1`), gave:

| Corner | err_mv | x = -0.4 V | x = +0.4 V |
|---|---|---|---|
| tt | 1.609 | 1.463 | 1.609 |
| ss_cold | 1.668 | 1.478 | 1.668 |
| ff_hot | 2.351 | 2.192 | 2.351 |
| ss_hot_rcbest | 1.485 | 1.393 | 1.485 |
| ff_lowv_hot_rcworst | 3.701 | 3.281 | 3.701 |
| ff_cold_rcworst | 2.501 | 2.378 | 2.501 |
| ss_cold_rcbest | 0.492 | 0.428 | 0.492 |
| sf_cold | 0.769 | 0.662 | 0.769 |
| sf_hot | 2.610 | 2.278 | 2.610 |
| fs_cold | 0.774 | 0.673 | 0.774 |
| fs_hot | 2.571 | 2.174 | 2.571 |

One crossing is above 3 mV: fast devices at 1.08 V, 85 C, worst passives.

## Cause (reading of the figures, not shown by a run)

The error grows with temperature and with the passives' worst case, and
falls with their best case. That is the signature of the outputs' own time
constant, the load resistors against the output capacitance: rppd rises
with temperature (+170 ppm/K) and at rcworst, and so does the next stage's
MIM capacitance. The fast devices at low supply add the largest G, so a
larger residue step to settle.

## Fix

One attempt: the cut of the loads and the degeneration that mended the
settle row ("core1: settling misses on Magic's netlist of the drawn
core") took ff_lowv_hot_rcworst from 5.64 mV (earlier design, merged view)
to 3.70 mV and ff_hot from 3.72 to 2.35 mV. A further cut of the loads
widens the gain's spread between the modes, which already misses at tt.
The case is listed on signoff/pending (settle_hot) and not kept as a row:
the held settling runs take about 15 to 25 minutes each, and nine of them
would add some 3 CPU hours to every CI run.
