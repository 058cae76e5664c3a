# cores: output common mode too wide under mismatch

Block: kudrel_core1 common-mode loop.

## Symptom

30 seeded samples at tt and ss_cold, 40 MS/s: output common mode 3 sigma
26.5 and 27.6 mV against 15 mV.

## Cause

The loop holds a one-tenth replica, not the stage: the replica's sink and
tail against the stage's (single fingers, sigma(I)/I about 0.5 % each)
and the error amplifier's 4u/1u pair (1.5 mV, doubled at the output by the
tap) set the stage's common mode.

## Fix

Replica one quarter of a half, sinks and replica sink at L = 8 um, error
amplifier 16u/2u: 3 sigma 13.8 mV (tt) and 13.7 mV (ss_cold) in the same
30 samples.
