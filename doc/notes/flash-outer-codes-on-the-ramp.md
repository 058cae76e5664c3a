# Flash codes 0 and 3 never occur on the converter's ramp with G below 2

Symptom: the first whole-converter run at tt, 40 MS/s, produced flash codes 1
and 2 only (adc bench, flash_codes = 2), while design review R5 asks for codes
0-3 "all seen on the ramp".

Cause: not a fault of the taps. With a stage gain G < 2 the residue range
shrinks from stage to stage: an input within +/-Vref gives a residue within
+/-G Vref/2, and after five stages the flash input stays within about
+/-G Vref/4 (0.19 V at G = 1.92), inside the flash's outer thresholds at
+/-Vref/2 = +/-0.2 V. The Python model of an ideal converter gives codes 0-3 at
G = 2.0 and codes 1-2 only at G = 1.96, 1.92 and 1.88 (checked with
kudrel.codes on the specification's ramp). The window 1.88 <= G <= 1.96 is
chosen for exactly this headroom.

Fix: the R5 check moved to where it can see the taps: bench/flash.sp sweeps the
flash's own input over +/-Vref and prints codes_seen (all four) and each
threshold's error; the project row flash_codes reads flash.codes_seen. The adc
bench still prints the flash codes it saw, for information.
