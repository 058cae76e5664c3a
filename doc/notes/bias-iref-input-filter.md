# Bias: the power-up transient stopped at tt on the bare IREF input

Block: kudrel_bias, in bench powerup (whole converter from VDD = 0 V, then
SPEED moved to the other mode).

## Symptom

The CI run of commit a9958b8 stopped the powerup run at tt, 40 MS/s with
"Timestep too small; time = 1.80035e-06 ... trouble with node iref", 0.6 us
after SPEED fell and on an edge of the 10 MHz clock. Rows startup,
mode_change_down and mode_change_up gave no value there, and the
configuration ended in ERROR. The same run
(`signoff sim signoff/kudrel.toml powerup --corner tt --at speed=1`) stopped
at the same instant on this machine. The CI run of commit 6fd5c18, whose
clock generator differed, had run through.

## Cause

IREF is a diode node on an ideal bench current source with only some 60 fF
of gates on it. At quarter bias the switch XMNS joins three more diodes
through a small node (ND1), and the comparators' tails hang on VBN, which
joins IREF through the 10 kohm filter. The timestep collapsed on that node
at the clock edge. The same node stopped the
first 10 MS/s converter run (bias-stiff-vbn-filter.md).

## Fix

A 1 pF MIM capacitor (XCIR) on IREF, a pole of some 7 ns with the diodes'
1/gm. The power-up and mode-change figures (`signoff sim
signoff/kudrel.toml powerup`, one corner and mode a run, extracted core 1,
the design of this change) are listed below.

| Corner | Mode | startup | mode change |
|---|---|---|---|
| tt | 40 MS/s | 8.72 mV | 1.40 us |
| tt | 10 MS/s | 8.54 mV | 0.75 us |
| ss_cold | 40 MS/s | 7.78 mV | 1.45 us |
| ss_cold | 10 MS/s | 10.59 mV | 0.80 us |
| ff_hot | 40 MS/s | 9.82 mV | 1.45 us |
| ff_hot | 10 MS/s | 13.61 mV | 0.75 us |

The limits are 20 mV and 2 us. Every run reached its end on gear.

## Check at a tighter tolerance

The design review of the late changes (section 8, C2 and C10) asked whether
the stop was numerical. The failing deck of commit a9958b8 (no filter), with
its reltol raised from 1e-3 to the configuration's 1e-4 and nothing else
changed, ran by hand through its 3 us at tt, 40 MS/s: startup 8.62 mV and
mode change 1.40 us, against 8.72 mV and 1.40 us with the filter at 1e-3.
So the stop was the solver's, and the filter leaves the figures as they
were. The filter stays: the powerup deck keeps its 1e-3 for run time.
