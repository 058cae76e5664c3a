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

## Attempts

The later runs are `signoff sim signoff/kudrel.toml settle --corner ss_cold
--at speed=1` on the extracted core. Output wiring is the sum of Magic's
wiring capacitance on VOUTP.

| Attempt | Output wiring | err at x = -0.4 V | err at x = +0.4 V |
|---|---|---|---|
| drawn as in commit 6fd5c18 | 72.7 fF | 4.10 mV | 2.95 mV |
| empty tracks between the outputs and their neighbours in the pair, load and sink channels | 48.4 fF | 3.20 mV | 2.15 mV |
| the same, with the outputs' Metal4 lines moved from the core's right edge to over the amplifier, inside every channel's span of output drops | 39.7 fF | 2.95 mV | 1.91 mV |

Copies of the deck of the second attempt, run by hand up to the first
held conversion, split what was left. Without the wiring on VOUTP and
VOUTN the error at x = -0.4 V fell to 1.89 mV, and without the wiring on TP
and TN to 2.96 mV. So the outputs still set it. The top plates' wiring costs
little settling, but it lowers G by about 5 % (the residue at x = -0.4 V
moved from -360.9 to -380.9 mV without it).

Of the 39.7 fF left, 13 fF couple to VCTRL inside the sinks (their drain
bars run beside the gate bars over 134 um a side) and 11 fF to VSS. Empty
tracks at the edges of the sink channels changed neither.

## Status

The third attempt was kept (commit ffeacfb), DRC and LVS clean. Its 2.95
mV came from the netlist with each device's pieces merged into one
multi-finger device, which settles faster than the drawn pieces. On
Magic's netlist the same core gave 4.60 mV, and the row was mended in the
circuit afterwards ("core1: settling misses on Magic's netlist of the drawn
core").
