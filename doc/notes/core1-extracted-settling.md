# kudrel_core1: settling on the drawn core

Block: kudrel_core1, extracted, in bench settle (stage 1 with the real clock
generator and stage 2's load), ss_cold, 40 MS/s.

## Symptom

The CI run of commit 6fd5c18 gave a settling error of 4.11 mV at x = -0.4 V
and 2.97 mV at x = +0.4 V, 10 ns into the amplify phase, against the
specification's 3 mV. The schematic gave 1.91 mV. The residue reached its
final value (a move below 0.01 mV/ns) 22.9 and 28.8 ns into the phase. The
drift after it is negligible (below 0.11 mV, and it follows the output
common mode).

## Cause, as far as the runs show it

Magic's netlist adds, beside the wiring, the junctions that the schematic
leaves out. The largest new load sits on the pair's source nodes SP and SN,
the degeneration nodes: 129 and 131 fF of wiring (69 fF of it to VBP), and
the drains of the 640 um tails (127 um^2 of drain each). Two copies of the
settle deck at ss_cold, 40 MS/s, each with the final design's netlist
changed in one place, ruled both out:

| Copy | err at x = -0.4 V | err at x = +0.4 V |
|---|---|---|
| extracted core as drawn | 4.10 mV | 2.95 mV |
| without the wiring capacitance on SP and SN | 4.14 mV | 3.09 mV |
| without the tails' junctions | 4.10 mV | 2.95 mV |
| without the wiring capacitance on VOUTP, VOUTN, TP and TN | 1.92 mV | 1.37 mV |
| without any wiring capacitance | 1.93 mV | 1.12 mV |

The wiring on the outputs (73 fF each) and on the top plates (25 and
26.6 fF) sets the slow part: without it the drawn core settles as the
schematic does. The outputs' wiring adds to the load that the resistor
loads charge, and the top plates' wiring divides the sampled charge and
the feedback of the amplify phase.

## Status

Listed on signoff/pending (kudrel:spec:settle). Next steps: shorten the
output and top-plate routes in layout/core1.py (the top plates leave the
capacitor array on TopMetal1 and run to the pair's channel, doc/layout.md),
carry the remaining wiring as estimated loads in the schematic so that the
loads and the pair are sized against it, and rerun settle on the extracted
core.
