* kudrel_flash: 2-bit back end, three kudrel_comp on single-ended ladder taps
* (design review R5). f = F1 + F2 + F3 = 0..3.
*   F1 at -Vref/2: TP/TN = T040/T060;  F2 at 0: T050/T050;  F3 at +Vref/2: T060/T040.
* The flash samples with the even stages (S = P2); each tap carries the two sides
* of opposite comparators, so the charge the taps give back at the reset does not
* depend on the input (T040: F1's P side and F3's N side).
.subckt kudrel_flash VDD VSS INP INN S SB SE SEB SPEED VBN T040 T050 T060 F1 F2 F3
X1 VDD VSS INP INN T040 T060 S SB SE SEB SPEED VBN F1 F1N kudrel_comp
X2 VDD VSS INP INN T050 T050 S SB SE SEB SPEED VBN F2 F2N kudrel_comp
X3 VDD VSS INP INN T060 T040 S SB SE SEB SPEED VBN F3 F3N kudrel_comp
.ends kudrel_flash
