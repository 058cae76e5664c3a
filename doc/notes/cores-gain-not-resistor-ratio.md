# cores: stage gain set by MOS output resistances, not by resistors alone

Block: kudrel_core1 (and core2, core3, scaled from it).

## Symptom

- With the split-tail, degenerated PMOS pair (architecture option (b)) and
  the tails given the planned 0.2 V, the simulated gain moved 11 % between
  the modes (tt: G 1.81 at SPEED=1, 1.62 at SPEED=0) whatever common factor k
  scaled the load and degeneration resistors (k = 2.6 and k = 4 gave the same
  G at SPEED=0).
- The gain read by an AC analysis (top plates tied to VTCM through 1 Gohm)
  was 11 % above the one in the switched bench.
- The gain moved 2.8 % for 7 mV of top-plate common mode; in the 50-sample
  mismatch run its sigma is 2.6 % at SPEED=1.

## Cause

- At 0.2 V of headroom a PMOS tail at 300 uA sits at the edge of saturation:
  r_tail = 4.5 kohm (W = 150 um), 7.2 kohm (W = 300 um), 12 kohm even at
  W = 1200 um. It is in parallel with Rs/2 = 1.95 kohm at the source node, so
  Z_s = Rs/2 || r_tail is mostly a transistor property. At quarter current
  r_tail is 9 Rs/2 instead of 3.7 Rs/2, so Z_s does not scale with Rs.
- The output sinks (r 28 kohm) and the short pair (r_o 6.5 kohm, 37 kohm
  degenerated) load R_L = 6.13 kohm by about 25 %. The product I R_L is fixed
  near 1.5 V by the loop gain (I R_L = G (1+L) / (gm/Id)), so these ratios
  cannot be scaled away.
- The AC bench's 1 Gohm resistors carried the pair's gate tunnelling current
  and raised the top plates by some 35 mV: a different operating point, not a
  different gain definition.

## Fix (first cut)

- Tails W = 300 um (r_tail 4.5 -> 7.2 kohm); VBP unit and replica tail scaled
  with them.
- Load and degeneration switched by separate factors, k_L = 1.95 and
  k_s = 1.84, chosen from the simulated gm, r_tail, r_sink and r_pair of both
  modes (the plan's one common k left the mode difference at 11 %). Result at tt: G 1.918 / 1.926 (0.4 %).
- Open: G at ss_cold is 1.839 (below 1.88). A resistor-ratio gain needs
  r_tail >> Rs/2 and r_sink, r_pair >> R_L, which 0.2 V of tail headroom at
  1.08 V does not give; the plan's option (a) (constant-gm tails, no
  degeneration drop) or more headroom for the tails are the candidates;
  design review R10 takes it up (second cut: doc/notes/cores-gain-second-cut.md).
