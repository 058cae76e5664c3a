# core1 layout: rules broken on the first drawings

Block: kudrel_core1, layout/core1.py; the kit's KLayout deck through signoff.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| TM1.b (TopMetal1 space or notch 1.64 um) | the top plates' tab in the capacitor gap | the bridge between two halves was 1.64 um tall, so the tab rising beside the plates left a 1.55 um notch | the bridge fills the gap over the plates' whole height |
| M3.d, M4.d (area 0.144 um^2) | tracks and spine lines with a single via | a net with one pin in a channel, or one link on a line, draws only the via's pad | every track runs to a spine line; a spine line is at least 0.3 um long |
| V2.b (Via2 space 0.22 um) | the replica's substrate tap | the tap's pin, at its centre, fell 0.35 um from a source drop of the same net | the tap's pin is placed clear of the row |
| NW.d, LU.a | the VDD rail | the rail's tap had no well under it | the rail sits in its own NWell, joined to the tails' |
