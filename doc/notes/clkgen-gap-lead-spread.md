# clkgen: gap and lead at the edges of their windows

- Symptom: with the final drivers, the gap at ss_cold was 0.780 ns (limit 0.8 ns) and the
  early lead 0.388 ns (limit 0.4 ns). Retrimming the delay inverter by 0.05 um
  moved the ff_hot lead to 0.153 ns (limit 0.15 ns). In five mismatch samples the lead varied by +/-10 ps.
- Cause: the lead was set by a minimum-length inverter (0.5u/0.75u at
  0.13 um) with a spread from ss_cold to ff_hot of 2.25x, against a window of
  2.67x. A device that small is also the main source of mismatch.
- Fix: delay inverter at L = 0.25 um (0.7u/1.75u), with its P/N ratio
  trimming lead (its rising edge) against gap (its falling edge). ss_cold/ff_hot
  spread fell to 1.76x (lead) and 2.0x (gap), both centred in the window: gap
  0.350-0.698 ns, lead 0.184-0.325 ns. In five mismatch samples at tt the lead
  is 0.227-0.238 ns and the gap 0.445-0.463 ns.
