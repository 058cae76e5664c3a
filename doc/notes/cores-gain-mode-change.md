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
