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

## Cause, as far as the extraction shows it

Magic's netlist adds, beside the wiring, the junctions that the schematic
leaves out. The largest new load sits on the pair's source nodes SP and SN,
the degeneration nodes: 129 and 131 fF of wiring, and the drains of the
640 um tails (127 um^2 of drain each). Capacitance there forms a pole-zero
doublet with the degeneration, whose slow part sets a tail of the step
response. The outputs carry 73 fF of wiring each, and the top plates 25 and
26.6 fF. This cause is read from the netlist; no run has yet split the
settling between these loads.

## Status

Listed on signoff/pending (kudrel:spec:settle). Next steps: carry the
tails' and pair's junction areas in the schematic, so that the design is
sized against them, draw the tails nearer the pair to shorten SP and SN,
and rerun settle on the extracted core.
