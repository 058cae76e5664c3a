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

## Fix

Open. The next runs to compare are the platform's own tracks, a lower
utilisation (40 %) and a placement density of 0.5. A smaller table read (a
TBL_Q that shares the stage reads' multiplexers) would cut the cells that crowd
Metal2.
