* kudrel_adc: the converter. Five 1.5-bit stages and a 2-bit flash, one clock
* generator, one bias generator, one reference ladder. Odd stages sample while
* CLK is high (P1) and amplify while it is low (P2); even stages and the flash
* the reverse. The decisions leave as full-swing levels for the correction logic.
.subckt kudrel_adc VDD VSS CLK SPEED VINP VINN VREFP VREFN VCM IREF D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N F1 F2 F3
Xclk VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB kudrel_clkgen
Xbias VDD VSS IREF SPEED VBP VBN VTCM kudrel_bias
Xlad VREFP VREFN T040 T045 T050 T055 T060 VSS kudrel_ladder
Xs1 VDD VSS VINP VINN O1P O1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B SPEED VBP VBN VTCM T045 T055 D1P D1N kudrel_stage1
Xs2 VDD VSS O1P O1N O2P O2N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B SPEED VBP VBN VTCM T045 T055 D2P D2N kudrel_stage2
Xs3 VDD VSS O2P O2N O3P O3N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B SPEED VBP VBN VTCM T045 T055 D3P D3N kudrel_stage3
Xs4 VDD VSS O3P O3N O4P O4N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B SPEED VBP VBN VTCM T045 T055 D4P D4N kudrel_stage3
Xs5 VDD VSS O4P O4N O5P O5N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B SPEED VBP VBN VTCM T045 T055 D5P D5N kudrel_stage3
Xfl VDD VSS O5P O5N P2 P2B P2E P2EB SPEED VBN T040 T050 T060 F1 F2 F3 kudrel_flash
.ends kudrel_adc
