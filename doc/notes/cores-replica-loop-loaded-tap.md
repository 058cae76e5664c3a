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

Those figures are from the design before the loops were mended, with core 1
from the earlier extracted view (pieces merged into multi-finger devices).

## Fix in the circuits

Cores 2 and 3 got a feedforward MIM and core 2 a larger VCTRL cap
("cores: replica loop margin of cores 2 and 3 at 10 MS/s"). Core 1 already
had both, and its error amplifier's pair loads the tap most. Runs on the
drawn core after its load change (`signoff sim signoff/kudrel.toml
replica_pm`, and crossed.toml for the crossings, 10 MS/s):

| Core 1 change | ss_cold | tt | ff_hot | worst crossing | Kept |
|---|---|---|---|---|---|
| none | 58.54 | 61.88 | 67.70 | 55.63 (ff_cold_rcworst) | |
| XMET at half current (10 um) | 68.67 | 71.19 | 75.50 | 66.19 | no |
| pair 16 um x 4 um | 54.87 | 58.36 | 64.67 | 51.53 | no |
| pair 16 um x 6 um | 50.45 | 54.12 | 60.97 | 46.83 | no |
| pair 8 um x 2 um | 67.45 | 69.93 | 74.03 | 65.36 | yes |
| pair 4 um x 2 um | 73.90 | 75.66 | 78.57 | 72.50 | no |

Half the error amplifier's current slows VCTRL at power-up as much as it
slows the loop: core 1's output common mode was still 128.84 mV from VCM
1 us after VDD was up at ss_cold, 40 MS/s, against the start-up row's
20 mV. A longer pair lowers the crossover but adds gate capacitance on the
tap, which costs more phase. The pair at half its width keeps the current
and halves the tap's load, at the cost of sqrt(2) in the pair's offset
(4 um would double it). With it core 1's output common mode was 8.73 mV
from VCM 1 us after power-up at ss_cold, 40 MS/s (8.72 mV at 10 MS/s), and
output_cm_sigma at ss_cold, 10 MS/s, 50 samples, was 7.33 mV against
7.35 mV with the wider pair at half current.

After the fix every loop keeps at least 64.41 degrees at the locked corners
(core 2 at ss_cold, 10 MS/s) and 61.72 at the crossings (core 2 at
ff_cold_rcworst, 10 MS/s). The VTCM loop keeps 66.63 and 63.22.
