# settle: the final value, the held runs and stage 2's start

Block: bench/settle.sp with kudrel.settle (kudrel_core1 on kudrel_stage2).

## Symptoms

1. The final value was read 20 ns into a held amplify phase, while the
   residue went on drifting (0.7 % in 50 ns, 2.6 mV at ss_cold): the read
   sat in a drift that nothing explained (design review R13).
2. Two behavioural sources sat between the clock generator and stage 2's
   SE and SEB, to hold its top plates at the start (design review R14).
3. A first version of the shorter held run wrote the run's selector into B
   sources as `{late}*v(...) + {1-late}*v(...)`; ngspice evaluated that as 1,
   so both decisions were high and the input sat at 1 V and 0 V: at ss_cold
   the residue stuck at +860 mV. A staircase in the flash bench used a
   parameter `e`, which a B source reads as Euler's number.

## Causes

1. With the clock held nothing switches: the replica loop and VTCM leave
   their switching steady state, the output common mode moves by several mV,
   and the residue follows it (tt, 40 MS/s: -3.97 mV of common mode and
   +1.64 mV of residue in the 50 ns after the final value, 0.16 mV of it apart
   from the common mode).
2. The sources stood in for an operating point that the bench no longer
   solves: it starts from 0 V with `uic`, where floating top plates are no
   singularity.
3. Parameters inside B-source expressions.

## Fixes

1. The held runs write the residue and the output common mode, and
   kudrel.settle reads the final value where the residue first moves by
   less than 0.01 mV/ns (over 1 ns), from the 10 ns read on. The drift after
   it is printed apart with the common mode's share. The holds last a count
   of periods (two at 40 MS/s, one at 10 MS/s), and the +0.4 V run converts
   only +0.3 V and +0.4 V after the warm-up (the same history as in the
   long run), so it is ten periods shorter.
2. The clock generator drives stage 2 directly; nothing else is needed.
3. The selector is a node (VLATE) and the B sources multiply by v(late);
   the edge parameter is named tedge.

Figures (bench/settle.sp with kudrel.settle, 40 MS/s): at tt the final value
is read 21.2 ns (x = -0.4 V) and 25.6 ns (x = +0.4 V) into the amplify phase
and err_mv is 1.95 mV; at ss_cold 28.5 ns and 31.5 ns, err_mv 2.64 mV (the
first cut's CI run read 1.72 mV at ss_cold at 20 ns, before the source
impedances and wire loads). The shorter +0.4 V run gives the same final value
as the held conversion 11 of the long sequence within 0.001 mV (tt).
