# kudrel_comp: threshold hysteresis and a slow decision at ss_cold

## 1. Threshold followed the previous decision (hysteresis)

- Symptom: bench comp at tt, 40 MS/s: x = Vref/4 + 5 mV decided negative after
  a negative decision; the staircase threshold read +5.75 mV.
- Cause: the StrongARM nodes L1/L2 drove a NAND SR latch directly. A NAND's
  input capacitance depends on the state it holds (the lower NMOS on or off),
  so the node that had to fall carried more load after a negative decision.
- Fix: each latch node drives one inverter, in the same state at every strobe
  (both nodes are precharged high); the SR latch sits behind the inverters.
  Threshold at tt: +0.75 mV after the fix.

## 2. Decision delay 0.75 ns at ss_cold (target 0.6 ns)

- Symptom: bench comp at ss_cold, 40 MS/s, 5 mV overdrive: 0.75 ns.
- Cause: about 0.27 ns went into the buffer and a NOR SR latch (two series
  PMOS at 1.08 V, 0 C); the latch input pair (2 um) and a 40 uA preamplifier
  gave a slow regeneration. Delaying the preamplifier reset (S) by 1 ns did not
  help, so the reset 0.25 ns after the strobe is not the cause.
- Fix: SR latch made of a PMOS set driven by L1 itself (one gate from the latch)
  and an NMOS reset driven by the other side's buffer, with a weak keeper; latch
  input pair 4 um, cross-coupled NMOS 2 um; preamplifier tail 60 uA with loads
  scaled to 13 kohm (same drop). ss_cold: 0.555 ns; tt: 0.31 ns; 70.6 uA at tt.
