# sndr: the threshold search's operating point at ss_cold, 40 MS/s

Block: kudrel/thresholds.py, the sndr bench's search of the thirteen
comparators' trip points.

## Symptom

`signoff sim signoff/kudrel.toml sndr -j 1 --corner ss_cold --at speed=1,0`
on commit 60a3e33 failed at 40 MS/s: the search deck's operating point did
not converge (gmin and source stepping failed, "trouble with node vrefp"),
so the bench exited with an error after its block runs. The same deck with
seven comparators had converged there on commit 6a0f6af, and the thirteen
converged at the other corners and at ss_cold, 10 MS/s.

## Cause

Every comparator had the latched state of bench/comp_offset.sp as a
nodeset (L1 high, L2 low). At t = 0 the bench clock holds P1E low and P2E
high, so only the odd stages' latches are enabled. The even stages' and
the flash's eight latches are in reset with both nodes pulled high, and a
nodeset that pulled L2 low fought that reset.

## Fix

The nodeset is written for the odd stages' comparators only (commit
e068ab8). The operating point then converged at ss_cold, 40 MS/s. Run on
its own (thresholds.measure with each sndr run folder's header and cells,
commit e068ab8), the search gave the same trip points as the bench runs of
commits 0381c54, e364c59 and 60a3e33 at tt, ff_hot and ss_cold, 10 MS/s,
and at tt and ff_hot, 40 MS/s, to the last digit printed.
