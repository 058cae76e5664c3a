# The whole-converter transient runs past its time budget

Budget (architecture, Simulation; design review R8): one whole-ADC transient
at 40 MS/s in at most 15 min on one thread.

Measured: the first timed run (adc bench at tt, 40 MS/s, from the operating
point, 3 warm-up + 96 ramp + 4 flush conversions, machine shared with three
other simulations) took about 18 min for the converter's transient and 6 min
more for the stage block runs that build the tables. A 6-period cut of the same
deck took 11 s a period at reltol = 1e-3 and 21 s a period at 1e-4 (ngspice
rusage: matrix load, i.e. PSP device evaluation of about 1000 MOS, is 75 % of
the time; 3.7 Newton iterations a time point).

Cause: device count (five cores of 83 MOS, thirteen comparators of 40, the
clock generator of 55) times PSP's evaluation cost, and the many fast edges
per period.

Done: reltol 1e-3 in the two command-bench decks (0.4 mV on a 0.4 V residue,
1/16 LSB), which halved the time. Open: a search of simulator options that keep
the decisions and residues (helper study, see the README's run-time table) and
fewer devices in the comparators; the row stays on the R8 line of
doc/design-review.md as measured and missed until a run meets 15 min.
