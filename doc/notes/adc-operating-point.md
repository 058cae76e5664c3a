# The converter's operating point does not converge

Symptom: the whole-converter and block decks of the adc bench reported "gmin
stepping failed", "source stepping failed", then ngspice's transient
operating point; at tt that finished, and the first CLK edge showed stages 2
and 4 with DP and DN both high. At ss_cold the transient operating point failed
too ("Transient op failed, timestep too small") and the bench stopped.

Cause: the sampling capacitors' top plates and the comparators' input nodes
float at DC in whichever phase is open at t = 0, and the latches are bistable:
the DC problem has no unique answer. Starting from ngspice's fallback also left
the slow loops (VTCM, the replica loops) far from their switching steady state:
with one warm-up conversion the first stage-1 residue was 30 % off
(bench/gain_modes.sp, tt).

Fix: the adc bench's decks solve no operating point. Every node starts at 0 V
(uic), VDD rises to its corner value in 20 ns, and the warm-up conversions span
0.5 us after that (22 at 40 MS/s, 7 at 10 MS/s). A first try with 0.3 us (14
conversions at 40 MS/s, from the powerup bench's 0.2 us for the output common
mode to settle within 5 mV) was too short: at tt, 40 MS/s the warm-up codes of
the constant input still moved by several LSB until about 0.3 us, and the first
ramp sample came out 1.7 LSB off the line. This is a power-up, which the
silicon does too; it costs about 18 conversions of run time over the plan's
"converged state and at most 4 warm-up conversions" (design review R8).

Second cut: the benches that power up the converter or a stage (adc,
settle, gain_modes) now warm up 1 us, 42 conversions at 40 MS/s and 12 at
10 MS/s, because the common-mode loops of the second-cut cores settle in
about 0.8 us after power-up (bench/powerup.sp and a scratch power-up of
core 1 with the bias, tt and ss_cold).
