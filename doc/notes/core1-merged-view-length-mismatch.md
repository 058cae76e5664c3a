# Stage-1 offset: the merged view's shared length draw

## Symptom

The stage-1 amplifier offset's 3 sigma read 11.46 mV at ff_hot, 40 MS/s on
the view that the converter's benches simulate (kudrel.toml) and at most
8.54 mV on Magic's netlist of the same drawing (stage1.toml), both from 50
seeded samples in the CI run of commit 8f164b4 (design review R39).

## Cause

layout/merge.py wrote each set of identical extracted pieces once with the
multiplier m. The kit's MOS subcircuits scale the threshold and mobility
draws by 1/sqrt(m W L), as for m independent pieces, but draw the width
(4 nm) and length (2 nm) offsets once per instance whatever m is. For the
pair's 0.15 um pieces a 2 nm length draw is 1.3 % of L, and eight pieces
sharing it carry sqrt(8) times the length mismatch that eight drawn pieces
have. An operating-point check with 60 seeds at tt (8 nmos pieces of
5u/0.15u at 0.6 V, separate instances against one instance with m = 8) gave
a drain-current sigma of 1.56 % against 2.10 %.

## Fix

merge.py writes pieces shorter than 0.5 um one by one, so that each keeps
its own draw, and merges only the longer ones, whose length draw is below
0.1 % of L. Core 1's 314 pieces are now written as 158 instances (131
before). The nominal figures do not move, since the pieces are kept
exactly.

## Result

`signoff sim signoff/kudrel.toml amp_offset --corner ff_hot --at speed=1
--samples 50` on commit 2593fbd's design with the new view: 3 sigma
-7.41/+7.54 mV (was 11.46), output common-mode sigma 3.23 mV, G 1.872-1.922
with sigma/mean 0.61 %.
