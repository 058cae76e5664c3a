# kudrel_core1 layout

The stage-1 core is drawn by layout/core1.py with klayout.db from the kit's
SG13_dev PCells, placed one at a time; every wire is an explicit shape drawn
from the net names in the script's device tables. `make gds` writes
build/layout/kudrel_core1.gds, `make layout` draws it and runs
`signoff run signoff/stage1.toml`, and `make layout-png` renders Figure 1.
`make extract` writes Magic's netlist of the core with each set of identical
pieces of 0.5 um or longer written once with a multiplier (layout/merge.py),
which the converter's benches simulate and which gives Magic's figures.
Shorter pieces stay apart, because the kit draws a device's length mismatch
once per instance (doc/notes/core1-merged-view-length-mismatch.md).

## 1. Floorplan

The core is 156.5 um wide and 233.2 um tall, with the VDD rail along its top
edge and the VSS rail along its bottom edge. The left column holds, from the
top, the sampling capacitors, the input and DAC switches directly below them,
and the mode logic with the DAC drivers. The residue amplifier hangs from the
VDD rail on the right: tails, pair with the top-plate switches beside it,
neutralisation, loads and degeneration with their switches, and two rows of
output sinks. The replica bias and its error amplifier lie below the sinks,
their resistor strings stretched under the left column.

Two MIM capacitors of the replica loop use the free space on the left. XCFF
(24 um, from RRM to VR) lies over the resistor strings, centred where the
replica string and the VCM string meet, so that both carry the same metal
above them but for its two tabs, which cross the VCM string's two lowest
stripes. XCCTRL (36 um, from VCTRL to VSS) lies between the strings and
the left column, its bottom plate on the column's VSS strap and its top
plate across to a sink channel's VCTRL track. Both came with the output
common mode's mend (doc/notes/core1-output-cm-nominal.md); the core's
outline did not change.

Each row of devices has a channel of Metal3 tracks beside it, one track a
net, reached by Metal2 drops from the pins. Metal4 lines between and beside
the columns join the tracks of a net; between the columns each side has its
own line, and the two are joined on Metal5. The outputs have their own
two Metal4 lines, 6 um apart, over the amplifier, and keep empty tracks
beside them in every channel: on the core's right edge and on adjacent
tracks they carried 73 fF of wiring each and slowed the settling
(doc/notes/core1-extracted-settling.md). The top plates leave the
capacitor array on TopMetal1 and come down only onto the pair's channel.

![kudrel_core1 layout](kudrel_core1-layout.png)

Figure 1: kudrel_core1 from layout/core1.py at commit 115ad38, rendered by
`make layout-png` (wells, active, poly, resistors, Metal1 to TopMetal1).

## 2. Matching

The matched devices are placed as the following table gives.

| Devices | Arrangement |
|---|---|
| Sampling capacitors XCPA XCPB XCNA XCNB | 4 x 4 array of unit cmim (8.1 um), PA PB over NB NA in the middle, 12 dummies with both plates on VSS around them |
| Pair XM1 XM2 | groups of four fingers A B B A on one row, mirrored about the differential axis, each group in its own n-well tied to its source, a dummy finger at each end of a group |
| Neutralisation XMNP XMNN | the same groups in one VDD well, directly below the pair |
| Loads XRLP1/2 XRLN1/2, degeneration XRS1 XRSX XRS2 | each load in two series halves, P N P N about the degeneration string and N P N P after it, a dummy stripe at each end |
| Tails XMT1 XMT2 | side by side, mirrored |
| Sinks XMS1 XMS2 | each split in two, cross-coupled over two rows |
| Top-plate switches XSTP XSTN | beside the pair, mirrored |

## 3. Sign-off

`signoff run signoff/stage1.toml` (signoff 1.6c) in the CI run of commit
8f164b4 (the drawing of commit 115ad38) ended SIGNOFF PASS with the results
below, in about 3 min on 8 cores. The offset row is judged on Magic's
netlist of the core, with the bias generator's schematic included by
bench/amp_offset.sp.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | no violation, 8 s |
| LVS, Magic and netgen | match, 2 s |
| PEX, capacitance only | 2132 fF of wiring capacitance over all nets, 2 s |
| Area | 36494 um^2 |
| Amplifier offset, 3 sigma of 50 samples, worst of tt, ss_cold, ff_hot in both modes | 8.54 mV at ss_cold, 10 MS/s (limit 15 mV), 169 s |
| Planted layout fault (two bottom plates swapped) | caught by LVS, 3 s |

The same run's gain figure g of the offset bench has a mean over the 50
samples of 1.897 at tt, 40 MS/s and 1.870 at 10 MS/s, and spans 1.801 to
1.919 over the 300 samples. The top plates carry 23.9 fF (TP) and 24.3 fF
(TN) of wiring, which divides the sampled charge in the amplify phase and
lowers G (doc/notes/core1-extracted-gain-and-common-mode.md). The
converter's figures are in the README.

Before it draws, layout/core1.py compares every device of its tables with
design/kudrel_core1.spice (w, l and fingers, summed over a device's drawn
parts) and stops on any difference. LVS compares lengths only to within
1 %, which would let a resistor slip by several mV of output common mode.
tests/test_layout_sizes.py runs the comparison and a schematic copy with
one string resistor 0.5 % long, which must stop it.
