# Stage gain over corners, mismatch and input common mode (second cut)

Block: kudrel_core1, kudrel_core2, kudrel_core3 and kudrel_bias.

## Symptom

The first cut's stage-1 gain moved 0.3 %/mV with the top-plate common mode
(0.27-0.34 %/mV at 40 MS/s, one-conversion bench with the bias, tt, ss_cold,
ff_hot), had sigma(G)/G of 3.1-3.6 % over 50 seeded samples at 40 MS/s, and
spread 1.853-1.991 over the three corners at 40 MS/s.

## Cause

- VTCM was VDD - IREF x 20 k - |Vgs| of a 1.33 um x 0.15 um device, one for
  every stage. That device's threshold mismatch (about 5 mV) reached every
  stage's tail headroom at once, and the tails at 0.2 V sat where their
  output resistance falls steeply, so the gain moved with it.
- The stage's own input common mode reached its top plates: the zero code
  took both bottom plates of a half to VCM, so the top plates moved by 0.84 of
  (0.5 V - input common mode) in the amplify phase.
- Ideal tails and sinks (a scratch what-if) do not help on their own: the
  spread over the corners is then set by the pair's drain conductance at its
  1.08 V headroom, by the MIM/gate divider and by gm, and grows to 1.73-2.04.

## Fix

- kudrel_bias holds the pairs' sources at VCM + 0.65 (VDD - VCM) with a loop:
  a replica tail and one finger of the pair at the pair's current density,
  an error amplifier and a follower that drives VTCM. The tail and the pair
  share a change of VDD, which flattens the gain over VDD and temperature
  at the three corners.
- Tails L = 2 um, sinks L = 8 um, a larger replica (one quarter of a half)
  and a 16u/2u error amplifier in the common-mode loop.
- The zero code shorts each P half to its N half (XDSA, XDSB); the bottom
  plates then keep the sampled common mode.
- Mode factors: degeneration x4 and loads x3.72 at SPEED = 0.

Figures after the fix are in the design review table (R10, R11, R20) and the
README, from the runs named there.
