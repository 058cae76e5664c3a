# kudrel: ports, phases and conventions of the transistor blocks

The contract that every block file in design/ keeps. The specification and the
architecture fix the rows, the budgets and the block list; this page fixes the
port order and the signal meaning chosen by the project.

## Signals

- Differential stage input x = VINP - VINN, full scale +/-Vref = +/-0.4 V, input
  common mode VCM = 0.5 V. VREFP = 0.7 V, VREFN = 0.3 V. The benches drive
  VINP and VINN from ideal sources through 50 ohm, and VREFP, VREFN and VCM
  through 10 ohm.
- Decision d = DP - DN in {-1, 0, +1}: DP = 1 when x > +Vref/4, DN = 1 when
  x < -Vref/4. DP and DN are full-swing CMOS levels.
- Residue: VOUTP - VOUTN = G (x - d Vref/2), G in 1.88..1.96, output common
  mode 0.5 V.
- SPEED = 1: 40 MS/s, full bias. SPEED = 0: 10 MS/s, quarter bias. Full-swing,
  static while converting. Each block makes its own complement if it needs one.
- IREF = 10 uA, flowing from the bench into the IREF pin of kudrel_bias.

## Phases (kudrel_clkgen)

CLK is the bench clock after the bench's kit inverter (sg13g2_inv_2).

| Phase | High while | Used by |
|---|---|---|
| P1, P1B | CLK high (P1B its complement) | odd stages (1, 3, 5) sample; even stages (2, 4) amplify |
| P1E, P1EB | as P1 but falling 0.15-0.4 ns before P1 | odd stages' top-plate switch; its falling edge is their sampling instant and their comparators' strobe |
| P2, P2B | CLK low | even stages and the flash sample; odd stages amplify |
| P2E, P2EB | as P2 but falling before P2 | even stages' and flash's sampling instant and strobe |

P1 and P2 never overlap: the gap between one falling and the other rising is
0.3-0.8 ns at every corner. Each core takes its own sample phase S (with SB,
SE, SEB) and amplify phase A (with AB): odd stages S = P1, A = P2; even stages
and the flash S = P2, A = P1.

## Cells and port order

| Cell | Ports, in order |
|---|---|
| kudrel_core1, kudrel_core2, kudrel_core3 | VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM S SB SE SEB A AB DP DN SPEED VBP VBN VTCM |
| kudrel_comp | VDD VSS INP INN TP TN S SB SE SEB SPEED VBN OUTP OUTN |
| kudrel_ladder | VREFP VREFN T040 T045 T050 T055 T060 VSS (taps named by millivolts/10: T055 = 0.55 V) |
| kudrel_clkgen | VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB |
| kudrel_bias | VDD VSS IREF SPEED VCM VBP VBN VTCM |

- kudrel_comp: the comparator decides on (INP - INN) - (TP - TN): it tracks the
  input on its capacitors while S is high, strobes at the falling edge of SE,
  and holds OUTP = 1 (OUTN = 0) for a positive difference until its next strobe.
  While S is low its capacitors are reset to the threshold taps.
- VBN: gate of a diode-connected sg13_lv_nmos unit W = 2 um, L = 1 um, carrying
  10 uA at SPEED = 1 and 2.5 uA at SPEED = 0; a block mirrors it with its own
  multiple. VBP and VTCM belong to the cores (their meaning is in
  kudrel_bias.spice).

## Parents

| Cell | Made of |
|---|---|
| kudrel_stage1 | kudrel_core1 + 2 kudrel_comp (thresholds T055/T045 and T045/T055) |
| kudrel_stage2 | kudrel_core2 + 2 kudrel_comp |
| kudrel_stage3 | kudrel_core3 + 2 kudrel_comp (stages 3, 4 and 5) |
| kudrel_flash | 3 kudrel_comp: F1 at -Vref/2 (TP/TN = T040/T060), F2 at 0 (T050/T050), F3 at +Vref/2 (T060/T040); f = F1 + F2 + F3 = 0..3 |
| kudrel_adc | VDD VSS CLK SPEED VINP VINN VREFP VREFN VCM IREF D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N F1 F2 F3 |

## Correction logic (kudrel_correct)

The correction logic is synchronous to CLK, with RST_N an asynchronous
active-low reset. Its ports are listed below in their fixed order.

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | the converter's clock; odd-stage bits are captured on its rising edge, even-stage and flash bits on its falling edge |
| RST_N | in | asserted low: tables to the ideal inverse (G = 2), w = 2, outputs zero |
| SPEED | in | table bank, static while converting |
| D1..D5[1:0] | in | {P, N} of each stage |
| F[2:0] | in | flash thermometer {F3, F2, F1} |
| TBL_ADDR[9:0] | in | {bank, stage[1:0], dec[1:0], j[4:0]}; stage 0, dec 0, j 0 is the weight word |
| TBL_DATA[11:0] | in | word to write, two's complement |
| TBL_WE | in | writes TBL_DATA at TBL_ADDR on the CLK rising edge |
| TBL_Q[11:0] | out | the word at TBL_ADDR |
| DOUT[9:0] | out | corrected sample, two's complement, LSB/4 |
| OVR | out | \|x1\| > Vref |
| DVALID | out | DOUT holds a sample |

TBL_Q is registered. After a CLK rising edge it holds the word that stood at
that edge's TBL_ADDR before the edge's own write, and zero at an address that
holds no word. Each word is stored behind its own clock gate (sg13g2_lgcp_1),
as the word XOR its reset value, so TBL_ADDR and TBL_WE must settle while CLK
is low. A simulation must give RST_N a falling edge, because the gated words
see no clock edge during reset.
