# clkgen: non-overlap gap below its window at ff, 1.32 V, 0 C

Block: kudrel_clkgen in bench clkgen, on the converter's phase loads.

## Symptom

The CI run of commit abe46a6 missed clock_gap12 and clock_gap21 at the
crossing ff_cold_rcworst, with 0.297 and 0.291 ns against the 0.3-0.8 ns
window. A rerun of all eight crossings
(`signoff sim signoff/crossed.toml clkgen`) gave gaps from 0.291 ns there
to 0.668 ns at ss_hot_rcbest. The three locked corners passed.

## Cause

The gap is made of gate delays only: NAND, Z, the falling edge of the delay
inverter D, and the main driver. Those spread by 2.3x from the fastest
crossing to the slowest, against a window of 2.67x. The fastest crossing
(ff, 1.32 V, 0 C) is faster than ff_hot, so the window had no room left at
its lower end.

## Fix

A 2 kohm rppd (0.5 um by 4 um) sits between each delay inverter's NMOS and
its output D1 or D2. It slows only the falling edge of D, which is in the
gap, while the rising edge, which sets the early lead, stays as it was. The
resistor adds about the same time at every corner, so the gap's spread
falls to 2.0x. The drivers, the edges and the lead are unchanged.

A first try with 4 kohm (l 7.5 um) gave 0.405-0.412 ns at ff_cold_rcworst
and 0.746-0.761 ns at ss_hot_rcbest, too close to 0.8 ns.

Results with 2 kohm, from `signoff sim signoff/kudrel.toml clkgen` and
`signoff sim signoff/crossed.toml clkgen`:

| Corner | gap12 (ns) | gap21 (ns) | lead1 (ns) | lead2 (ns) |
| --- | --- | --- | --- | --- |
| tt | 0.476 | 0.466 | 0.210 | 0.217 |
| ss_cold | 0.705 | 0.690 | 0.292 | 0.303 |
| ff_hot | 0.371 | 0.364 | 0.167 | 0.173 |
| ff_cold_rcworst | 0.353 | 0.347 | 0.153 | 0.158 |
| ff_lowv_hot_rcworst | 0.502 | 0.493 | 0.229 | 0.236 |
| ss_cold_rcbest | 0.693 | 0.679 | 0.292 | 0.303 |
| ss_hot_rcbest | 0.716 | 0.701 | 0.306 | 0.318 |
| sf_cold | 0.570 | 0.559 | 0.244 | 0.254 |
| sf_hot | 0.586 | 0.575 | 0.255 | 0.265 |
| fs_cold | 0.582 | 0.570 | 0.264 | 0.271 |
| fs_hot | 0.605 | 0.592 | 0.276 | 0.284 |

The gaps now span 0.347-0.716 ns, 47 ps inside the lower limit and 84 ps
inside the upper one. At the two extreme crossings the worst edges match the
runs before the change within 0.1 ps (128 ps at ff_cold_rcworst, 283 ps at
ss_hot_rcbest), and so do the leads within 3 ps.
