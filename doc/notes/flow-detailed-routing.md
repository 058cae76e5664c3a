# Correction flow: detailed routing does not converge

Block: kudrel_correct in the OpenROAD flow (flow/), 2 threads.

## Symptom

Global routing ends with no overflow (Metal2 54 %, Metal3 47 % of the derated
capacity), but the detailed router's first pass leaves 19,786 violations:
8,949 shorts and 5,149 spacing violations on Metal2, 1,506 shorts on Metal3.
The first optimisation pass leaves 10,253. The pass took 24 min and the run
was stopped 53 min after it started, still routing (`signoff sim
signoff/kudrel.toml flow --corner tt --out build/run/flow` on commit 1c5af79).

## Cause

Not found yet. The design is 30,007 placed cells at 56 % utilisation, with
wide multiplexers whose pins crowd Metal2. The routing setup is one of the
candidates: flow/ lays every layer from Metal1 to Metal5 on a 0.48 um by 0.42 um
track grid and derates the layers by 0.3 in global routing, while the
platform's own tracks differ per layer.

The platform's own tracks are not the cure. With them, the platform's layer
adjustment, 40 % utilisation and a placement density of 0.5 (46 % after
repair), the first pass had 17,880 violations 60 % of the way through, after
18 min on 2 threads, and was stopped (`bash flow/run.sh` with those settings
in FLOW_MAKE_ARGS on the RTL of commit 963a7f7, run beside a CI run).

## Fix

Open. The number of cells and the wide multiplexers' pins are the likely
cause. A smaller table read (a
TBL_Q that shares the stage reads' multiplexers) would cut the cells that crowd
Metal2.
