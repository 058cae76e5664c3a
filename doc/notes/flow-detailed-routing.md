# Correction flow: detailed routing does not converge

Block: kudrel_correct in the OpenROAD flow (flow/).

## Symptom

Global routing ends with no overflow (Metal2 54 %, Metal3 47 % of the derated
capacity), but the detailed router's first pass leaves 19,786 violations:
8,949 shorts and 5,149 spacing violations on Metal2, 1,506 shorts on Metal3.
The first optimisation pass leaves 10,253. The pass took 24 min and the run
was stopped 53 min after it started, still routing (`signoff sim
signoff/kudrel.toml flow --corner tt --out build/run/flow` on commit 1c5af79,
2 threads). The platform's own tracks and layer adjustment, 40 %
utilisation and a placement density of 0.5 did no better, with 17,880
violations 60 % into the first pass after 18 min, when it was stopped
(`bash flow/run.sh` on the RTL of commit 963a7f7).

## Cause

The netlist, not the routing setup. Yosys and ABC mapped the table memory's
two reads (the stage reads and TBL_Q, each a multiplexer over all 3,672 bits)
and the XOR of every stored bit with its reset value into about 20,000 gates
and buffers, so the design had 26,829 cells after synthesis and 30,007
placed. Each router pass over 30,000 cells took 24 min on 2 threads.

With the smaller netlist below, what is left is ordinary pin crowding on
Metal2. After the first optimisation pass of attempt 1, 94 % of the 3,938
violations were on Metal2 (2,051 spacing, 1,674 shorts), spread over the
whole core. Multiplexer cells (sg13g2_mux4_1) lay under 36 % of them against
21 % of the placed cell width, and a word clock (a clock gate's output or its
tree) was one of the two nets in 28 %. Pin access found a point for every
pin.

## Fix

The storage flops and both reads are kit cells placed by name. A bit whose
reset value is 1 is read from the flop's Q_N, so no inverter is needed per
bit, and the reads are trees of sg13g2_mux4_1 and sg13g2_mux2_1. The stage
reads select the bank last, because SPEED arrives 5 ns into the period. The
interpolator decodes j from its thermometer code and holds each value at the
width of its range, and synthesis uses Booth multipliers. Behaviour at every
port is unchanged (logic bench mismatches, unknown_bits and table_errors 0).

## Attempts

Both runs used NUM_CORES=4 and the routing setup of flow/config.mk (tracks on
the cells' pitches, layer adjustment 0.3, 50 % utilisation, density 0.6), on
a machine shared with two simulation workers (load 12 to 13 on 8 cores).

1. Tables in kit cells (commit 5247ba8), `NUM_CORES=4
   DETAILED_ROUTE_ARGS="-verbose 1 -drc_report_iter_step 1" python3 -m
   kudrel.flow`. Synthesis gave 16,537 cells and repair and the clock tree
   19,881. The router left 13,117 violations after the first pass (6.8 min),
   then 3,938, 3,481, 191 and 4, and 0 after the sixth pass, 23 min into
   routing. Seven antenna violations then sent it round again with diodes
   (568, 77, 66, 0), so the route step took 33 min and place and route
   about 43 min. The flow bench printed setup slack 2.330 ns slow and
   6.788 ns fast, hold slack 0.373 ns slow and 0.092 ns fast, router
   violations 0, kit deck markers 0, cells 19,881 and flow_minutes 98.39.
   The kit's deck took 55 min of that on one process (main rules 11 min,
   the extra rules 44 min).
2. Commit 06ae585 (bank last, interpolator widths, Booth multipliers;
   15,864 cells after synthesis), `NUM_CORES=4
   FLOW_WORK=build/flow_head bash flow/run.sh`. Repair and the clock tree
   gave 19,246 cells. The router left 13,157 violations after the first
   pass, then 3,817, 3,443 and 208, and 0 after the fifth pass. Six antenna
   violations sent it round again (244, 33, 13, 1, 0), and the route step
   took 28 min, place and route 37 min. OpenSTA on the routed design
   (flow/sta.tcl) gave setup slack 4.086 ns slow and 6.526 ns fast, hold
   slack 0.409 ns slow and 0.105 ns fast. The kit's main rules left 0
   markers in 9 min. The extra rules were stopped unfinished at the time
   box, so this run has no bench printout.

## Run time

The bench's 98 min are about 43 min of place and route and 55 min of the
kit's deck, against a 100 min limit in kudrel/flow.py. Routing time follows
the first passes' Metal2 crowding, so a lower placement density or cell
padding around the multiplexers is the next lever. Neither was tried.
