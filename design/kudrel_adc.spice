* -----------------------------------------------------------------------------
* kudrel_adc.spice: the converter, five stages and the flash
* -----------------------------------------------------------------------------
* Odd stages sample while CLK is high (P1) and amplify while it is low (P2);
* even stages and the flash the reverse. The decisions leave as full-swing
* levels for the correction logic.
*
* Wire loads are estimates from the planned floorplan, 0.2 fF/um on Metal2 to
* Metal4: the clock generator, bias generator and ladder at the left end beside
* the pins, stages 1 to 5 and the flash in a row at a 150 um pitch (900 um),
* and the correction logic along the row's lower edge. Wires inside a stage
* are in its own parent.
.subckt kudrel_adc VDD VSS CLK SPEED VINP VINN VREFP VREFN VCM IREF D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N F1 F2 F3

* ---------------------------------------------------------------- blocks
Xclk  VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB kudrel_clkgen
Xbias VDD VSS IREF SPEED VCM VBP VBN VTCM kudrel_bias
Xlad  VREFP VREFN T040 T045 T050 T055 T060 VSS kudrel_ladder
Xs1 VDD VSS VINP VINN O1P O1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B SPEED VBP VBN VTCM T045 T055 D1P D1N kudrel_stage1
Xs2 VDD VSS O1P O1N O2P O2N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B SPEED VBP VBN VTCM T045 T055 D2P D2N kudrel_stage2
Xs3 VDD VSS O2P O2N O3P O3N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B SPEED VBP VBN VTCM T045 T055 D3P D3N kudrel_stage3
Xs4 VDD VSS O3P O3N O4P O4N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B SPEED VBP VBN VTCM T045 T055 D4P D4N kudrel_stage3
Xs5 VDD VSS O4P O4N O5P O5N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B SPEED VBP VBN VTCM T045 T055 D5P D5N kudrel_stage3
Xfl VDD VSS O5P O5N P2 P2B P2E P2EB SPEED VBN T040 T050 T060 F1 F2 F3 kudrel_flash

* ---------------------------------------------------------------- wire loads
* phases P1 P1B P1E P1EB P2 P2B P2E P2EB, along the row, 900 um
CWP1    P1    VSS 180f
CWP1B   P1B   VSS 180f
CWP1E   P1E   VSS 180f
CWP1EB  P1EB  VSS 180f
CWP2    P2    VSS 180f
CWP2B   P2B   VSS 180f
CWP2E   P2E   VSS 180f
CWP2EB  P2EB  VSS 180f
* CLK, pin to the clock generator, 50 um
CWCLK   CLK   VSS 10f
* references VREFP VREFN VCM and ladder taps T040 to T060, along the row, 900 um
CWVRP   VREFP VSS 180f
CWVRN   VREFN VSS 180f
CWVCM   VCM   VSS 180f
CWT040  T040  VSS 180f
CWT045  T045  VSS 180f
CWT050  T050  VSS 180f
CWT055  T055  VSS 180f
CWT060  T060  VSS 180f
* bias lines VBP VBN VTCM and SPEED, along the row, 900 um
CWVBP   VBP   VSS 180f
CWVBN   VBN   VSS 180f
CWVTCM  VTCM  VSS 180f
CWSPD   SPEED VSS 180f
* IREF, pin to the bias generator, 50 um
CWIREF  IREF  VSS 10f
* inputs VINP VINN, pins to stage 1, 50 um
CWINP   VINP  VSS 10f
CWINN   VINN  VSS 10f
* residues O1 to O5, each to the next block, 150 um
CWO1P   O1P   VSS 30f
CWO1N   O1N   VSS 30f
CWO2P   O2P   VSS 30f
CWO2N   O2N   VSS 30f
CWO3P   O3P   VSS 30f
CWO3N   O3N   VSS 30f
CWO4P   O4P   VSS 30f
CWO4N   O4N   VSS 30f
CWO5P   O5P   VSS 30f
CWO5N   O5N   VSS 30f
* decisions D1P to D5N and F1 to F3, down to the logic's edge, 100 um
CWD1P   D1P   VSS 20f
CWD1N   D1N   VSS 20f
CWD2P   D2P   VSS 20f
CWD2N   D2N   VSS 20f
CWD3P   D3P   VSS 20f
CWD3N   D3N   VSS 20f
CWD4P   D4P   VSS 20f
CWD4N   D4N   VSS 20f
CWD5P   D5P   VSS 20f
CWD5N   D5N   VSS 20f
CWF1    F1    VSS 20f
CWF2    F2    VSS 20f
CWF3    F3    VSS 20f
.ends kudrel_adc
