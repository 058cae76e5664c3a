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

The phases come from ideal pulses with the generator's timing through kit
sg13g2_inv_2 inverters, each loaded with 100 fF so that its edges are the
generator's (about 120 ps). That gives -1.249 mV against the generator's
-1.250 mV, with the limit cycle toggling at every 0.5 mV step, in 8 s a run
against 27 s with the clock generator and its loads (both on the same shared
machine). bench/comp.sp keeps the real clock generator, since it measures
the decision delay from the real sampling instant. The flash bench drives
its phases the same way as comp_offset.
