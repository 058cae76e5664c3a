# Bias: the VTCM loop's error amplifier and its margin

Block: kudrel_bias, VTCM loop.

## Symptom

- First versions: the replica's source SR settled 20-40 mV from its target
  at tt and ss_cold, with VTCM near 0.1-0.2 V; with a common-source second
  stage the loop had about 0 degrees of phase margin (scratch AC, core 1 as
  load, tt, 40 MS/s).
- With the five cores' top plates on VTCM (bench replica_pm, tt), the margin
  measured at the follower's gate was 28 degrees at 40 MS/s and 41 at 10 MS/s.
  Measured at the error amplifier's input the loop gain rose again above
  10 MHz, a sign that the voltage injection no longer held there.

## Cause

- An NMOS pair at a 0.88 V input common mode under a PMOS mirror: at 1.2 V
  the pair's drain sat 0.06 V above its source (triode), at 1.08 V less.
- Two high-impedance nodes gave two low poles.
- The 40u/4u input gate (about 1 pF) behind the 133 k divider from SR made a
  pole near 1 MHz, inside the loop's bandwidth.

## Fix

- The error amplifier compares two thirds of SR with two thirds of the
  target (rhigh dividers), so its NMOS pair runs near 0.6 V with room under
  the mirror.
- VTCM is driven by an NMOS follower; the error amplifier's output EAX, with
  3 pF, is the loop's one slow node.
- Input pair 10u/2u and a 67 k divider; the follower carries 80 uA (20 uA at
  SPEED=0) into 4 pF on VTCM against the top-plate resets.
- The loop is measured at the follower's gate, where a gate meets the error
  amplifier's high-impedance output: 69-75 degrees at 40 MS/s and 80-83 at
  10 MS/s over tt, ss_cold and ff_hot with the five cores as load (replica_pm,
  figure vtcm_pm_deg).
- The loop gain stays near 24 dB (the kit's NMOS output resistance at 10 uA),
  so SR lands a few mV from its target; the largest error is at 1.08 V
  (ss_cold), where it lowers the 40 MS/s gain by about 1 %.
