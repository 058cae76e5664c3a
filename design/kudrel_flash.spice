* -----------------------------------------------------------------------------
* kudrel_flash.spice: 2-bit back end, three comparators on ladder taps
* -----------------------------------------------------------------------------
* Single-ended ladder taps (design review R5), f = F1 + F2 + F3 = 0..3:
* F1 at -Vref/2 (TP/TN = T040/T060), F2 at 0 (T050/T050), F3 at +Vref/2
* (T060/T040). The flash samples with the even stages (S = P2). Each tap carries
* the two sides of opposite comparators, so the charge that the taps give back
* at the reset does not depend on the input (T040: F1's P side and F3's N side).
* Wire loads are estimates, 0.2 fF/um, for the three comparators stacked in
* the last 150 um of the row.
.subckt kudrel_flash VDD VSS INP INN S SB SE SEB SPEED VBN T040 T050 T060 F1 F2 F3
X1 VDD VSS INP INN T040 T060 S SB SE SEB SPEED VBN F1 F1N kudrel_comp
X2 VDD VSS INP INN T050 T050 S SB SE SEB SPEED VBN F2 F2N kudrel_comp
X3 VDD VSS INP INN T060 T040 S SB SE SEB SPEED VBN F3 F3N kudrel_comp

* ---------------------------------------------------------------- wire loads
* inputs INP INN, on to the three comparators, 60 um
CWINP  INP  VSS 12f
CWINN  INN  VSS 12f
* taps T040 T060, each to two comparators, 40 um
CWT040 T040 VSS 8f
CWT060 T060 VSS 8f
.ends kudrel_flash
