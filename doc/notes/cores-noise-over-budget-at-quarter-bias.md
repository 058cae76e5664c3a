# cores: noise over its budget at 10 MS/s

Blocks: kudrel_core1, kudrel_core2, kudrel_core3 (samplers and residue
amplifiers), as the sndr bench sees them. Stage 1 extracted, the rest
schematic.

## Symptom

With each stage's sampled kT/C added to the model beside its amplifier
noise, the noise referred to the converter's input is over the 0.8 mV rms
budget for all noise at 10 MS/s at every locked corner. The tt figures
below are from `signoff sim signoff/kudrel.toml sndr --corner tt --at
speed=1` and the same with `--at speed=0` on commit 0381c54, the others
from `signoff sim signoff/kudrel.toml sndr -j 1 --corner ff_hot --at
speed=1,0` and the same with `--corner ss_cold` on commit 6a0f6af, whose
noise estimate is the same. The amplifier noise is the .noise estimate with
each core held sampling, and both are referred to the input through the
stages' measured gains.

| Corner, mode | Amplifiers (uV rms) | Sampled kT/C (uV rms) | All noise (uV rms) | Corrected SNDR (dB) |
|---|---|---|---|---|
| tt, 10 MS/s | 759.5 | 288.5 | 812.5 | 40.767 |
| ff_hot, 10 MS/s | 768.5 | 327.9 | 835.5 | 40.833 |
| ss_cold, 10 MS/s | 765.8 | 263.9 | 809.9 | 40.785 |
| tt, 40 MS/s | 618.7 | 287.3 | 682.1 | 41.233 |
| ff_hot, 40 MS/s | 643.2 | 331.1 | 723.5 | 41.052 |
| ss_cold, 40 MS/s | 661.4 | 268.0 | 713.7 | 40.028 |

The SNDR rows still hold at 10 MS/s by 2.8 dB, because quantisation,
nonlinearity and the back end sit well under their share of the SNDR
budget.

## Cause

At quarter bias the amplifiers use almost the whole budget themselves. At
tt their noise at each stage's input is 556, 816 and 837 uV rms for cores 1,
2 and 3, against 428, 707 and 739 uV rms at 40 MS/s, and stages 2 and 3
are referred to the input through gains of only about 1.9 and 3.6. That
leaves sqrt(800^2 - 760^2) = 250 uV rms for the sampled kT/C, which with the
plan's capacitors (200, 100 and 50 fF a side) is 288 uV rms at tt. The plan
took kT/C to be far below the budget, but stages 3 to 5 at 50 fF a side
sample 405 uV rms each at their inputs, 112 uV rms referred for stage 3
alone.

The kT/C figure is itself low. It counts 2kT/C_s, but the charge frozen on a
top plate includes that on the plate's own capacitance C_p, which raises the
input-referred noise by sqrt(1 + C_p/C_s). On stage 1, C_p is about 52 fF a
side: 24 fF of wiring in the extracted netlist that these runs simulated
(`make extract`), and the pair's and the neutralising device's gates. Their
intrinsic gate capacitance was printed at the operating point of core 2's
noise deck (kudrel/noise.py, commit 6a0f6af) at tt, 40 MS/s: 11.6 fF and
2.7 fF on stage 2's top plate, and core 1's devices are twice as wide. The
operating point's figures leave out the overlaps, so C_p/C_s of 0.26 is a
lower bound, and stage 1's true kT/C is at least 12 % above the figure.

## Fix

Not mended. Doubling the capacitors of stages 2 to 5 would bring the kT/C
to about 250 uV rms and the noise at tt, 10 MS/s to the budget's edge, and
would slow their settling and their previous stages'. Lower amplifier noise
at quarter bias would leave more room. Both are changes to the cores.
