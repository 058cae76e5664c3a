# cores and bias: start-up slower than 1 us at 10 MS/s

Blocks: kudrel_bias (VBP), kudrel_core1-3 (VCTRL).

## Symptom

Second-cut design, powerup bench (whole converter, VDD from 0 V, no initial
state): at 10 MS/s every core's output common mode was still 1.02-1.14 V
1 us after VDD was up, against the 20 mV of the startup row; 34-35 mV at
40 MS/s at ss_cold and ff_hot.

## Cause

- VBP drives some 40 pF of tail gate (tails at L = 2 um) and was pulled down
  by 40 uA, 10 uA at SPEED=0: it slewed for 0.4 us (1.6 us at 10 MS/s).
- Core 1's sinks (L = 8 um) hang some 12 pF on VCTRL, which the error
  amplifier lifts with 10 uA (2.5 uA at 10 MS/s).

## Fix

- VBP carries 160 uA in both modes: 16 units at 10 uA, and at SPEED=0 64
  units at 2.5 uA, switched in.
- A follower in each core (XMSU, gate on the replica output VR, source on
  VCTRL) lifts VCTRL while VR sits far above VCM; in operation its gate is
  below its source and it is off.
- Result: startup 5.4-9.3 mV over tt, ss_cold and ff_hot in both modes, and
  the output common mode settles to a SPEED change in 0.65-1.05 us
  (bench/powerup.sp, schematic). The benches that power up now warm up 1 us.

## Later change

Core 1's follower has its gate on the replica string's tap RRM since the
third session of the second cut: on VR it leaked into VCTRL at ff_hot,
10 MS/s and pulled the output common mode down by 12 mV. On the tap it
lifts VCTRL less, so it is 8 um wide. Cores 2 and 3 keep the follower on
VR; on the tap they started too slowly at ss_cold
(doc/notes/core1-output-cm-nominal.md).

Cores 2 and 3 since kept the follower on VR with a PMOS switch in its
drain, which a detector on the error amplifier's mirror opens once the
loop is up: on VR alone the follower conducted in operation at 10 MS/s hot
(note "kudrel_core2, kudrel_core3: start-up follower on in operation").
