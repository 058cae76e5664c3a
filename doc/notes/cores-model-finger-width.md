# cores: a 30 um finger left the device model's range

Block: kudrel_core1 tails, first trial of the second cut.

## Symptom

Tails of 600 um in 20 fingers carried 145 uA where 30 units of the 20 um
VBP device should give 327 uA; the output common mode fell to 336 mV at
10 MS/s.

## Cause

The kit's PSP devices are characterised for finger widths up to about
10-15 um: a single 30 um finger conducted less than a 20 um one at the same
bias (tt, 2 um length, one operating point).

## Fix

Every wide device uses fingers of at most 10 um (ng = W / 10 um), and the
VBP unit is 20 um in two fingers.
