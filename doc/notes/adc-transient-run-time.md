# adc: run time of the whole-converter transient (design review R8)

Block: the whole-converter ramp transient (kudrel_adc, deck of the adc bench),
tt, 40 MS/s, one thread.

## Symptom

The first timed run (adc bench, tt, 40 MS/s, from ngspice's operating point,
3 warm-up + 96 ramp + 4 flush conversions, reltol 1e-4 in the deck) was cut
to 6 periods after 21 s a period: the whole ramp would have taken over 35 min.
At reltol 1e-3 a period took 11 s, and the whole transient about 17 min
(1011 s, adc bench at tt, 40 MS/s), with 6 min more for the block runs that
build the tables.

After the start moved to a power-up (doc/notes/adc-operating-point.md) the
run still took about 20 min against the 15 min budget of the plan. On this
machine, with other jobs running: 936 s for 114 conversions (117 periods,
14 warm-up conversions, start from 0 V with uic), `method=gear reltol=1e-3`.

## Cause

- ngspice's own accounting (rusage): device evaluation 787 s (84 %), LU
  factorisation and solution 124 s (13 %). 20,880 accepted and 5,253 rejected
  time points, 97,288 Newton iterations at about 8 ms each.
- This ngspice build uses Sparse 1.3 unless told otherwise (its log says
  "Using SPARSE 1.3 as Direct Linear Solver"), although KLU is compiled in.
- The number of time points is set by the truncation tolerance, trtol x
  reltol (7e-3 at the defaults): looser values saved iterations but moved the
  stage-1 and stage-2 residues by 0.3-1 mV against a tight run (reltol 1e-4,
  trtol 1), and so did a larger maximum step (2 ns instead of T/50 = 0.5 ns).
- Where the run starts from a solved operating point (the earlier deck),
  gmin and source stepping fail and the transient operating point succeeds
  after 31-35 s; the state it leaves depends on the numerical path (with KLU
  at reltol 1e-3 the stages started with dead outputs and needed about ten
  conversions to recover). The current deck starts from 0 V and has no
  operating point.

## Fix

`.option klu` in the ramp deck; everything else unchanged (gear, reltol 1e-3,
trtol 7, maximum step T/50). Full ramp: 776 s instead of 936 s, the same
decisions in all 114 conversions and the same residues within 0.001 mV after
the warm-up. With the present 22 warm-up conversions (125.5 periods) that is
about 830 s on this machine.

Against a tight run (reltol 1e-4, trtol 1, 3.9 times the time) on 8 ramp
samples after the 22 warm-up conversions, this setting gives the same
decisions in every measured conversion; the residues differ by at most
0.06 / 0.31 / 0.22 / 0.77 / 1.47 mV at stages 1 to 5, which is at most
0.16 mV referred to stage 1's residue (each divided by G^(k-1)). The raw
residues of stages 2 to 5 stay within 0.3 mV only with trtol near 20 at
reltol 1e-4 (60 % more iterations).

Not adopted: reltol 1e-4 (6 % more iterations; residues within 0.04 mV of
reltol 1e-3 after the warm-up), trapezoidal integration (its transient
operating point did not finish with KLU), abstol 1e-10 with vntol 1e-5
(1.6 mV residue errors), chgtol 1e-13 (more iterations). The next lever is the
warm-up (22 of 122 conversions): the plan's start from a converged state
(.ic) with at most 4 warm-up conversions.
