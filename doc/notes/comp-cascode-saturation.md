# kudrel_comp: preamplifier cascodes in triode while tracking

Block: kudrel_comp, the cascodes XM3 and XM4 with their gates on VDD, in
the benches comp and comp_offset.

## Symptom

The comp bench now prints `casc_margin_mv`, which is vds - vdss of XM3 and
XM4 (the PSP model's own saturation voltage) at 5.9 T, late in the track
phase of cycle 5 with the input 5 mV above the threshold. The smaller of the
two values is printed. A negative figure means the cascode is in triode.

The comp runs were made on commit f60be01, where the comparator is as on
main at ceea1f1, with these two commands.

- `signoff sim signoff/kudrel.toml comp --corner tt,ss_cold,ff_hot --at speed=1,0`
- `signoff sim signoff/crossed.toml comp --corner` followed by the eight
  crossings, with `--at speed=1,0`

| Corner | casc_margin_mv, 40 MS/s | tdec_ns, 40 MS/s | casc_margin_mv, 10 MS/s | tdec_ns, 10 MS/s |
| --- | ---: | ---: | ---: | ---: |
| tt | -10.1 | 0.286 | -121.9 | 0.333 |
| ss_cold | 126.7 | 0.535 | -4.5 | 0.680 |
| ff_hot | -84.1 | 0.172 | -169.3 | 0.175 |
| ss_hot_rcbest | 92.1 | 0.492 | -35.4 | 0.535 |
| ff_lowv_hot_rcworst | -94.1 | 0.280 | -189.3 | 0.345 |
| ff_cold_rcworst | -111.0 | 0.176 | -194.5 | 0.202 |
| ss_cold_rcbest | 153.5 | 0.539 | 28.3 | 0.618 |
| sf_cold | 100.8 | 0.382 | -32.6 | 0.498 |
| sf_hot | 37.7 | 0.352 | -94.8 | 0.414 |
| fs_cold | 16.9 | 0.420 | -100.7 | 0.503 |
| fs_hot | -44.8 | 0.389 | -150.5 | 0.441 |

The cascodes are in triode in 15 of the 22 cases. The worst case is
ff_cold_rcworst at 10 MS/s, at -195 mV. At 10 MS/s they are in saturation
only at ss_cold_rcbest. At 40 MS/s the decision delays match the CI run
of commit a6febcd. The comp_delay row applies at 40 MS/s only, and there the
delay is at most 0.539 ns. The 10 MS/s delays of 0.680 ns (ss_cold) and
0.618 ns (ss_cold_rcbest) are above 0.6 ns, but they have four times the
period.

## Cause

With its gate on VDD, a cascode's drain-source voltage is its gate-source
voltage less the load drop, vds3 = Vgs3 - I R, and this does not depend on
the supply. The operating points below come from ngspice runs of copies of
the comp decks that signoff wrote for the runs above, at the eight cases in
the table. The copies saved the PSP operating-point values of XM1 to XM4 at
5.9 T and stopped at 6 T.

| Corner, mode | Vgs3 (V) | load drop (V) | vds3 (V) | vdss3 (V) | vds1 (V) | vdss1 (V) | share of a DA step reaching CA |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| ss_cold_rcbest, 40 MS/s | 0.655 | 0.353 | 0.303 | 0.149 | 0.344 | 0.179 | 0.07 |
| ss_cold, 40 MS/s | 0.650 | 0.377 | 0.273 | 0.146 | 0.361 | 0.173 | 0.07 |
| tt, 40 MS/s | 0.634 | 0.467 | 0.167 | 0.177 | 0.433 | 0.199 | 0.13 |
| ff_cold_rcworst, 40 MS/s | 0.639 | 0.558 | 0.081 | 0.192 | 0.493 | 0.199 | 0.40 |
| ss_cold, 10 MS/s | 0.607 | 0.485 | 0.122 | 0.126 | 0.415 | 0.134 | 0.11 |
| tt, 10 MS/s | 0.604 | 0.564 | 0.040 | 0.162 | 0.464 | 0.154 | 0.57 |
| ff_lowv_hot_rcworst, 10 MS/s | 0.572 | 0.554 | 0.018 | 0.207 | 0.389 | 0.171 | 0.85 |
| ff_cold_rcworst, 10 MS/s | 0.666 | 0.652 | 0.014 | 0.209 | 0.462 | 0.150 | 0.90 |

The last column is gds3 / (gm3 + gmb3 + gds3) of XM3. It is a small-signal
estimate of how much of the latch's kick on DA reaches CA, and from there the
floating gate GP through the pair's Cgd.

The load drop ranges from 0.35 to 0.65 V, against the 0.4 V that the
comparator's header gives. High resistors (rcworst) raise it. At 10 MS/s the tail carries 23 uA at tt,
not the nominal 15 uA, and 70 uA at 40 MS/s. The load is four times higher
but the current is only three times lower, so the drop is about 0.1 V larger
in the quarter-bias mode. Vgs3 stays between 0.57 and 0.67 V in these
cases, so the drop decides the margin.

The stack of the pair and its cascode has room for both devices, but only
just in one case. In seven of the probed cases vds1 + vds3 exceeds
vdss1 + vdss3 by 0.12 to 0.32 V, so XM1 has the headroom that XM3 lacks and
the cascode gate is too high. At ff_lowv_hot_rcworst at 10 MS/s, the excess
is 29 mV.

## Effect on the comparator's figures

The offset ran as
`signoff sim signoff/crossed.toml comp_offset --corner ff_cold_rcworst,ff_lowv_hot_rcworst --at speed=1,0 --samples 50`
on commit f60be01, with 50 seeded samples per case and every sample measured.

| Corner, mode | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
| --- | ---: | ---: | ---: | ---: |
| ff_lowv_hot_rcworst, 40 MS/s | -0.37 | 3.64 | -11.28 | 10.54 |
| ff_lowv_hot_rcworst, 10 MS/s | -0.59 | 3.22 | -10.24 | 9.06 |
| ff_cold_rcworst, 40 MS/s | -0.50 | 3.34 | -10.54 | 9.53 |
| ff_cold_rcworst, 10 MS/s | -0.72 | 2.81 | -9.16 | 7.71 |

Sigma is the sample deviation over the 50 samples. These offsets are inside
what the CI run of commit a6febcd gave at the locked corners (-14.45 to
14.21 mV about the mean, worst at ff_hot, 40 MS/s). They also meet the
design budget of 30 mV at 3 sigma and the 10 mV budget on the mean
threshold error. Losing the shield has cost nothing measurable in the
offset or the delay at the corners and crossings that were run.

## Fix (not made)

The comparator is unchanged. A fixed gate voltage below VDD does not fit
every corner. ff_cold_rcworst at 10 MS/s needs the gate at least 0.195 V
lower, and ss_cold_rcbest at 40 MS/s puts XM1 into triode if it is more than
0.165 V lower. The gate has to follow the load drop instead. In the eight
probed cases, a gate at VDD less 0.34 to 0.39 of the load drop would keep
both XM1 and XM3 in saturation. ff_lowv_hot_rcworst at 10 MS/s sets both
ends of that range. Such a gate could come from a replica of the load
carrying the half-tail current from a VBN unit. The replica would be rppd at
about 0.37 of the load's value, shorted by SPEED in the same way.

The window is too narrow to build on alone. It should be widened by bringing
the 10 MS/s drop back to the 40 MS/s value, which means setting the
quarter-bias tail to a quarter of the full-bias tail, or the SPEED = 0 load
to three times the full-bias load. That gives back about 0.1 V at 10 MS/s.
It costs preamplifier gain in that mode, since the gain follows the drop.
The offset has room for this. About the mean, it stays within 14.5 mV at the
locked corners and 11.3 mV at the two ff crossings, against the 30 mV
budget. These figures are estimates from operating points and have not been
simulated. Before any change is committed, comp, comp_offset (50 samples)
and the benches that hold the comparator need to be rerun at the corners and
crossings.

No `[[spec]]` row was added for `casc_margin_mv`, because the figure is
negative at most corners.
