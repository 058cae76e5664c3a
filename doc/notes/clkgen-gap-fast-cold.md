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
| 4 kohm (l 7.5 um) in the delay inverters | 0.405-0.412 ns | 0.746-0.761 ns | too close to 0.8 ns |
| 2 kohm (0.5 um by 4 um) in the delay inverters, commit e354ca1 | 0.347-0.353 ns | 0.701-0.716 ns | gaps met; comparator offset search broken |
| 3.5 kohm (0.5 um by 6.5 um) in each NAND's pull-down, commit feb8816 | 0.363-0.369 ns | 0.718-0.732 ns | gaps met; comparator phases kept |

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

### Third attempt: the resistor before the split

The delay inverter delays P1 alone, so any change there moves P1 against
P1E. The NAND output N1 comes before the split: its falling edge, which
only P2B rising can cause, starts both P1E and P1 rising. A 3.5 kohm rppd
between N1 and the NAND's NMOS stack therefore delays both phases' rising
edges by the same time, and leaves the falling edges (the sampling instant
and the lead) alone, since N1 rises through the PMOS. Side 2 has the same
resistor in NAND2. The delay is mostly an RC, the resistor into the Z
inverter's gate, so it spreads less than a gate delay does: it added
72 ps at ff_cold_rcworst, 64 ps at ss_hot_rcbest, 69 ps at tt, 85 ps at
ss_cold and 56 ps at ff_hot, a spread of 1.5x against the gate delays'
2.3x. That leaves 63 ps of margin at the lower limit and 68 ps at the
upper one.

`signoff sim signoff/crossed.toml clkgen` on commit feb8816 gave gaps of
0.363 ns (ff_cold_rcworst) to 0.732 ns (ss_hot_rcbest), against 0.291 and
0.668 ns on commit a9958b8. At the locked corners
(`signoff sim signoff/kudrel.toml clkgen`) the gaps are 0.494/0.485 ns
(tt), 0.725/0.711 ns (ss_cold) and 0.383/0.377 ns (ff_hot), against
0.425/0.416, 0.639/0.625 and 0.327/0.320 ns before.

The comparator sees P1, P1B, P1E and P1EB. The bench clkgen prints their
edge times, here from the bench clock source's edge, before (a9958b8) and
after (feb8816):

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| P1E rising | 821 -> 892 ps | 1221 -> 1313 ps | 619 -> 674 ps |
| P1 rising | 998 -> 1068 ps | 1472 -> 1562 ps | 767 -> 821 ps |
| P1E rising to P1 rising | 176.8 -> 176.0 ps | 250.9 -> 249.3 ps | 147.9 -> 147.3 ps |
| P1E falling (sampling instant) | 310 -> 311 ps | 458 -> 463 ps | 235 -> 233 ps |
| lead, P1E falling to P1 falling | 209 -> 209 ps | 289 -> 289 ps | 166 -> 166 ps |
| P1EB falling, 10-90 % | 172 -> 176 ps | 252 -> 254 ps | 140 -> 144 ps |

The other 10-90 % edges of the four phases change by 1 ps at most, and the
skew of a phase against its complement by 1 ps. The order of the
comparator's edges is unchanged, and tracking starts 55-90 ps later in a
period of 25 or 100 ns.

The comparator's figures follow (same commits, same seeds):

| Run | Before (a9958b8) | After (feb8816) |
|---|---|---|
| comp, tt, 40 MS/s, tdec_ns | 0.368 | 0.369 |
| comp, ss_cold, 40 MS/s, tdec_ns | 0.752 | 0.752 |
| comp, ff_hot, 40 MS/s, tdec_ns | 0.219 | 0.218 |
| comp_offset, ff_hot, 10 MS/s, 12 samples, trip points found | 12 | 12 |
| the same, 3 sigma (worst of mean +/- 3 sigma) and mean | 16.9 mV, 0.92 mV | 14.4 mV, 1.92 mV |
| comp_offset, ss_cold, 40 MS/s, 12 samples, trip points found | 12 | 12 |
| the same, 3 sigma and mean | -19.4 mV, -3.46 mV | -16.5 mV, -2.00 mV |

The comp runs were `signoff sim signoff/kudrel.toml comp --corner
tt,ss_cold,ff_hot --at speed=1`, the offset runs `signoff sim
signoff/kudrel.toml comp_offset --corner ff_hot --at speed=0 --samples 12`
and the same at ss_cold, speed=1. The offsets before and after are not the
same draws: the two new resistors take mismatch draws ahead of the
comparator, so each sample's comparator is a different one. To compare like
with like, each sample's deck of the run after the change was rerun in
ngspice with the resistors still in the netlist but moved out of the
circuit (both ends on VSS) and the NANDs wired as before. That is the old
clock generator with the new draws. At ff_hot, 10 MS/s, the trip points of
all 12 samples agree with the new generator's within 0.002 mV. At ss_cold,
40 MS/s, 11 agree within 0.003 mV and one differs by 0.5 mV, one step of
the search's limit cycle (-5.25 mV old, -5.75 mV new). The threshold
therefore does not follow the change. These paired decks ran in a scratch
folder and are not committed.

With 50 samples at ff_hot, 10 MS/s (`signoff sim signoff/kudrel.toml
comp_offset --corner ff_hot --at speed=0 --samples 50` on commit feb8816),
every sample found its trip point: 3 sigma 12.7 mV, mean 1.60 mV. The CI
run of commit 6fd5c18, with the 2 kohm generator, found none in 34 of its
50 samples there. The other corners and modes, 12 samples each, also found
every trip point:

| comp_offset, 12 samples, commit feb8816 | 3 sigma | Mean |
|---|---|---|
| tt, 40 MS/s | 16.6 mV | 0.17 mV |
| tt, 10 MS/s | 11.5 mV | 0.08 mV |
| ss_cold, 10 MS/s | -11.2 mV | -0.17 mV |
| ff_hot, 40 MS/s | 23.6 mV | 4.01 mV |

At ff_hot, 40 MS/s, the paired rerun with the old generator agrees within
0.004 mV in 10 samples, but samples 1 and 7 moved by +1.0 and +1.5 mV
(-2.24 to -1.24 mV, 6.76 to 8.26 mV). Both samples, rerun at reltol 1e-4
with every decision printed, take the same search path and end at the same
trip point with either generator (-2.24 and +5.75 mV). The move is the
bench's reltol of 1e-3, which was checked only at tt and ss_cold at
40 MS/s; at ff_hot it can shift a trip point by a few search steps. The
old generator's 3 sigma and mean on the same draws are 23.4 mV and
3.80 mV.

## Status

The third attempt (commit feb8816) meets clock_gap12 and clock_gap21 at
the eight crossings and the three corners, and the comparator's phases,
delay and trip points stay as they were. comp_offset ran with 50 samples
only at ff_hot, 10 MS/s, and with 12 at the other corners and modes.
Each phase now rises 55-90 ps later and stays high that much less, out of
12.5 or 50 ns. settle (`signoff sim signoff/kudrel.toml settle --corner
ss_cold --at speed=1` on commit feb8816) gives 4.10 mV, as before the
change (4.10 mV on the design of commit a77d8ad). powerup and the adc bench
have not been rerun.
