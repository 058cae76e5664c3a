# kudrel: the blocks at the crossed corners

## 1. Crossings

The locked corners (tt, ss_cold, ff_hot) cross process with the extremes of
supply and temperature. The converter must also hold where the ranges allow
the other crossings, so each block's shortest bench ran once at the eight
crossings of the architecture, on the schematic. They are the corners of
signoff/crossed.toml.

| Crossing | MOS | VDD | Temperature | rppd, MIM |
|---|---|---|---|---|
| ss_hot_rcbest | ss | 1.08 V | 85 C | best |
| ff_lowv_hot_rcworst | ff | 1.08 V | 85 C | worst |
| ff_cold_rcworst | ff | 1.32 V | 0 C | worst |
| ss_cold_rcbest | ss | 1.08 V | 0 C | best |
| sf_cold | sf | 1.08 V | 0 C | typical |
| sf_hot | sf | 1.08 V | 85 C | typical |
| fs_cold | fs | 1.08 V | 0 C | typical |
| fs_hot | fs | 1.08 V | 85 C | typical |

## 2. What was run

All figures below come from one run of `signoff run signoff/crossed.toml` on
commit f7f802f (the design of commit abe46a6, schematic, 2026-12-20),
except the clkgen and comp rows, which come from the CI run of commit
61d09ce with the clock generator's third fix (commit feb8816) and the
cascoded comparator (commit 0a9b7d6), and the flash row, which comes from
`signoff sim signoff/crossed.toml flash --at speed=1,0` at all eight
crossings on commit 7dfb656 with crossed.toml's flash bench (added for it;
no row of crossed.toml runs it in CI). `make test` runs crossed.toml on
every CI run.

crossed.toml simulates stage 1's drawn core from Magic's netlist, with
identical pieces written once with a multiplier, as kudrel.toml does. The
amp_offset and gain_cm rows below come from the CI run of commit 8f164b4
(the design of commit 115ad38).

The replica_pm and settle rows come from runs by hand on the design of
commit 115ad38: `signoff sim signoff/crossed.toml replica_pm --at
speed=0` and `--at speed=1`, which measures each loop by double injection
at its break, and `signoff sim signoff/crossed.toml settle --at speed=1`.

The powerup, replica_pm and output common mode rows come from runs by hand
on the design of commit ef292b8 (core 1's faster error-amplifier tail and
recentred replica string, design review X6): `signoff sim
signoff/crossed.toml powerup --corner C --at speed=S` at all eight crossings
in both modes, `signoff sim signoff/crossed.toml replica_pm --at speed=1,0`
and `signoff sim signoff/crossed.toml amp_offset --at speed=1,0 --samples
0`. The comp_offset row comes from runs by hand on the design of commit
d25990c, with 50 seeded samples at the two ff crossings in both modes
(doc/notes/comp-cascode-saturation.md). No row of crossed.toml runs powerup
or comp_offset in CI.

The benches run at the crossings are amp_offset (nominal sample: stage-1
gain and output common mode), gain_cm (gain against the input common mode),
clkgen, comp (decision delay), flash, replica_pm (the three cores' replica
loops and the bias generator's VTCM loop), settle (40 MS/s), powerup, and
comp_offset at the two ff crossings. Not run at the crossings: the
whole-converter adc bench, gain_modes, and the mismatch samples other than
comp_offset's. The adc bench takes about half an hour a run, so crossed.toml
is kept to block benches.

## 3. Results

The table gives the worst of the two modes (40 and 10 MS/s) where a row runs
in both; the comparator delay is the 40 MS/s figure.

| Bench | Figure | Limit | ss_hot rcbest | ff_lowv_hot rcworst | ff_cold rcworst | ss_cold rcbest | sf_cold | sf_hot | fs_cold | fs_hot | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| amp_offset | G, 40 MS/s | 1.88-1.96 | 1.758 | 2.033 | 2.023 | 1.718 | 1.855 | 1.897 | 1.835 | 1.899 | missed at 6 |
| amp_offset | G, 10 MS/s | 1.88-1.96 | 1.945 | 2.012 | 1.831 | 1.848 | 1.866 | 1.969 | 1.873 | 1.990 | missed at 7 |
| amp_offset | output common mode, lower mode (mV) | 495-505 | 498.4 | 495.9 | 498.0 | 496.3 | 496.5 | 497.5 | 498.2 | 497.9 | met |
| gain_cm | G's move with input common mode (%/mV) | at most 0.1 | 0.141 | 0.167 | 0.031 | 0.097 | 0.104 | 0.148 | 0.111 | 0.162 | missed at 6 |
| clkgen | gap P1-P2 (ns) | 0.3-0.8 | 0.732 | 0.519 | 0.369 | 0.709 | 0.588 | 0.605 | 0.597 | 0.620 | met |
| clkgen | gap P2-P1 (ns) | 0.3-0.8 | 0.718 | 0.510 | 0.363 | 0.695 | 0.578 | 0.595 | 0.586 | 0.609 | met |
| comp | decision delay (ns) | at most 0.6 | 0.492 | 0.280 | 0.176 | 0.539 | 0.382 | 0.352 | 0.420 | 0.389 | met |
| replica_pm | worst core's margin (deg) | at least 60 | 72.56 | 67.95 | 60.02 | 66.77 | 64.42 | 70.03 | 65.07 | 70.53 | met |
| replica_pm | VTCM loop margin (deg) | at least 60 | 75.58 | 71.52 | 63.22 | 69.64 | 67.33 | 73.69 | 66.54 | 73.13 | met |
| flash | codes seen | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | met |
| settle | residue error 10 ns into the amplify phase, 40 MS/s (mV) | at most 3 | 1.485 | 3.701 | 2.501 | 0.492 | 0.769 | 2.610 | 0.774 | 2.571 | missed at 1 |
| powerup | output common mode 1 us after power-up, worst core (mV) | at most 20 | 12.62 | 18.11 | 8.42 | 8.94 | 8.70 | 15.86 | 8.63 | 16.02 | met |
| powerup | mode change, 40 to 10 MS/s (us) | at most 2 | 1.701 | 1.850 | 1.300 | 1.251 | 1.350 | 1.751 | 1.351 | 1.751 | met |
| powerup | mode change, 10 to 40 MS/s (us) | at most 2 | 0.951 | 0.900 | 0.700 | 0.751 | 0.751 | 0.951 | 0.751 | 0.900 | met |
| comp_offset | 3 sigma about the mean, 50 samples (mV) | at most 50 | | 11.28 | 10.54 | | | | | | met where run |

With the clock generator of commit e354ca1, the CI run of commit 6fd5c18 gave
gaps of 0.347 to 0.716 ns and comparator delays of 0.304 to 0.696 ns over
the crossings. With that of commit feb8816,
`signoff sim signoff/crossed.toml clkgen` gave gaps of 0.363 ns
(ff_cold_rcworst) to 0.732 ns (ss_hot_rcbest).

## 4. Findings

- The clock generator's gap fell below 0.3 ns at ff, 1.32 V, 0 C. A
  resistor in the delay inverters' pull-down (commit e354ca1) met the gap at
  every crossing, but moved the comparator's phases so far that its offset
  search found no trip point in 38 of 300 runs at the locked corners, and it
  was reverted. A resistor in each NAND's pull-down (commit feb8816) delays
  the early and main rising edges together, meets the gap at every crossing
  and leaves the comparator's phases where they were
  (doc/notes/clkgen-gap-fast-cold.md). The rows clock_gap12 and clock_gap21
  of crossed.toml stay, as the gap's guard at the fast end.
- The stage-1 gain spreads from 1.72 to 2.03 over the crossings, against
  1.81-1.92 over the 50 samples of each locked corner. It rises with temperature and at low
  supply on fast devices: the pair's gm and its drain conductance at the
  tail's headroom set G beside the resistor ratio (design review R23, R24),
  and the VTCM loop, which flattens G over the locked corners, does not
  reach the crossings of fast devices with 85 C. G above 2 at two
  crossings takes the residue past +/-Vref at the ends of the full-scale
  range, where the next stages saturate, so the R10 fix does not hold
  there. The rows gain_floor and
  gain_ceiling of crossed.toml stay, and the cases are listed on
  signoff/pending.
- The gain's move with the input common mode follows the same headroom at
  1.08 V and 85 C. Listed on signoff/pending.
- On the drawn core the output common mode met 495-505 mV at every
  crossing (495.4-501.8 mV), thinnest at ff_lowv_hot_rcworst, 10 MS/s. The
  drawn core's top-plate wiring takes some 5 % off G, which widens the
  gain rows' misses at the slow crossings (1.718 at ss_cold_rcbest).
- Measured by double injection, the replica loops of cores 1, 2 and 3 had
  less than 60 degrees at ff_cold_rcworst, 10 MS/s, and core 1's at
  fs_cold, 10 MS/s, too. A feedforward MIM in cores 2 and 3, a larger
  VCTRL cap in core 2 and a narrower error-amplifier pair in core 1 gave
  every loop at least 61.72 degrees at every crossing (core 2 at
  ff_cold_rcworst, 10 MS/s; doc/notes/cores-replica-loop-small-cores.md,
  doc/notes/cores-replica-loop-loaded-tap.md). Cores 2 and 3's switched
  start-up follower and core 1's faster tail have since taken that to
  60.02 degrees (core 2) and 60.56 degrees (core 1), both there.
- The comparator's delay at ss, 1.08 V, 0 C with passives best was
  0.709 ns, as at ss_cold (0.752 ns), for the same cause. Cascodes on the
  preamplifier pair and 60 fF on its outputs (commit 0a9b7d6) bring it to
  0.538 ns there (`signoff sim signoff/crossed.toml comp --corner
  ss_cold_rcbest`) and 0.535 ns at ss_cold
  (doc/notes/comp-decision-delay-second-cut.md).
- Stage 1 settles within 3 mV at seven crossings and misses at
  ff_lowv_hot_rcworst, with 3.70 mV. The locked ff_hot, where the settle
  row (judged at the slow corner, as the specification sets it) does not
  run, gives 2.35 mV. The error follows temperature and the passives, as
  the outputs' own time constant would. Listed on signoff/pending
  (settle_hot, doc/notes/core1-settling-at-hot-crossings.md).
- Core 1 started late at ss_hot_rcbest, 40 MS/s, on the design of commit
  5e6c061: 23.28 mV from VCM 1 us after power-up. Its error amplifier's
  tail now carries about 1.5 times the current, so VCTRL slews into the
  sinks' gates faster (doc/notes/core1-start-up-slow-hot.md). Power-up and
  the mode changes now hold at every crossing in both modes: at most
  18.1 mV (cores 2 to 5 at ff_lowv_hot_rcworst, 40 MS/s) against 20 mV,
  thin there, with core 1 at 8.8 mV at most. The mode changes take at most
  1.85 us (ff_lowv_hot_rcworst, 40 to 10 MS/s) and 0.95 us the other way.
- The comparator offset at the two ff crossings is at most 11.3 mV at
  3 sigma, although the preamplifier's cascodes are in triode there
  (doc/notes/comp-cascode-saturation.md).
- The replica and VTCM loops keep at least 60.02 degrees, and the flash
  sees all four codes, at every crossing. The loops keep their rows in
  crossed.toml, whose margins are the thinnest there; the flash has none.
  With the cascoded comparator the flash saw each code on 20 of the 80
  staircase steps at every crossing in both modes, each threshold inside
  the 10 mV step that holds its ideal value.
