# comp_offset: the solver stop of sample 11 at reltol 1e-4

Block: comparator offset bench (comp_offset deck), ss_cold, 10 MS/s, seeded
mismatch sample 11. This follows the note on the metastable start of
comp_offset.

## Question

Sample 11 stopped on "timestep too small" 2.1 ns into the run, with the deck
at reltol 1e-3. The deck then got a latched `.nodeset` for the latch. The
open question was whether the old netlist also stops at reltol 1e-4, or
whether the stop belonged to the looser tolerance.

## Runs

Each run was
`signoff sim signoff/kudrel.toml comp_offset --corner ss_cold --at speed=0 --samples 11`.
signoff accepts a sample count and not a sample number, so every run covers
samples 1 to 11. The old netlist is commit f7f802f, the parent of the commit
that added the `.nodeset`. It has the comparator, the deck and the 0.2 ns
maximum step of that time. Today's netlist is the deck and comparator of
ceea1f1, which branch c5-cascodes leaves unchanged. The changes to reltol
were made in scratch checkouts only.

| Netlist | reltol | Sample 11 | vos_mv, sample 11 | Samples 1-10 |
| --- | --- | --- | ---: | --- |
| f7f802f (no `.nodeset`) | 1e-3 | stopped, timestep too small at 2.1008 ns, node vrefp | none | all ran |
| f7f802f (no `.nodeset`) | 1e-4 | ran through | -6.752 | within 0.001 mV of the 1e-3 run |
| ceea1f1 (with `.nodeset`) | 1e-4 | ran through | -1.252 | all ran |
| ceea1f1 (with `.nodeset`) | 1e-3, as committed | ran through | -1.252 | within 0.001 mV of the 1e-4 run, except sample 3 |

The old netlist at 1e-4 gives the same trip point as the `.nodeset` fix gave
at 1e-3 (-6.75 mV), and its other ten samples agree with the 1e-3 run within
0.001 mV. Today's comparator has a different threshold for this sample
because its design has changed since f7f802f. On today's deck, sample 3
decided -1.25 mV at 1e-3 and -1.75 mV at 1e-4. That is one 0.5 mV step of
the search's limit cycle. The deck's header reports agreement within
0.001 mV from runs at 40 MS/s, and that does not hold for every sample at
10 MS/s.

## Conclusion

The stop needs both the balanced start of the latch and the looser
tolerance. At 1e-4 the old netlist regenerates out of its balanced point
without a stop. The `.nodeset` removes the balanced start, so today's deck
runs sample 11 at either tolerance. The deck is unchanged and keeps reltol
1e-3.
