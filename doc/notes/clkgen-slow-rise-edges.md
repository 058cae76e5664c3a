# clkgen: rising edges too slow at tt

- Symptom: first cut (outputs 16u/24u N/P, early outputs 6u/9u) gave 10-90 %
  rises of 154-170 ps into the bench's stand-in loads at tt (target <= 150 ps).
  The complements were worst (169-170 ps).
- Cause: the output PMOS was only 1.5x the NMOS, and sg13_lv PMOS drives
  about half as much per um. The complement's rising edge also starts from
  a slow predriver fall through the always-on gate.
- Fix: output PMOS 32u (main) and 12u (early); main predriver and gate 5u/12u
  and 6u/9u; Z1/Z2 inverters 6u/9u. Rises now 136 ps at tt and falls 137 ps;
  current 188 uA at 40 MS/s.
