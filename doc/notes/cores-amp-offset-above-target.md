# cores: stage-1 amplifier offset above its 7 mV design target

Block: kudrel_core1, bench/amp_offset.sp.

## Symptom

50 seeded mismatch samples at tt: input-referred offset sigma 3.56 mV at
SPEED=1 (3 sigma 10.7 mV, row figure 11.1 mV) and 2.79 mV at SPEED=0
(3 sigma 8.4 mV). The specification's limit (15 mV) holds at tt; the design
target of the plan (7 mV) does not.

## Cause

In option (b) two current sources, the tails and the output sinks, carry most
of the current, and their mismatch reaches the input through the degenerated
transconductance: an error dI refers to the input as dI (Z_s + 1/gm), about
2 kohm. Their relative error is sigma(Vth) gm/Id, and I R_L is fixed near
1.5 V by the loop gain, so the input-referred figure is about (dI/I) x 0.6 V
per source whatever the scale: 0.1 % of current error is 0.6 mV. With the
headroom available (0.2 V tail, 0.3 V sink) gm/Id cannot be lowered far. The
pair itself (W L = 6 um^2, 0.9 mV per device) is not the main term.

## Fix (not done in the first cut)

Larger tails and sinks (W L of several hundred um^2 each), at the cost of
drain capacitance on the outputs and the source nodes (settling), or a
different gain stage (option (a): tails at I R_L near 0.2 V, so the bleed
current and its error are small). Design review R10 decides it together with
the gain (cores-gain-not-resistor-ratio).
