# adc bench: KLU stalls once the sources have their impedances

Block: the adc bench's decks (kudrel/decks.py), block run at tt, 40 MS/s.

## Symptom

With the references fed through 10 ohm and the inputs through 50 ohm
(specification, the check), the block run of stages 1 to 3 ran for over
20 minutes instead of about 8. A 75 ns cut of the deck needed 22,706 Newton
iterations for 607 time points, against 2,509 for 644 in the first cut's deck.

## Cause

The solver: the same deck with Sparse instead of KLU needed 2,805 iterations,
and with KLU but ideal references 2,807. KLU's factorisation with the 10 ohm
branches against the rest of the matrix takes many more Newton iterations;
Sparse does not.

## Fix

The decks use Sparse (no `klu` option). On the whole block run, one thread on
a shared machine: the first cut's deck took 504 s with KLU and 569 s with
Sparse (52,529 iterations either way); the present deck, with the source
impedances and the wire loads, takes 611 s with Sparse (58,580 iterations).
The note on the adc transient's run time (KLU 17 % faster) dates from before
the source impedances.
