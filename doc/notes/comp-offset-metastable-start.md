# comp_offset: a run stopped on its metastable start

Block: comparator offset bench (comp_offset deck), ss_cold, 10 MS/s, seeded
mismatch sample 11.

## Symptom

The CI run of commit abe46a6 (300 comp_offset runs) and a rerun of
12 samples (`signoff sim signoff/kudrel.toml comp_offset --corner ss_cold
--at speed=0 --samples 12`): sample 11 stops with "Timestep too small;
time = 2.1008e-09 ... trouble with node vrefp"; comp_offset and
comp_threshold then have no value.

## Cause

At t = 0 the clock holds P1EB high, so the latch's reset devices are off and
the latch is enabled. The operating point solves it at its balanced point
(both latch nodes at 0.50 V), from which the transient regenerates in the
first 2 ns; in this sample the time step collapsed during that regeneration.
The run's node list at 2.1 ns shows only the latch nodes moving (by 15 mV).

## Fix

The deck gives the operating point a latched state, `.nodeset v(xc.l1)=vdd
v(xc.l2)=0`; the two warm-up decisions overwrite it before the search starts.
Sample 11 then runs through (vos_mv -6.75, 32 s).
