# clkgen: phase-to-complement skew near its limit at ss_cold

- Symptom: after the drivers grew, skew of P1E against P1EB reached 44 ps
  at ss_cold (limit 50 ps), 29 ps at tt. The complement led on one edge and lagged on
  the other, so it was rise/fall imbalance, not one path being slower.
- Cause: each complement comes through an always-on transmission gate whose
  rising output lags, while the phase's predriver inverter (N-heavy, 2u/3u)
  pulled down fast and pulled up slowly.
- Fix: P-heavy predrivers (early 1.5u/4.5u, main 5u/12u). Worst skew is now
  21 ps at ss_cold, 10 ps at tt, 8 ps at ff_hot.
