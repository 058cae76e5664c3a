# core1 layout: extracted gain 15 % low from the top-plate wiring

Block: kudrel_core1, layout/core1.py, bench/amp_offset.sp.

Symptom: with the first clean layout, the extracted amp_offset bench (tt,
SPEED=1, seeds 1 to 5, its deck given design/kudrel_bias.spice) read
g = 1.55 to 1.66 where the schematic reads 1.84 to 1.95 with the same seeds.
The offset itself was unchanged (3 sigma of the five, 8.0 mV against 8.1 mV).

Cause: the top plates TP and TN carried 42 fF and 39 fF of wiring, 17 fF of
it between them, which a differential signal counts twice. Both ran as
neighbouring Metal3 tracks through the switch block (the top-plate switches
sat there) and as neighbouring Metal4 lines 50 um long between the columns.
Cs / (Cs + Cp) fell from 0.84 to about 0.7. The outputs also coupled to each
other by 30 fF for the same reason.

Fix: the top plates leave the capacitor array on TopMetal1 along the gaps
between the units and come down only onto the pair's channel, TP from above
and TN from below; the top-plate switches moved beside the pair, mirrored.
The output tracks are kept apart by quiet tracks in every channel and sit at
the two ends of the right spine. After the change: TP 24 fF, TN 25 fF, 0.8 fF
between them, VOUTP to VOUTN 6.8 fF, and g = 1.79 to 1.93 with the same
seeds. What is left of Cp is mostly the pair's own gate and the switches'
junctions, which the schematic already carries.
