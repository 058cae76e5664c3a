# core1 layout: VDD and VSS shorted where the two columns meet

Block: kudrel_core1, layout/core1.py.

Symptom: the first whole drawing failed LVS with "the ports VDD and VSS are
shorted (that net is the substrate's)". Every device matched otherwise.

Cause: one Metal4 line a net ran between the left column (sampler, logic) and
the amplifier, and the Metal3 tracks of both columns were stretched to it
from either side. The amplifier's VDD track in c5 reached its line past the
VSS line, at the height where the switch block's VSS strap had its Metal3 pad
on that same VSS line; the two overlapped by 0.2 um.

Fix: the spine between the columns has a line a net for each side, the
left column's on the left and the amplifier's and replica's on the right, so
that tracks coming from the two sides end in separate ranges. The two lines
of a net are joined by a Metal5 bridge; the rails join VDD and VSS. A track
checker run while drawing (not part of the script) found no other overlap.
