# clkgen: non-overlap gap below its window at ff, 1.32 V, 0 C

Block: kudrel_clkgen in bench clkgen, on the converter's phase loads.

## Symptom

The CI run of commit abe46a6 missed clock_gap12 and clock_gap21 at the
crossing ff_cold_rcworst, with 0.297 and 0.291 ns against the 0.3-0.8 ns
window. A rerun of all eight crossings
(`signoff sim signoff/crossed.toml clkgen`) gave gaps from 0.291 ns there
to 0.668 ns at ss_hot_rcbest. The three locked corners passed.

## Cause

The gap is made of gate delays only: NAND, Z, the falling edge of the delay
inverter D, and the main driver. Those spread by 2.3x from the fastest
crossing to the slowest, against a window of 2.67x. The fastest crossing
(ff, 1.32 V, 0 C) is faster than ff_hot, so the window had no room left at
its lower end.

## Attempts

A resistor (rppd) between each delay inverter's NMOS and its output D1 or D2
slows only the falling edge of D, which is in the gap, while the rising edge,
which sets the early lead, stays as it was.

| Attempt | Gap at ff_cold_rcworst | Gap at ss_hot_rcbest | Result |
|---|---|---|---|
| 4 kohm (l 7.5 um) | 0.405-0.412 ns | 0.746-0.761 ns | too close to 0.8 ns |
| 2 kohm (0.5 um by 4 um), commit e354ca1 | 0.347-0.353 ns | 0.701-0.716 ns | gaps met; comparator offset search broken |

With 2 kohm the locked corners gave 0.476/0.466 ns (tt), 0.705/0.690 ns
(ss_cold) and 0.371/0.364 ns (ff_hot) (`signoff sim signoff/kudrel.toml
clkgen`), and the CI run of commit 6fd5c18 met clock_gap12 and clock_gap21
at every crossing. The same CI run found the comparator offset search
without a trip point in 38 of its 300 runs, 34 of them at ff_hot, 10 MS/s:
the last four decisions all negative at x = Vref/4 + 5 mV. One of those
samples (ff_hot, 10 MS/s, sample 10) finds its trip point at +9.25 mV with
the clock generator before the change, with or without the comparator's
operating-point hint, and none with it: the later falling edge of D moves
the phases that the comparator's switches follow, and the threshold with
them (doc/notes/comp-decision-delay-second-cut.md found the same
sensitivity of the threshold to the switch timing).

## Status

The change is reverted (the clock generator of commit abe46a6), so the
gaps are 0.297 and 0.291 ns at ff_cold_rcworst again, and the crossing is
listed on signoff/pending. A mend must keep the comparator's phases where
they are, for example a gap taken from the main drivers' own edges rather
than a slower delay inverter, and rerun comp_offset at every corner.
