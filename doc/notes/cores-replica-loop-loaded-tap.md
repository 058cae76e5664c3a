# cores: replica loop margin read high at a loaded tap

Blocks: kudrel_core1, kudrel_core2, kudrel_core3 replica loops, and the
replica_pm bench.

## Symptom

replica_pm opened each loop at the gates on RRM and injected with one
voltage source. It gave core 1 65.0 degrees and core 2 68.6 at ss_cold,
10 MS/s. Measured at the same break by double injection, the two margins
are 57.5 and 58.8 degrees, under the replica_pm row's 60.

## Cause

The error amplifier's input gate (16 um x 2 um, two fingers), and in core 1
the start-up follower's gate too, load the resistor tap. Near crossover
(2.2 to 3.9 MHz) their impedance is no longer far above the tap's, so the
voltage source drives the gates from the tap's side as well, and the reading
of T gains the tap-to-gate impedance ratio.

## Fix

replica_pm measures T at the same break by Middlebrook's double injection, a
voltage run and a current run in one deck, which holds at any gate load. Core
1 is the extracted netlist, cores 2 and 3 and kudrel_bias the schematics.

| Corner, mode | core 1 | core 2 | core 3 | VTCM | core crossovers (MHz) |
|---|---|---|---|---|---|
| ss_cold, 10 MS/s | 57.51 (64.95) | 58.79 (68.57) | 62.14 (71.03) | 79.45 (79.75) | 2.45-3.35 |
| tt, 10 MS/s | 60.95 (67.55) | 62.46 (71.33) | 64.84 (73.03) | 80.19 (80.52) | 2.32-3.02 |
| ss_cold, 40 MS/s | 75.08 (78.27) | 75.00 (79.54) | 76.79 (80.81) | 66.64 (66.95) | 2.94-3.85 |
| tt, 40 MS/s | 77.05 (79.73) | 76.64 (80.60) | 77.81 (81.44) | 68.26 (68.60) | 2.78-3.41 |
| ff_hot, 40 MS/s | 80.49 (82.33) | 80.18 (82.99) | 80.70 (83.37) | 72.56 (72.96) | 2.18-2.49 |

Margins in degrees, the voltage injection alone in brackets.

The circuits are unchanged, and the replica_pm row misses at ss_cold, 10 MS/s.
The margins in "cores: common-mode loop margin of the small cores at 10 MS/s"
and in the replica_pm rows of "kudrel: the blocks at the crossed corners"
came from the voltage injection alone. The VTCM loop moves by 0.3 to 0.4
degrees, as the follower's gate hardly loads EAX's 3 pF.
