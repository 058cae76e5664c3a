# Stage gain moves between the two modes

Symptom: bench/gain_modes.sp (stage-1 core on kudrel_stage2, real clock
generator and bias) prints G at 40 and 10 MS/s from one deck. The first-cut
runs gave +1.06 % at tt, +4.69 % at ss_cold and -4.05 % at ff_hot; the plan's
budget is 1 % (second review, case 1; project row gain_mode_change).

Cause: the core scales its loads by 1.95 and its degeneration by 1.84 at
quarter bias, factors chosen at tt from the simulated gm and output
resistances of both modes (a common factor, or exactly 4, moved G by 11 %).
Those output resistances (tail at 0.2 V, sinks, pair) do not scale with the
current in the same way at every corner, so a pair of factors right at tt is
wrong at ss_cold and ff_hot; the same dependence puts G outside 1.88-1.96 at
ss_cold and ff_hot at 40 MS/s (doc/notes/cores-gain-not-resistor-ratio.md).

Fix: not made in this first cut. The next issue (corners) has to make G a
ratio of like resistors again, with more tail headroom or tails whose output
resistance is far above Rs/2 in both modes, before trimming the mode factors.
The row stays on signoff/pending with these figures.

## Second cut

Symptom: with the second-cut amplifier and the drawn stage-1 core, the CI
run of commit 6fd5c18 gave -1.77 % at tt, +0.04 % at ss_cold and -0.88 % at
ff_hot. The three corners span 1.81 points of the 2-point window, all on the
low side at tt. At commit a9958b8 (the clock generator's pull-down reverted
since 6fd5c18) the drawn core gives -1.82 % at tt, and the schematic core
-1.62 %.

Cause: the mode factors (loads x3.72, degeneration x4) left G at 10 MS/s
about 0.9 % low against the middle of the corner spread. The schematic core
shows the same shift, so it belongs to the mode scheme that all three cores
share, not to the drawing. The spread over the corners comes mostly from
ss_cold at 40 MS/s, where G is 2.1 % below tt while at 10 MS/s it is only
0.4 % below. A scratch copy of the schematic core with its top plates
driven from VTCM (ngspice op and AC, a9958b8) puts the amplifier's own
10 MS/s gain 4.70, 4.91 and 3.77 % below its 40 MS/s gain at tt, ss_cold and
ff_hot. There ss_cold is the lowest, so the bench's ss_cold figure is lifted
by a loss in the 40 MS/s amplify phase, most likely the slow settling on
the drawn core's output and top-plate wiring (note "kudrel_core1: settling
on the drawn core").

Fix: XRLP2 and XRLN2 grow from 125.07 to 127.64 um, which takes the 10 MS/s
load from x3.72 to x3.78 of the 40 MS/s load. The replica string and the VCM
string grow with them (XRR2 and XRC2 76.70 um, XRR4 and XRC4 179.44 um) so
that they stay 4 R_L with the tap at 0.7, and the 10 MS/s output common mode
does not move. The degeneration factor stays at x4. In the scratch copy
either knob moved ss_cold by 0.93-0.95 and ff_hot by 1.03-1.07 of its move
at tt, so a mix of the two does not narrow the spread. Cores 2 and 3 take
the same factor (XRLP2 and XRLN2 255.56 and 511.39 um, strings 153.69 and
358.97 um). Their AC copies move G at 10 MS/s by 0.87-0.98 % and their
output common mode by at most 0.16 mV.

The strings of the first attempt (XRR4 and XRC4 179.32 um, from the length
ratio alone) left the end resistance of the rppd heads out and raised the
10 MS/s output common mode by 0.09-0.20 mV. Two trims of XRR4 and XRC4
brought it back below the old value at tt and ss_cold. Attempt 2 changed
only those strings and ran only amp_offset.

Runs, on the drawn core (`make extract`, LVS matched in every run) unless
the netlist column says otherwise:

| Attempt | Netlist | Run | Corner | g40 | g10 | gmode |
|---|---|---|---|---|---|---|
| 0, as merged | extracted, 6fd5c18 | CI | tt | 1.8884 | 1.8550 | -1.77 % |
| 0, as merged | extracted, 6fd5c18 | CI | ss_cold | 1.8478 | 1.8485 | +0.04 % |
| 0, as merged | extracted, 6fd5c18 | CI | ff_hot | 1.8946 | 1.8779 | -0.88 % |
| 0, as merged | extracted, a9958b8 | gain_modes | tt | 1.8883 | 1.8540 | -1.82 % |
| 0, as merged | schematic, a9958b8 | gain_modes | tt | 1.9269 | 1.8956 | -1.62 % |
| 1, loads x3.78, XRR4 179.32 | extracted | gain_modes | tt | 1.8883 | 1.8727 | -0.83 % |
| 1, loads x3.78, XRR4 179.32 | extracted | gain_modes | ss_cold | 1.8478 | 1.8641 | +0.88 % |
| 1, loads x3.78, XRR4 179.32 | extracted | gain_modes | ff_hot | 1.8946 | 1.8976 | +0.16 % |
| 3, XRR4 179.44 (kept) | extracted, b8ca22b | gain_modes | tt | 1.8883 | 1.8726 | -0.83 % |
| 3, XRR4 179.44 (kept) | extracted, b8ca22b | gain_modes | ss_cold | 1.8478 | 1.8641 | +0.88 % |
| 3, XRR4 179.44 (kept) | extracted, b8ca22b | gain_modes | ff_hot | 1.8946 | 1.8976 | +0.15 % |

Each gain_modes row is `signoff sim signoff/kudrel.toml gain_modes --corner
CORNER --at speed=1`. Attempt 1's tt and ss_cold runs still carried the old
core 2 and its ff_hot run the new one. Stage 2 only samples while stage 1
amplifies, so its loads do not reach g40 or g10.

Output common mode at 10 MS/s, amp_offset nominal (`signoff sim
signoff/kudrel.toml amp_offset --corner CORNER --at speed=0 --samples 0`),
extracted core, against 495-505 mV:

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0, a9958b8 | 506.57 mV | 507.56 mV | 493.49 mV |
| 1, XRR4 179.32 | 506.66 mV | 507.65 mV | 493.69 mV |
| 2, XRR4 179.40 | 506.58 mV | 507.57 mV | 493.61 mV |
| 3, XRR4 179.44 (kept) | 506.54 mV | 507.53 mV | 493.57 mV |

At 40 MS/s the strings' extra length sits behind XSWR1 and XSWR3, and the
common mode moved by at most 0.01 mV (503.47, 498.58 and 506.57 mV at tt,
ss_cold and ff_hot). The amp_offset gain at 10 MS/s rose from 1.8594,
1.8487 and 1.8824 to 1.8781, 1.8660 and 1.9029, inside gain_spread's
1.80-1.98.

The replica loop of core 1 gains a little at 10 MS/s with the longer
string. `signoff sim signoff/kudrel.toml replica_pm` gave a phase margin of
61.44 degrees at ss_cold, 10 MS/s, against 61.93 before (row replica_pm, at
least 60). Its other five cases moved by at most 0.6 degrees.

Crossings: gain_modes is no bench of crossed.toml, so two stand-ins were
run. The first is crossed.toml's amp_offset (`signoff sim
signoff/crossed.toml amp_offset --samples 0 --at speed=1,0`, schematic core,
a9958b8 and b8ca22b), whose G is read in both modes at the eight crossings.
Its 10 MS/s gain ranged from 7.48 % below the 40 MS/s gain (ff_cold_rcworst)
to 5.36 % above it (ss_hot_rcbest) before the change, and from 6.59 % below
to 6.53 % above after it. At the three locked corners the same bench moves
from -2.28 to -0.71 % before to -1.30 to +0.22 % after. The second is
gain_modes on kudrel.toml with a locked corner moved in temperature, which
keeps that corner's passives:

| Condition | Command | Before (a9958b8) | After (b8ca22b) |
|---|---|---|---|
| ff, 1.32 V, 0 C, passives best | `--corner ff_hot --at temp=0` | -3.41 % | -2.42 % |
| ss, 1.08 V, 85 C, passives worst | `--corner ss_cold --at temp=85` | +0.80 % | +1.79 % |

The mode factors therefore hold at the three locked corners only. At ff and
1.32 V, going from 85 C to 0 C moves the figure by 2.5 points, more than the
window, which no fixed pair of factors can absorb. The change helps the ff
case at 0 C (-3.41 to -2.42 %) and takes the ss case at 85 C out of the
window (+0.80 to +1.79 %). Neither condition is a row. On crossed.toml's
rows the change lifts the 10 MS/s gain by about 1 % at every crossing.
gain_floor keeps its worst case (1.801 at ss_cold_rcbest, 40 MS/s) with two
values outside instead of three. gain_ceiling keeps its worst case (2.141 at
ff_lowv_hot_rcworst, 40 MS/s), but the four 10 MS/s values above 1.96 rise
by about 0.02 (2.011, 2.073, 2.030 and 2.057 at ss_hot_rcbest,
ff_lowv_hot_rcworst, sf_hot and fs_hot). output_cm moves from 488.44 to
488.50 mV at its worst crossing.

Status: gain_mode_change is met at tt, ss_cold and ff_hot with 0.17 points
to spare at tt and 0.12 at ss_cold. The spread narrows only from 1.81 to
1.71 points, and ss_cold's place in it rests on the slow 40 MS/s settling of
the drawn core. Shorter output and top-plate routes would lift g40 at
ss_cold and move its figure down, so the row has to be run again after any
change to those routes. A mode scheme that holds over the crossings needs a
gain that is a resistor ratio in both modes, as the first cut's fix already
asked. output_cm and output_cm_sigma were missed before and are still
missed. The nominal figures moved by at most 0.08 mV, and the 50-sample
sigma was not run again.
