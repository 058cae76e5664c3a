# cores: replica loop margin of cores 2 and 3 at 10 MS/s

Blocks: kudrel_core2, kudrel_core3 replica loops (schematics).

## Symptom

Measured by double injection at the gates on RRM (bench replica_pm), core 2
had 58.79 degrees and core 3 62.14 at ss_cold, 10 MS/s. At the crossing
ff_cold_rcworst, 10 MS/s they had 56.18 and 59.19. The replica_pm row asks
for 60 at every corner and crossing.

## Cause

An AC reading of core 2 at ss_cold, 10 MS/s, taken from the bench's two
runs and from scratch copies of its deck, places the poles as follows.

| Node | Pole | Phase at 3 MHz |
|---|---|---|
| VCTRL, 2.3 M (XMEB, XMED) against 12.6 pF | 5.6 kHz, dominant | -90 deg |
| VR, 133 k against 134 fF, VCTRL held | 8.9 MHz | -15 deg |
| RRM, the error amplifier's gate (158 fF) behind the string's 42 k | about 25 MHz | -7 deg |
| error amplifier, mirror (near 20 MHz) with its zero, and tail | | -9 deg |

The loop crossed over at 2.77 MHz, where these poles took 31 degrees beyond
the dominant pole's 90. Some 6 of them come from the rppd string's own
capacitance, as ideal resistors in its place show. Core 3 has the same
replica and error amplifier and 14.2 pF on VCTRL against core 2's 12.6, so it
crossed over lower, at 2.45 MHz, and kept a little more margin.

## Fix

- XCFF, a 24 um square MIM (0.87 pF) across the upper string from VR to
  RRM in both cores, as in core 1. With the upper string's 60 k it puts a
  zero at 3.1 MHz, and the tap now leads VR by 6 degrees at 3 MHz where it
  lagged by 7. In series with the gate it loads VR, whose pole falls to
  6.0 MHz (201 fF), so the loop gains about 3 degrees. On core 2 with its
  old XCVC at ss_cold, 10 MS/s, squares of 12, 18, 24, 30 and 36 um gave
  60.22, 61.35, 61.69, 61.22 and 60.55 degrees.
- Core 2's XCVC from 60 to 68 um square (5.4 to 6.9 pF), which with the
  sinks' gates puts some 14 pF on VCTRL, as in core 3. With XCFF alone its
  loop kept 61.69 degrees, crossing over at 2.85 MHz. Now it crosses at
  2.57 MHz.

Margins in degrees after the fix, from `signoff sim signoff/kudrel.toml
replica_pm --corner C --at speed=S` and `signoff sim signoff/crossed.toml
replica_pm --at speed=S`, with the figures before the fix in brackets. Core 1
is the earlier extracted view, before its own change.

| Corner, mode | core 1 | core 2 | core 3 |
|---|---|---|---|
| tt, 10 MS/s | 60.95 | 67.29 (62.46) | 67.24 (64.84) |
| ss_cold, 10 MS/s | 57.51 | 64.41 (58.79) | 64.99 (62.14) |
| ff_hot, 10 MS/s | 66.97 | 101.95 (100.78) | 101.21 (102.07) |
| tt, 40 MS/s | 77.05 | 78.66 (76.64) | 78.56 (77.81) |
| ss_cold, 40 MS/s | 75.08 | 77.72 (75.00) | 77.98 (76.79) |
| ff_hot, 40 MS/s | 80.49 | 81.51 (80.18) | 81.11 (80.70) |
| ss_hot_rcbest, 10 MS/s | 69.66 | 75.13 (72.02) | 74.97 (73.59) |
| ff_lowv_hot_rcworst, 10 MS/s | 64.30 | 103.28 (103.02) | 103.68 (105.60) |
| ff_cold_rcworst, 10 MS/s | 54.56 | 61.72 (56.18) | 61.85 (59.19) |
| ss_cold_rcbest, 10 MS/s | 62.40 | 67.61 (63.19) | 67.24 (65.06) |
| sf_cold, 10 MS/s | 59.15 | 65.18 (60.03) | 65.20 (62.61) |
| sf_hot, 10 MS/s | 66.73 | 74.41 (70.66) | 74.55 (72.84) |
| fs_cold, 10 MS/s | 59.91 | 66.26 (61.26) | 66.12 (63.62) |
| fs_hot, 10 MS/s | 67.26 | 88.93 (86.41) | 88.95 (88.47) |
| ss_hot_rcbest, 40 MS/s | 81.41 | 82.67 (81.41) | 82.55 (82.11) |
| ff_lowv_hot_rcworst, 40 MS/s | 78.80 | 80.98 (79.06) | 81.10 (80.32) |
| ff_cold_rcworst, 40 MS/s | 73.32 | 75.33 (72.48) | 75.33 (74.16) |
| ss_cold_rcbest, 40 MS/s | 78.06 | 79.45 (77.61) | 79.20 (78.50) |
| sf_cold, 40 MS/s | 76.01 | 77.86 (75.53) | 77.81 (76.86) |
| sf_hot, 40 MS/s | 80.08 | 81.92 (80.30) | 81.94 (81.33) |
| fs_cold, 40 MS/s | 76.52 | 78.23 (76.04) | 78.12 (77.23) |
| fs_hot, 40 MS/s | 80.24 | 81.88 (80.35) | 81.86 (81.28) |

Core 1's figures are those before its own change, which followed
("cores: replica loop margin read high at a loaded tap").

Where the margin is near 100 degrees (ff_hot, ff_lowv_hot_rcworst, fs_hot,
10 MS/s), the loop's DC gain is only 5 to 11 dB. The start-up follower
XMSU, with its gate on VR, conducts there and loads VCTRL. This is not
changed here.

## Start-up and mode change

`signoff sim signoff/kudrel.toml powerup --corner C --at speed=S`, the
design before the fix in brackets:

| Corner, mode | cm_up_mv | move_us |
|---|---|---|
| ss_cold, 40 MS/s | 8.285 (8.133) | 1.4506 (1.4506) |
| ss_cold, 10 MS/s | 8.471 (8.448) | 0.8506 (0.8005) |
| ff_hot, 40 MS/s | 9.646 (9.632) | 1.4503 (1.4503) |
| ff_hot, 10 MS/s | 13.163 (13.157) | 0.8002 (0.7503) |

The rows hold (20 mV and 2 us). At 10 MS/s the output common mode of one
core reaches the 5 mV band one read of the 10 MHz clock (100 ns) later. At
ss_cold the tail of core 3 (stages 3 and 5) is 5.18 mV at 1.95 us where it
was 4.79, from XCFF. At ff_hot the tail of core 2 (stage 2), whose VCTRL
now carries 12 % more capacitance, is 5.33 mV at 1.90 us where it was 4.15.

## Fault case

tests/faults/core3_compensation_cap_missing.patch still applies to core 3
(4 lines lower). Without XCVC, core 3 has 28.00 degrees at ss_cold,
10 MS/s, crossing over at 7.01 MHz, so the replica_pm row still fails.
