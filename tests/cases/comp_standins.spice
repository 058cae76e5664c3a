* -----------------------------------------------------------------------------
* comp_standins.spice: ideal cells for the comp_offset deck's search
* -----------------------------------------------------------------------------
* A comparator that samples (INP - INN) - (TP - TN) while SE is high, holds it
* from SE's fall and trips exactly at the parameter trip (volts), on an ideal
* ladder, bias, clock generator and kit inverter. The deck's search must find
* trip.

.subckt sg13g2_inv_2 Y A VDD VSS
By Y VSS V = v(VDD) * (0.5 - 0.5 * tanh(40 * (v(A) - v(VDD) / 2)))
.ends sg13g2_inv_2

.subckt kudrel_bias VDD VSS IREF SPEED VCM VBP VBN VTCM
Riref IREF VSS 10k
Rvbp  VBP  VSS 10k
Rvbn  VBN  VSS 10k
Rvtcm VTCM VSS 10k
.ends kudrel_bias

.subckt kudrel_clkgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB
Bp1  P1   VSS V = v(VDD) * (0.5 + 0.5 * tanh(40 * (v(CLK) - v(VDD) / 2)))
Bp1b P1B  VSS V = v(VDD) - v(P1)
Bp1e P1E  VSS V = v(P1)
Bp1eb P1EB VSS V = v(VDD) - v(P1)
Bp2  P2   VSS V = v(VDD) - v(P1)
Bp2b P2B  VSS V = v(P1)
Bp2e P2E  VSS V = v(VDD) - v(P1)
Bp2eb P2EB VSS V = v(P1)
.ends kudrel_clkgen

.subckt kudrel_ladder VREFP VREFN T040 T045 T050 T055 T060 VSS
R1 VREFP N065 400
R2 N065  T060 400
R3 T060  T055 400
R4 T055  T050 400
R5 T050  T045 400
R6 T045  T040 400
R7 T040  N035 400
R8 N035  VREFN 400
.ends kudrel_ladder

.subckt kudrel_comp VDD VSS INP INN TP TN S SB SE SEB SPEED VBN OUTP OUTN
Bd   d    VSS V = v(INP) - v(INN) - (v(TP) - v(TN))
Ssw  d    held SE VSS track
Ch   held VSS 1p
Bp   OUTP VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(held) - {trip}) / 10u))
Bn   OUTN VSS V = v(VDD) * (0.5 - 0.5 * tanh((v(held) - {trip}) / 10u))
.model track sw vt=0.6 vh=0.01 ron=10 roff=1e14
* the latch nodes that comp_offset's .nodeset names
Rl1  L1   VSS 1meg
Rl2  L2   VSS 1meg
.ends kudrel_comp
