# Bias: a 1 ohm resistor on VBN stopped the 10 MS/s transient

Symptom: the first whole-converter run at tt, 10 MS/s (adc bench), stopped at
4.45 us with "Timestep too small ... trouble with node iref".

Cause: kudrel_bias joined its IREF diode to the VBN output through an ideal
1 ohm resistor into the 1 pF VBN capacitor: a 1 ps pole, far stiffer than
anything else in the converter, on the node that every comparator tail mirrors.

Fix: the joint is a 10 kohm rppd (w 0.5 um, l 19 um). VBN feeds gates only, so
there is no DC drop; with the 1 pF it makes a 10 ns filter against comparator
kick-back, well inside the 2 us mode-change budget. The 10 MS/s run was then
repeated (see the README's table for its figures).
