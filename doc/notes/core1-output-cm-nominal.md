# kudrel_core1: output common mode outside 495-505 mV

Block: kudrel_core1 replica bias, extracted.

## Symptom

The CI run of commit 61d09ce put the drawn core's output common mode at
493.7-507.8 mV over tt, ss_cold and ff_hot in both modes (amp_offset,
nominal), four of six outside the output_cm window. The spread alone, 14 mV,
was wider than the window.

## Cause

Hand reruns of the amp_offset deck, with the replica's nodes saved, split
the error into four parts.

| Part | Size | Where |
|---|---|---|
| Start-up follower XMSU leaking into VCTRL | -12 mV | ff_hot, 10 MS/s |
| String mode switches too narrow | -5 to -11 mV | 40 MS/s, worst at ss_cold |
| Error amplifier's systematic offset | +1 to +5 mV | 40 MS/s, worst at ff_hot |
| Lift from reset to the end of the amplify phase | +3 to +8 mV | every corner |

- XMSU had its gate on VR, 0.14 V above its source at ff_hot in the 10 MS/s
  mode. Its subthreshold current pulled VCTRL up, the sinks took more, and
  VR settled 11 mV low. Without the device the error was 1 mV.
- At 40 MS/s the replica string runs through a transmission gate and a 4 um
  switch, the load through a 20 um switch. The string then drew less than a
  quarter of a load's current, and the stage's output sat under VR.
- In the amplify phase the top plates sit 12-20 mV under VTCM. The pair's
  sources follow, and the tails, close to the edge of saturation, give more
  current into the loads.

## Attempts

Each figure is amp_offset at the six corner and mode pairs,
`signoff sim signoff/kudrel.toml amp_offset --corner C --at speed=S
--samples 0`, on the extracted core of the working tree named.

1. XMSU's gate on the tap RRM, where it stays at or under its source in
   operation, and the string switches 16 um (transmission gate's nmos) and
   6 um: 505.6-511.1 mV. The spread fell from 14.1 to 5.5 mV, but the
   amplify phase's lift and the amplifier's offset keep it high.
2. The replica string's tap 1.7 % above the VCM string's, totals kept, so
   that VR sits 8.4 mV under VCM: 497.3-503.3 mV, all six met. The replica
   loop's margin fell to 59.0 deg at ss_cold, 10 MS/s, against 60
   (`signoff sim signoff/kudrel.toml replica_pm`). The wider switches' and
   the follower's capacitance on the tap cost it; 8 um switches gave 59.55.
3. 8 um switches and a 0.88 pF MIM capacitor XCFF from RRM to VR, drawn over
   the strings (commit b3d3cf4): the tap follows VR above the string's pole.
   Output common mode 497.3-502.2 mV, replica_pm 61.73 deg at ss_cold,
   10 MS/s (it was 60.18 in the CI run of commit 61d09ce). DRC and LVS pass.

## Follow-ups of attempt 3

- Start-up. With its gate on the tap the follower lifts VCTRL to 0.71 VR
  less a threshold only. The powerup bench at ss_cold left core 1 ringing
  around its common mode until about 1.15 us at 10 MS/s (startup 17.96 mV
  against 20), and the same change in cores 2 and 3 left stages 2 to 5 up
  to 388 mV high 1 us after power-up. Cores 2 and 3 went back to the
  follower on VR (their output common mode has no row); core 1's follower
  is 8 um wide to make up the early lift, which costs 1.2 mV of output
  common mode at ff_hot, 10 MS/s. Startup then gave 7.48-13.13 mV, core 1
  0.00-2.64 mV, and the mode change 0.75-1.45 us
  (`signoff sim signoff/kudrel.toml powerup`, three corners, both modes).
- Mode gain. The lower common mode moved gain_mode_change at tt from -0.98
  to -1.22 % (`signoff sim signoff/kudrel.toml gain_modes`). The 10 MS/s
  load factor went from x3.78 to x3.81 (XRLP2, XRLN2).
- Crossings. crossed.toml now runs the drawn core. The replica loop's
  margin there was 59.81 deg at ff_cold_rcworst, 10 MS/s: the drawn
  strings' wiring puts a pole on VR near the crossover, which XCFF does not
  reach. A 1.97 pF MIM capacitor XCCTRL on VCTRL, drawn in the free space
  between the strings and the left column, lowers the dominant pole.
  XCFF sits centred where the two strings meet, so that its plate covers
  both strings alike; only its two tabs cross the VCM string's two lowest
  stripes.
- Settling and gain spread. The lower common mode at ss_cold, 40 MS/s took
  settle from 2.90 to 3.001 mV against 3, and the 50 samples of gain_spread
  at ss_cold, 40 MS/s, drawn anew since the netlist gained devices, put one
  at 1.7985 against 1.80 (the mean, 1.840, had not moved). Hand reruns of
  the settle deck split it: without the trim 2.676 mV, with the old 4 um
  switches 3.257 mV, without XCCTRL 2.976 mV, without XCFF or with the old
  follower 3.001 mV. Settling at ss_cold follows the output common mode
  there. The string switches went back to 16 um, which lifts ss_cold at
  40 MS/s most, the degeneration fell by 1 % (XRS1, XRS2 5.88 um, XRSX
  36.73 um), which raises G by 0.5-0.8 % in both modes alike, and the trim
  went to 2.1 % to centre the crossings, whose hot corners the wider
  switches lift at 40 MS/s.

## Result

amp_offset nominal on the final working tree, drawn core:

| Corner | 40 MS/s, mV | 10 MS/s, mV |
|---|---|---|
| tt | 499.16 | 498.57 |
| ss_cold | 498.44 | 499.40 |
| ff_hot | 501.59 | 496.28 |

Over the eight crossings the same bench gave 496.27-504.01 mV
(`signoff sim signoff/crossed.toml amp_offset --at speed=1,0`). On the same
tree, 50 samples a corner and mode: gain_spread 1.8085-1.9218, gain_sigma
0.0087 at most, amp_offset 12.56 mV at 3 sigma; replica_pm 64.00 deg worst
at the locked corners and 61.92 deg at the crossings; settle 2.934 mV at
ss_cold, 40 MS/s; gain_mode_change -0.858 to +0.868 %; startup 8.75 and
13.11 mV at ss_cold and ff_hot, 10 MS/s. DRC and LVS pass after each
change.

## Status

The nominal row is met on the locked corners and at the crossings. The CI
run of commit a6febcd gave the same figures: 496.28-501.59 mV, and
496.27-504.01 mV at the crossings, with settle 2.934 mV, gain_spread
1.8085-1.9218 and gain_mode_change -0.858 to +0.868 %. The trim is for the
drawn core: the schematic, without the core's wiring, lifts less in the
amplify phase and sits some 5 mV lower (hand reruns of the amp_offset deck
with the schematic core in place of the extracted one). The replica_pm
bench opens the loop at both gates on the tap, since the follower shares
it. The common mode's spread under mismatch is a separate row
(doc/notes/core1-output-cm-sigma.md).
