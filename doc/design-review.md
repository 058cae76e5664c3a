# kudrel: the project's design-review table

Two reviews of the plan were made by reading it: the first (findings R1 to
R9, the design review of the plan) and a second one (cases 1 and 2). Each gets
one line here: the test or run that shows it handled, and its status now.
Status words: *handled* (the named run shows it), *measured and missed* (the
run exists and misses; the row is on signoff/pending), *next issue* (not built
yet; on signoff/pending). "The CI run" is `bash .ci/run` on a clean clone of
commit 7b0e746 (2026-12-20, 34 min on 8 cores), whose figures the README's
table gives; every row there ran on the schematic.

## First review (R1 to R9)

| # | Finding | Handled by | Test or run | Status |
|---|---|---|---|---|
| R1 | quarter bias applied twice: one slice at 1/16 current, output CM 0.125 V | no slices; kudrel_bias scales each current once by 1/4; the cores switch their load and degeneration resistors | settle bench prints vocm_mv in both modes; project row output_cm (500 +/- 20 mV) at every corner in both modes | handled: 496.8-503.3 mV at every corner in both modes (the CI run) |
| R2 | off slices move the top-plate divider; G moves 5-15 % between modes | no slices: the same devices stay on in both modes | adc bench prints each stage's G per decision from its block runs (g_min, g_max, within full scale); rows gain_floor, gain_ceiling per mode | handled at tt: stages 1-3 within 1.907-1.929 at 40 MS/s and 1.933-1.954 at 10 MS/s (the CI run); the corners are R3's line |
| R3 | G spreads beyond its window over PVT | option (b): split-tail degeneration, loop gain gm Rs/2 = 6.1, replica-controlled sinks | rows gain_floor and gain_ceiling at every corner | measured and missed: 1.835-1.858 at ss_cold and 1.976-1.995 at ff_hot, 40 MS/s; within the window at 10 MS/s at every corner (the CI run). The MOS output resistances at 0.2 V of tail headroom set G beside the resistors (doc/notes/cores-gain-not-resistor-ratio.md); next issue (corners) |
| R4 | output word and tables clip at full scale | DOUT 10-bit two's complement, LSB/4, saturating, OVR; 17 breakpoints over +/-1.25 Vref with linear extrapolation | tests/test_correct.py and tests/test_rtl.py: +/-Vref, 1.2 FS (OVR, no wrap), saturation at 2 FS, the RTL against the reference on 808 generated samples (0 mismatches); ramp rows | handled |
| R5 | ladder taps read as differential | single-ended taps 0.55/0.45 V (stages) and 0.60/0.50/0.40 V (flash), TP/TN per comparator | comp_offset: mean threshold error over 50 seeded samples, project row comp_threshold (<= 10 mV); flash bench: codes 0-3 and each threshold's error, row flash_codes | handled: mean threshold error 0.55-2.69 mV at every corner and mode (comp_offset, 50 samples each), flash codes 0-3 at every corner and mode (flash bench), both in the CI run. The finding's own test, "flash codes 0-3 all seen on the ramp", cannot hold for G < 2: the stage-5 residue then stays within about +/-G Vref/4, inside the flash's outer thresholds (doc/notes/flash-outer-codes-on-the-ramp.md); the flash bench drives the flash over +/-Vref instead |
| R6 | SNDR blind to sampler dynamics | the sndr bench runs core1 tracking the row's sine; residues compared in mV | sndr bench and its row on residues | next issue (sndr, model) |
| R7 | SNDR budget arithmetic | budget restated in the architecture | datasheet budget table beside measured terms | next issue (datasheet) |
| R8 | simulation and CI time do not add up | one adc run per corner and mode; the first tt run timed before the rest was built | adc bench prints its run times; README lists each bench's time from the CI run | handled for the run times: in the CI run the whole-converter transient took 650-755 s a run (737 s at tt, 40 MS/s; budgets 15 and 30 min), the adc bench with its block runs 883-1054 s, and the whole CI 34 min (budget 90). Before KLU the first timed transient took 1011 s at tt, 40 MS/s. The plan's start is not kept: the operating point does not converge, so the converter powers up from 0 V and warms up 0.5 us (22 conversions at 40 MS/s, 7 at 10 MS/s) instead of starting converged with at most 4 (doc/notes/adc-operating-point.md, doc/notes/adc-transient-run-time.md) |
| R9 | logic larger than budgeted | clock-gated word storage | flow bench: cell count and run time | next issue (flow) |

## Second review (cases 1 and 2)

| # | Case | Shortest simulation that shows it | Result | Status |
|---|---|---|---|---|
| 1 | scaling load and degeneration by exactly 4 at quarter bias moves G (option a: clipping; option b: +7.7 %) | bench/gain_modes.sp: stage-1 G in both modes from one deck (real clock generator, bias, stage-2 load); project row gain_mode_change, within +/-1 % | option (a) dropped. With one common factor the first cut still moved G by 11 %, since the tail's own resistance at 0.2 V is comparable to Rs/2; the loads and the degeneration now switch by separate factors (1.95, 1.84) chosen from simulated gm and output resistances. gain_modes in the CI run: +1.06 % at tt, +4.69 % at ss_cold, -4.10 % at ff_hot (doc/notes/cores-gain-mode-change.md) | still open and listed (gain_mode_change on signoff/pending) |
| 2 | no bench powers up the bias or moves SPEED: a dead or ringing bias could ship | bench/powerup.sp: VDD from 0 V with no initial state (uic), SPEED 1 -> 0 -> 1, at every corner; bench/replica_pm.sp: the replica loop's phase margin in both modes | the bias mirrors the bench's IREF, with no self-biased loop and so no zero-current state; no start-up circuit is needed (kudrel_bias says so). In the CI run, at every corner: output CM within 7.8-13.5 mV of 500 mV after power-up, settled within 5 mV 0.4-0.5 us after SPEED falls and 0.3 us after it rises (budget 2 us); replica_pm 78.0-84.0 degrees in both modes. The stage-3 core's replica loop has 61 degrees at ss_cold, 40 MS/s (a copy of the replica_pm deck with core3 swapped in, run outside CI), just above the 60 degree budget; CI measures core1's loop only | handled |
