# kudrel_core2, kudrel_core3: start-up follower on in operation

Blocks: kudrel_core2, kudrel_core3 replica bias (schematics).

## Symptom

The follower XMSU (drain on VDD, gate on VR, source on VCTRL) was meant to
be off once the replica loop is up. At 10 MS/s hot it was not, and the DC
loop gain at the tap fell to 5.0-10.5 dB at ff_hot,
ff_lowv_hot_rcworst and fs_hot (design review R34). Stages 2 to 5 then had
their output common mode set by the follower's threshold rather than by the
error amplifier. On the design of commit 130d908, `signoff sim
signoff/kudrel.toml replica_pm --corner ff_hot --at speed=0` gave 5.74 dB
for core 2 with 255 nA through the follower, and `signoff sim
signoff/crossed.toml replica_pm --corner ff_cold_rcworst --at speed=0` gave
29.82 dB with 15 nA.

## Cause

At 10 MS/s the sinks carry a quarter of the current, so VCTRL sits near
0.35 V at ff_hot against VR at 0.50 V. The follower then has 0.15 V of gate
drive, near its threshold when hot, and its transconductance from VR into
VCTRL is far above the error amplifier's output conductance (about 0.4 uS).
That closes VR -> XMSU -> VCTRL -> XMSR -> VR as a local loop inside the
replica loop, which takes most of the gain. With its gate on the tap RRM
(core 1's remedy) the follower could not lift VCTRL far enough at ss_cold,
and stages 2 to 5 were up to 388 mV high 1 us after power-up (design review,
section 9, finding D1).

## Fix

The follower keeps its gate on VR and gets a PMOS switch (XSUS, 2/0.3 um)
in its drain. A detector on the error amplifier's mirror drives the switch
through an inverter (XSUN, XSUV).

| Device | Size (W/L, um) | Role |
|---|---|---|
| XSUD | 0.5/4 | a quarter of the mirror XMEC, gate on EAD |
| XSUP | 0.5/4 | pull-up on SUY from VBP, a fifth of XSUD's current in operation |
| XSUN, XSUV | 0.5/0.13, 1/0.13 | inverter, SUY to the switch gate SUZ |
| XSUS | 2/0.3 | switch in the follower's drain |
| XMSU | 2/0.5 | follower, unchanged |

While RRM sits above RCM the error amplifier's pair steers its whole tail
into VCTRL, EAD has no current and XSUD is off. SUY is then high, SUZ low
and the follower lifts VCTRL as before. Once RRM comes within some tens of
mV of RCM, XSUD carries five times the pull-up's current, SUY falls to about
20 mV and SUZ rises to VDD, which holds the switch off. Both currents come
from VBP, so the ratio is the same in both modes. The switch started at
0.13 um and leaked 10 nA into VCTRL at ff_hot, 10 MS/s; at 0.3 um it leaks
under 1 nA.

## Results

DC loop gain (dB) and start-up current at the operating point (nA), cores 2
and 3 alike within 0.2 dB, from `signoff sim signoff/kudrel.toml replica_pm
--corner C --at speed=1,0` and `signoff sim signoff/crossed.toml replica_pm
--at speed=1,0` on commit c4c0546. The replica_dc row asks for 30 dB.

| Corner | 40 MS/s gain | 40 MS/s current | 10 MS/s gain | 10 MS/s current |
|---|---|---|---|---|
| tt | 47.90 | 0.012 | 53.97 | 0.013 |
| ss_cold | 49.68 | 0.000 | 55.35 | 0.000 |
| ff_hot | 40.60 | 0.872 | 51.13 | 0.896 |
| ss_hot_rcbest | 43.66 | 0.024 | 50.98 | 0.060 |
| ff_lowv_hot_rcworst | 42.12 | 0.851 | 51.93 | 0.873 |
| ff_cold_rcworst | 49.44 | 0.017 | 55.51 | 0.018 |
| ss_cold_rcbest | 48.14 | 0.000 | 53.98 | 0.000 |
| sf_cold | 48.10 | 0.001 | 54.52 | 0.007 |
| sf_hot | 37.56 | 0.069 | 51.54 | 0.440 |
| fs_cold | 49.09 | 0.001 | 54.58 | 0.001 |
| fs_hot | 45.25 | 0.112 | 51.59 | 0.115 |

The worst core's gain (t0_db, with core 1) is 37.56 dB at sf_hot, 40 MS/s.
Every replica_pm margin still holds. The lowest is core 2 at
ff_cold_rcworst, 10 MS/s, 60.02 degrees, where the old design read 61.72
with 29.82 dB of gain: the follower's local loop had lent the crossover
some phase. The detector's own gate load on EAD costs little: with XSUD
and XSUP at 0.15/4 um, a trial on the same commit not kept, the same
command gave 60.39 degrees there.

Start-up from `signoff sim signoff/kudrel.toml powerup --corner C --at
speed=S` on commit 9ccb66d: the largest |output common mode - VCM| of the
five stages 1 us after VDD is up (startup row, at most 20 mV), and the same
for stages 2 to 5 alone.

| Corner | Mode | cm_up_mv | stages 2-5 (mV) |
|---|---|---|---|
| ss_cold | 40 MS/s | 8.73 | 6.62-8.73 |
| ss_cold | 10 MS/s | 8.70 | 5.07-8.70 |
| tt | 40 MS/s | 8.59 | 5.98-8.59 |
| tt | 10 MS/s | 7.72 | 4.91-7.72 |
| ff_hot | 40 MS/s | 9.75 | 7.50-9.75 |
| ff_hot | 10 MS/s | 5.33 | 3.75-4.42 |

At ff_hot, 10 MS/s, an earlier design with the follower conducting gave
13.16 mV (note "cores: replica loop margin of cores 2 and 3 at 10 MS/s").
powerup was not run at the crossings.
