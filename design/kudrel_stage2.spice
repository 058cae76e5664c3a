* -----------------------------------------------------------------------------
* kudrel_stage2.spice: stage 2, the core and its two comparators
* -----------------------------------------------------------------------------
* Comparator "hi" trips at x = +Vref/4 (TP/TN = 0.55/0.45 V): DP = its OUTP.
* Comparator "lo" trips at x = -Vref/4 (TP/TN = 0.45/0.55 V): DN = its OUTN,
* high when x lies below -Vref/4. Both strobe at the stage's sampling instant
* (falling SE), before the DAC moves in the amplify phase A.
* Wire loads are estimates, 0.2 fF/um: the comparators sit beside the core
* within the stage's 150 um pitch.
.subckt kudrel_stage2 VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB A AB SPEED VBP VBN VTCM T045 T055 DP DN
Xcore VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB A AB DP DN SPEED VBP VBN VTCM kudrel_core2
Xhi VDD VSS VINP VINN T055 T045 S SB SE SEB SPEED VBN DP hi_n kudrel_comp
Xlo VDD VSS VINP VINN T045 T055 S SB SE SEB SPEED VBN lo_p DN kudrel_comp

* ---------------------------------------------------------------- wire loads
* inputs VINP VINN, on to the comparators, 50 um
CWINP VINP VSS 10f
CWINN VINN VSS 10f
* decisions DP DN, comparators to the core's DAC drivers, 50 um
CWDP  DP   VSS 10f
CWDN  DN   VSS 10f
.ends kudrel_stage2
