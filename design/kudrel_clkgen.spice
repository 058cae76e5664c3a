* -----------------------------------------------------------------------------
* kudrel_clkgen.spice: two-phase non-overlapping clock generator
* -----------------------------------------------------------------------------
*
* P1 is high while CLK is high, P2 while CLK is low. Each side is a NAND of
* its clock polarity and the other side's loaded complement output (P2B or
* P1B), so a phase rises only after the other phase's real, loaded edge has
* crossed: the non-overlap gap is NAND + Z + delay pair + main driver, gate
* delays and one RC, independent of the period (same circuit at 40 and 10 MS/s).
*
*   CLK fall -> NAND1 -> Z1E -> Y1E -> P1E falls      (4 gates: the sampling
*                                                      instant; short path)
*                        Z1E -> D1 -> Z1 -> Y1 -> P1 falls  (delay pair D1/Z1
*                                                      sets the early lead)
*   P1B rise -> NAND2 -> Z2E -> ... -> P2 rises       (the gap)
*   Side 2 is the mirror on CLKB (one more gate from CLK to P2E).
*
* Each driver makes the phase through two inverters and its complement
* through an always-on transmission gate and one inverter; the gate matches
* the first inverter's delay so that P and PB cross together (skew <= 21 ps
* over tt, ss_cold, ff_hot). The first inverters are P-heavy because the
* gate path lags on its rising edge.
* Figures with the bench's stand-in loads (500 fF P/PB, 200 fF early):
* tt gap 0.49 ns, lead 0.21 ns, edges 185 ps, 153 uA at 40 MS/s.
* Junction areas: not given, so the kit model computes as/ad/ps/pd from w
* and ng.

.subckt kudrel_clkgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB

* CLK complement for side 2; small, since CLK comes from a kit sg13g2_inv_2
* (about 10 fF of input in all).
XMCn CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCp CLKB CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* ---- side 1 (P1) ----
* NAND1 = NAND(CLK, P2B): P2B, the late input of the falling edge, on top of
* the stack. CLK falling pulls N1 up through XN1d: the early edge's first gate.
* N1 falls through a 3.5 kohm rppd. That edge starts both P1E and P1 rising,
* so the gap grows by 55-90 ps over the corners while the lead and the spacing
* of P1E and P1 that the comparator follows stay as they were. Gate delays
* alone spread from 0.29 ns (ff, 1.32 V, 0 C) to 0.67 ns (ss, 85 C) against
* the 0.3-0.8 ns window.
XRN1 N1 N1R VSS rppd w=0.5u l=6.5u
XN1a N1R P2B N1s VSS sg13_lv_nmos w=2.5u l=0.13u
XN1b N1s CLK VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XN1c N1 P2B VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN1d N1 CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* Z1E (P1 polarity): drives the early predriver, its gate and the delay pair,
* about 30 fF
XZ1n Z1E N1 VSS VSS sg13_lv_nmos w=3u l=0.13u
XZ1p Z1E N1 VDD VDD sg13_lv_pmos w=4.5u l=0.13u
* early driver, 200 fF loads: predriver inverter (P-heavy to match the gate's
* slow rise), always-on gate, then 6u/12u outputs (edges about 130 ps at tt)
XE1an Y1E Z1E VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XE1ap Y1E Z1E VDD VDD sg13_lv_pmos w=4.5u l=0.13u
XE1tn Z1E VDD Y1EB VSS sg13_lv_nmos w=2u l=0.13u
XE1tp Z1E VSS Y1EB VDD sg13_lv_pmos w=3u l=0.13u
XE1bn P1E Y1E VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XE1bp P1E Y1E VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XE1cn P1EB Y1EB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XE1cp P1EB Y1EB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
* delay pair: a weak, long inverter into a fast one. D1 sets the lead
* (0.23 ns at tt): L = 0.25 um for less mismatch and corner spread than a
* minimum device; its P/N ratio trims lead (rising D1) against gap (falling D1).
XD1an D1 Z1E VSS VSS sg13_lv_nmos w=0.7u l=0.25u
XD1ap D1 Z1E VDD VDD sg13_lv_pmos w=1.75u l=0.25u
XD1bn Z1 D1 VSS VSS sg13_lv_nmos w=6u l=0.13u
XD1bp Z1 D1 VDD VDD sg13_lv_pmos w=9u l=0.13u
* main driver, 500 fF loads: predriver and gate about 1/3 of the outputs;
* outputs 16u/32u for <= 150 ps 10-90 % edges at tt (136 ps)
XM1an Y1 Z1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XM1ap Y1 Z1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XM1tn Z1 VDD Y1B VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM1tp Z1 VSS Y1B VDD sg13_lv_pmos w=9u l=0.13u ng=3
XM1bn P1 Y1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM1bp P1 Y1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XM1cn P1B Y1B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM1cp P1B Y1B VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16

* ---- side 2 (P2): mirror of side 1 on CLKB and P1B, same sizes ----
XRN2 N2 N2R VSS rppd w=0.5u l=6.5u
XN2a N2R P1B N2s VSS sg13_lv_nmos w=2.5u l=0.13u
XN2b N2s CLKB VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XN2c N2 P1B VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN2d N2 CLKB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XZ2n Z2E N2 VSS VSS sg13_lv_nmos w=3u l=0.13u
XZ2p Z2E N2 VDD VDD sg13_lv_pmos w=4.5u l=0.13u
XE2an Y2E Z2E VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XE2ap Y2E Z2E VDD VDD sg13_lv_pmos w=4.5u l=0.13u
XE2tn Z2E VDD Y2EB VSS sg13_lv_nmos w=2u l=0.13u
XE2tp Z2E VSS Y2EB VDD sg13_lv_pmos w=3u l=0.13u
XE2bn P2E Y2E VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XE2bp P2E Y2E VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XE2cn P2EB Y2EB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XE2cp P2EB Y2EB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XD2an D2 Z2E VSS VSS sg13_lv_nmos w=0.7u l=0.25u
XD2ap D2 Z2E VDD VDD sg13_lv_pmos w=1.75u l=0.25u
XD2bn Z2 D2 VSS VSS sg13_lv_nmos w=6u l=0.13u
XD2bp Z2 D2 VDD VDD sg13_lv_pmos w=9u l=0.13u
XM2an Y2 Z2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XM2ap Y2 Z2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XM2tn Z2 VDD Y2B VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM2tp Z2 VSS Y2B VDD sg13_lv_pmos w=9u l=0.13u ng=3
XM2bn P2 Y2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM2bp P2 Y2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XM2cn P2B Y2B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM2cp P2B Y2B VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16

* ---- wire loads, estimates at 0.2 fF/um ----
* CLKB to side 2, and P1B, P2B back across the generator to the other side's
* NAND, 40 um each; the phase lines to the stages are in kudrel_adc
CWCLKB CLKB VSS 8f
CWP1B  P1B  VSS 8f
CWP2B  P2B  VSS 8f
.ends
