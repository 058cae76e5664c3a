# cores: common-mode loop margin of the small cores at 10 MS/s

Block: kudrel_core2, kudrel_core3 common-mode loops.

## Symptom

With the sinks' gates as the only compensation, core 3's loop had 27-45
degrees at 10 MS/s (ss_cold, tt, ff_hot) and 19 degrees at ff, 1.32 V, 0 C
with the passives worst (scratch AC, loop opened at XMEA's gate). Later, with
the replica strings at 1 um and the error amplifier's tap at 0.35 V, core 2
had 59.5 degrees at ss_cold, 10 MS/s (bench replica_pm).

## Cause

The error amplifier is the same in every core, while cores 2 and 3 have a
half and a quarter of core 1's sink gate, so their loops cross over near the
replica output's pole (the replica load at four times its value at 10 MS/s).

## Fix

- A MIM on VCTRL: 5.4 pF in core 2 and 10.6 pF in core 3.
- The error amplifier of cores 2 and 3 runs at half the unit current.
- Margins: 69 degrees or more over tt, ss_cold and ff_hot in both modes
  (replica_pm). The start-up follower (doc/notes/cores-start-up.md) keeps
  the slower VCTRL from lengthening the power-up.
