# kudrel_core1: start-up late at ss, 1.08 V, 85 C

Block: kudrel_core1 replica bias, extracted.

## Symptom

Power-up at the crossing ss_hot_rcbest (ss, 1.08 V, 85 C, passives best),
40 MS/s, on the design of commit 5e6c061: core 1's output common mode was
23.28 mV above VCM 1 us after VDD was up, against the startup row's 20 mV
(`signoff sim signoff/crossed.toml powerup --corner ss_hot_rcbest --at
speed=1`). Cores 2 to 5 read 10.0-11.9 mV there.

## Cause

A rerun of the same deck with core 1's replica nodes saved showed three
phases. Up to 0.35 us the tap follower XMSU lifts VCTRL to about 0.26 V,
where RRM (0.72 VR) no longer clears VCTRL by a threshold. From there to
0.8 us RRM sits 50-250 mV above RCM, the error amplifier is steered fully
and VCTRL slews at 0.5 V/us, which is the tail's 20 uA into some 40 pF of
sink gates (XMS1, XMS2, XMSR at L = 8 um). The last part is the loop's own
settling, with a time constant near 110 ns. The slew phase sets the delay.

## Fix

The error amplifier's tail XMET went from 20/2 um to 20/1.3 um, about 1.5
times the current, in the schematic and the drawn core. A bench copy with
a third 10 um finger on XMET (the same current) read 6.71 mV, and one with
two more fingers 1.45 mV.

More tail current moved the output common mode down by 1.2-3.2 mV (494.36 mV
at ff_hot, 10 MS/s, under the output_cm row's 495 mV). The outputs sit at
4 R_L VCM k_c / R, where R is the replica string from RRM to VSS, so XRR3
went from 49.34 to 49.14 um and XRR4 from 199.60 to 198.80 um. The tap is
now 1.9 % above the VCM string's.

## Results

Runs on the design of this fix:

| Run (design of commit ef292b8 unless marked) | Figure |
|---|---|
| `signoff sim signoff/crossed.toml powerup --corner ss_hot_rcbest --at speed=1` (tail only, commit 695ec9d) | cm_up_mv 12.64 |
| `signoff sim signoff/kudrel.toml amp_offset --corner tt,ss_cold,ff_hot --at speed=1,0 --samples 0` | output_cm 495.95-499.09 mV |
| `signoff sim signoff/crossed.toml amp_offset --at speed=1,0 --samples 0` | output_cm 495.86-500.77 mV |
| `signoff sim signoff/kudrel.toml replica_pm --at speed=1,0` (tail only, commit 695ec9d) | core 1 62.85 deg at least (ss_cold, 10 MS/s) |
| `signoff sim signoff/crossed.toml replica_pm --at speed=1,0` | core 1 60.56 deg at least (ff_cold_rcworst, 10 MS/s) |
| `signoff sim signoff/crossed.toml powerup --corner C --at speed=S`, eight crossings, both modes | cm_up_mv 4.71-18.11 (core 1 8.82 at most), mode change 1.85 and 0.95 us at most |

Core 1's margin at ff_cold_rcworst, 10 MS/s is thin. The worst loop there
is still core 2's, at 60.02 deg.

## Sampled rows and the extracted netlist's order

The amp_offset run with 50 samples on this design read output_cm_sigma
8.14 mV at ss_cold, 10 MS/s, against 6.06 mV before the fix, and higher at
all six corner and mode pairs (`signoff sim signoff/kudrel.toml amp_offset
--corner tt,ss_cold,ff_hot --at speed=1,0`). The same run on the old
extraction, with only XMET's length and the two string pieces' lengths
edited in place, read 6.06 mV. The new extraction numbers the devices
differently, so the seeded samples draw other offsets for the same
circuit. A 50-sample sigma carries about 10 % of its own value as sampling
error, and any change to the drawn core can move the sampled rows by that
much or more. The other sampled rows read amp_offset 7.80 mV, gain_spread
1.8116 and gain_sigma 0.71 % in that run.
