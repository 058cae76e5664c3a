# cores: settle bench, operating point and final value

Block: bench/settle.sp (kudrel_core1 with kudrel_core2 as load).

## Symptoms

1. The operating point failed (gmin and source stepping), and the transient
   started from a "transient op" with the bias still drifting: VTCM moved
   12 mV and VBP 6 mV over the first ten conversions, and the first
   residues differed by several mV from later ones.
2. The final value taken from a second run with every phase 8 times longer
   differed from the normal run by 1-3 mV even where the residue had
   settled: err_mv was dominated by that, not by settling.

## Causes

1. kudrel_core2's top plates float at t = 0 (its SE is low while P1 is
   high): a node held only by capacitors and gates makes the DC matrix
   singular. VBP (loaded by every tail's gate, some 15 pF, at 1/gm of a
   10 uA diode) took some 100 ns to settle after start-up kicks.
2. A stretched clock changes the bias' switching steady state (VTCM, the
   replica loop, the output common mode), and the gain depends on those by
   about 0.1 %/mV.

## Fixes

1. First cut: the bench held core2's SE high for the first 0.2 ns (a defined
   operating point) and VBP carried 40 uA (four units), so it settled in tens
   of ns. Second cut: the deck powers up from 0 V with no such hold (the
   clock generator drives stage 2 directly) and warms up 1 us, 42 conversions
   at 40 MS/s and 12 at 10 MS/s (doc/notes/adc-operating-point.md).
2. Final value from the same history: in a second and third transient
   every phase (and the decision) is frozen 1 ns into the amplify phase of
   the measured conversion. First cut: the residue was read 20 ns after A
   rose. Second cut: it is read where it first moves by less than
   0.01 mV/ns (doc/notes/settle-final-value-and-held-runs.md). The
   10 ns read is the same as in free-running operation (nothing has changed
   by then). Later the residue still drifts 0.7 % in 50 ns as the frozen top
   plates leak (gate tunnelling) and the common mode moves; that is not
   settling, so the read stops at 20 ns.
