# kudrel_core1: gain and output common mode on the drawn core

Block: kudrel_core1, extracted (Magic, capacitance only).

## Symptom

The drawn core passes DRC and LVS, and its amplifier offset is 7.39 mV at
3 sigma (stage1.toml, 300 samples). Against the schematic, on the same
benches (`signoff sim signoff/kudrel.toml amp_offset gain_cm gain_modes
--samples 0`, and stage1.toml's samples):

| Figure | Schematic | Extracted |
|---|---|---|
| G over 300 samples | 1.855-1.961 | 1.794-1.901 |
| G, nominal, 40 MS/s (tt, ss_cold, ff_hot) | | 1.878, 1.842, 1.880 |
| output common mode, nominal, both modes | 490.9-504.6 mV | 493.2-507.0 mV |
| output common mode sigma, 10 MS/s | 6.1-6.5 mV | 4.9-5.9 mV |
| G between modes (gain_modes: tt, ss_cold, ff_hot) | | -1.69, +0.15, -0.79 % |

The schematic's figures are those of the CI run of commit abe46a6 and of
the runs that the design review cites for R10 and R11.

## Cause

- The top plates of the sampling capacitors carry 25 and 26.6 fF of wiring
  to the pair's gates (doc/layout.md). That capacitance divides the
  sampled charge with the MIM units in the amplify phase, so G falls at
  every corner.
- The output common mode follows the replica strings and the sinks. The
  drawn strings carry their own wiring to the tap and the loads sit in
  series pieces, so the tap moves by a few mV from the schematic's value.

## Status

Not mended in this cut. The gain and common-mode rows (gain_floor,
gain_spread, output_cm, output_cm_sigma, gain_mode_change) are listed on
signoff/pending with the extracted figures. A mend would scale the load
resistors by the measured loss of G and retune the tap of the replica
strings, both in the schematic and in layout/core1.py, and then rerun the
extracted rows.

## Later change

The nominal output common mode was brought inside 495-505 mV in the third
session of the second cut (doc/notes/core1-output-cm-nominal.md); its
spread under mismatch stays open (doc/notes/core1-output-cm-sigma.md).
