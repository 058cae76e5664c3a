# kudrel_core1: output common mode spread under mismatch

Block: kudrel_core1 replica bias and amplifier.

## Symptom

output_cm_sigma asks for a sigma of at most 5 mV. The CI run of commit
61d09ce gave 4.39-8.41 mV on the drawn core over tt, ss_cold and ff_hot in
both modes (amp_offset, 50 samples), five of six above the limit, the worst
at ss_cold, 10 MS/s. After the nominal row's mend
(doc/notes/core1-output-cm-nominal.md) the same bench gave 3.56-6.66 mV,
three of six above the limit, the worst again at ss_cold, 10 MS/s
(`signoff sim signoff/kudrel.toml amp_offset --at speed=1,0 --samples 50`).

## Cause

The stage's common mode is the replica's, copied through current ratios.
The tail carries 3.8 times the load's current and the sinks take the rest,
so a current error in a tail, a sink or the replica appears at the output
multiplied by that ratio. At quarter bias the tails and sinks run in weak
inversion, where a threshold error gives the largest current error.

A sensitivity run split the spread by device group: mismatch switched on
for one group at a time, the other devices held nominal (the kit's mm_ok
instance switch), the schematic core and bias in the reset phase, an
operating point per seed, 40 seeds, ss_cold, 10 MS/s, on the design of
commit be85b60.

| Group | sigma, mV |
|---|---|
| all devices | 6.54 |
| replica tail XMTR | 4.34 |
| replica sink XMSR | 4.32 |
| main tails XMT1, XMT2 | 2.19 |
| error amplifier | 2.17 |
| main sinks XMS1, XMS2 | 1.86 |
| replica pair XMPR | 0.72 |
| strings, loads, pair, bias | 0.5 or less each |

The replica, a quarter of one half, matches the half it copies no better
than its area allows. The main tails and sinks already span some 4300 um2
between them.

## Attempts

1. First cut (doc/notes/cores-output-cm-mismatch.md): replica from a tenth
   to a quarter of a half, sinks at L = 8 um, error amplifier 16u/2u.
   3 sigma 26.5 to 13.8 mV at 40 MS/s, 30 samples; 10 MS/s not run then.
2. Replica one half of a half (XMTR 320u, XMPR 20u, XMSR 56u, string
   resistors twice as wide). Same sensitivity run with 200 seeds, on the
   design of commit b3d3cf4: 7.85 to 6.22 mV.
3. Replica a whole half (XMTR 640u, XMPR 40u, XMSR 112u, strings four
   times as wide), and the error amplifier's pair and mirror at four times
   the area (32u/4u and 4u/8u): 5.19 mV with the replica alone, 4.88 mV
   with both, 200 seeds. The groups left are the replica at 3.4 mV and the
   main tails and sinks at 2.2 and 1.9 mV. The drawn core's figure in the
   amplify phase sat 4 % above the schematic's in the reset phase in one
   pair of runs on the way to commit b3d3cf4 (8.17 against 7.85 mV), which
   puts this attempt at about 5.1 mV, a miss, for 240 uA more per converter in the 40 MS/s mode and
   about 2700 um2 more of replica.

Attempts 2 and 3 ran on the schematic only and were not drawn.

## Status

Not met. With a replica the size of the stage it copies, the spread is set
by the main tails and sinks, which a current-ratio bias cannot average.
Meeting 5 mV at quarter bias needs the stage's common mode sensed at its
own outputs, a common-mode feedback loop around the amplifier. That is a
topology change that the architecture leaves to review. The row stays on
signoff/pending with its figure.
