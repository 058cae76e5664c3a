# core1: settling error above 3 mV at ff_hot and the hot crossings

Block: kudrel_core1 (drawn, extracted) on its stage-2 load, bench/settle.sp
with kudrel.settle, 40 MS/s.

## Symptom

The settle row holds the stage-1 residue within 3 mV of its final value
10 ns into the amplify phase at ss_cold, the corner that the specification
names for settling (2.934 mV in the CI runs of commits a6febcd and d25990c).
The same bench at the eight crossings, `signoff sim signoff/crossed.toml
settle --at speed=1` with crossed.toml of commit b87b6bb (the design of
commit d25990c), gave:

| Crossing | err_mv | x = -0.4 V | x = +0.4 V | G | drift after the final value, x = -0.4 V |
|---|---|---|---|---|---|
| ss_hot_rcbest | 2.873 | 2.873 | 2.450 | 1.779 | 0.113 mV |
| ff_lowv_hot_rcworst | 5.637 | 5.637 | 3.929 | 1.970 | 0.843 mV |
| ff_cold_rcworst | 3.902 | 3.902 | 2.324 | 1.938 | 0.280 mV |
| ss_cold_rcbest | 0.956 | 0.956 | 0.664 | 1.742 | -0.107 mV |
| sf_cold | 1.570 | 1.570 | 1.134 | 1.839 | -0.094 mV |
| sf_hot | 4.124 | 4.124 | 3.116 | 1.861 | 0.453 mV |
| fs_cold | 1.508 | 1.508 | 1.160 | 1.840 | -0.117 mV |
| fs_hot | 4.037 | 4.037 | 3.127 | 1.892 | 0.325 mV |

Four crossings are above 3 mV: the three at 85 C with typical or worst
passives, and ff at 1.32 V, 0 C with worst passives.

The locked corners other than ss_cold, which the settle row does not run,
gave (`signoff sim signoff/kudrel.toml settle --corner tt,ff_hot --at
speed=1` on commit b87b6bb): tt 2.803 mV (G 1.862) and ff_hot 3.718 mV
(G 1.839, x = +0.4 V 2.569 mV, drift after the final value 1.128 mV). So
the design misses 3 mV at ff_hot too, a locked corner, though the row,
judged at the slow corner as the specification sets it, is met.

## Cause (reading of the figures, not yet shown by a run)

The error grows with temperature and with the passives' worst case, and
falls with the passives' best case at either temperature. That is the
signature of the output's own time constant, the load resistors against the
output capacitance, rather than of the pair's transconductance: rppd rises
with temperature (+170 ppm/K) and at rcworst, and the MIM capacitance of
the next stage rises at rcworst. The larger gain at the fast hot crossings
adds a larger residue step to settle (G 1.97 at ff_lowv_hot_rcworst).

## Fix

Not made in this session. Settling at a hot crossing needs a shorter output
time constant (lower load resistance at a higher bias current, or less
capacitance on the outputs), which trades against the gain window, the
headroom at 1.08 V and the current budget. The cases are listed on
signoff/pending (settle_hot) and not kept as rows: the held settling runs
take about 15 to 20 minutes each, and nine of them (ff_hot and the eight
crossings) would add some 3 CPU hours to every CI run.
