# cores: stage-1 settling limited by the next stage's sampling switches

Block: kudrel_core1 on its stage-2 load (kudrel_core2).

## Symptom

Stage-1 residue settled with a time constant of 2 ns at tt (err about 4 mV in
10 ns), while its own output pole (R_L C_L, read from the reset phase) was
0.7 ns. Small steps right after a large one settled at once; the others did
not.

## Cause

While stage 2 samples, its top-plate reset switch to VTCM is in series with
its sampling capacitors, so it is in series with stage 1's load. The first
switches were L = 0.13 um transmission gates: at 0.43-0.5 V both devices are
near threshold, R_on 2.5 kohm at tt and 35 kohm at ss_cold (0.5 V), with
200 fF behind it.

## Fix

All transmission gates at L = 0.3 um: the kit's threshold falls with length,
so at equal W/L the gate conducts far better at mid-rail (ss_cold, 0.5 V:
2.4 kohm against 24 kohm). Top-plate switch N 4u / P 4u, sampling N 3u /
P 6u, DAC N 4u / P 8u (core1; halved in core2, quartered in core3). Settling
error after the fix: about 1 mV in 10 ns at tt and ss_cold.
