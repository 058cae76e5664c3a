# comp_offset: the trip point depends on what drives the phases

Block: bench/comp_offset.sp (kudrel_comp at +Vref/4), tt, 40 MS/s, no mismatch.

## Symptom

The single-transient search (a bench integrator stepping the input against
each decision) was first run with the comparator's phases from ideal pulse
sources, to spare the clock generator's run time. The trip point then
depended on the pulses: -1.25 mV from Vref/4 with the clock generator, +1.0 mV
with ideal pulses of the generator's timing and 147 ps edges, +4.2 mV with
50 ps edges, and with 160 ps edges and slightly other delays a hysteresis of
more than 2 mV (every decision after a negative one stayed negative up to
+4 mV).

## Cause

The input, reset and auto-zero switches inject charge when their gates
move, and an ideal source holds its gate line whatever the switches give
back to it. The trip point therefore follows the edge and the impedance of
the driver, not only the timing.

## Fix

A first fix drove the phases from ideal pulses through kit sg13g2_inv_2
inverters loaded with 100 fF: -1.249 mV at tt against the generator's
-1.250 mV. At ss_cold it gave -8.71 mV against the generator's -2.75 mV,
because the inverters' edges do not follow the generator's across corners.
So comp_offset runs on the real clock generator with the converter's phase
loads, at reltol 1e-3, which gives the same trip points as 1e-4 within
0.001 mV (tt and ss_cold, 40 MS/s) in 57 % of the run time: about 25 s a run
on a shared machine, against 8 s with the inverters. The flash bench keeps
the inverter-driven phases: its figure is the codes seen, and its threshold
errors are good to a few mV only.
