=====================
kudrel: design review
=====================

1. Scope
========

Each finding of the reviews of the plan and of the cuts is kept here: the
failing case, its severity, the fix (or the reason for none), the test or run
that covers it, and its status. Severity is *blocking* (the design does not do
its job), *sign-off* (a row or budget is missed) or *note*. Status words:
*handled* (the named run shows it), *open, listed* (on signoff/pending, with
its figure), *next cut* (not built yet, listed). "The CI run" is the run that
the README's results table names; other figures name their own run. Every
figure is from the schematic unless it says extracted.

2. First review of the plan (R1 to R9)
======================================

The plan was read for faults in ordinary operation, at limits and against its
budgets before any design work; its findings and their state follow.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Quarter bias applied twice: one slice at 1/16 current, output common
       mode 0.125 V
     - blocking
     - no slices; kudrel_bias scales each current once by 1/4
     - output_cm and startup at every corner in both modes
     - handled (the CI run)
   * - R2
     - Off slices move the top-plate divider, G 5-15 % apart between modes
     - blocking
     - no slices: the same devices stay on in both modes
     - gain_mode_change, gain_floor, gain_ceiling per mode
     - handled for the slices; the modes' gain difference is R10's
   * - R3
     - G spreads beyond 1.88-1.96 over corners
     - sign-off
     - degenerated pair, split tails, replica-held sinks; second cut: see R10
     - gain_floor, gain_ceiling (adc block runs); crossed rows
     - open, listed (R10, R23)
   * - R4
     - Output word and tables clip at full scale
     - blocking
     - 10-bit saturating DOUT with OVR; tables over +/-1.25 Vref, extrapolated
     - tests/test_correct.py, tests/test_rtl.py; ramp rows
     - handled
   * - R5
     - Ladder taps read as differential
     - blocking
     - single-ended taps per comparator
     - comp_threshold, flash_codes
     - handled (flash codes checked over +/-Vref: the ramp cannot reach the
       outer codes for G < 2, doc/notes/flash-outer-codes-on-the-ramp.md)
   * - R6
     - SNDR blind to the sampler's dynamics
     - sign-off
     - core 1 tracks the row's sine in the sndr bench
     - sndr bench, residue row
     - next cut
   * - R7
     - SNDR budget arithmetic
     - note
     - budget restated
     - datasheet budget table
     - next cut
   * - R8
     - Simulation and CI time
     - sign-off
     - one adc run per corner and mode; runs timed
     - README bench table
     - see R16
   * - R9
     - Logic larger than budgeted
     - note
     - clock-gated table words
     - flow bench
     - next cut

3. Second review of the plan (cases 1 and 2)
============================================

Two cases were added before the first cut was designed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Quarter bias with every resistor x4 moves G by 7.7 %
     - sign-off
     - second cut: degeneration x4 and loads x3.78 at SPEED = 0, replica strings scaled with the loads
     - gain_mode_change (bench/gain_modes.sp)
     - met at tt, ss_cold and ff_hot on the drawn core (-0.83, +0.88, +0.15 %, gain_modes on b8ca22b); not yet in a CI run
   * - 2
     - No bench powers up the bias or moves SPEED
     - blocking
     - bench/powerup.sp: the whole converter from VDD = 0 V, SPEED moved
     - startup, mode_change_down, mode_change_up
     - handled (the CI run)

4. Review of the first cut (R10 to R16)
=======================================

One reading of the landed first cut found the following; the second cut
answers each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R10
     - G not a resistor ratio at 40 MS/s: 0.4 %/mV of top-plate common mode,
       sigma(G)/G 3.1-3.6 % over 50 samples, G to 2.17 at ff_hot
     - sign-off
     - VTCM from a loop in the bias that holds the pairs' sources at
       VCM + 0.65 (VDD - VCM) with a replica of the tail and pair; tails at
       L = 2 um; larger replica; shorted zero code (R20). A gain-setting loop
       was rejected: its offset (about 1 % of G for a DC replica) and the
       per-sample convergence of a switched one do not fit the row or the
       benches (doc/notes/cores-gain-second-cut.md)
     - gain_spread, gain_sigma (amp_offset, 50 samples); gain_floor,
       gain_ceiling
     - gain_sigma and gain_spread handled on the drawn core (sigma/mean
       0.91 % at most, 1.811-1.928 over 300 samples, CI run of commit
       6fd5c18) and on the schematic (1.855-1.961, commits 63c21e5 and
       3400197); gain_floor at ss_cold, on the drawn core and at the
       crossings open, listed (R23)
   * - R11
     - Output common mode had no mismatch figure; 35 mV at 3 sigma estimated
     - sign-off
     - replica one quarter of a half, sinks L = 8 um, error amplifier 16u/2u,
       strings 1 um wide, tap at 0.35 V
     - output_cm_sigma (sigma at most 5 mV, 50 samples)
     - 40 MS/s handled (sigma 4.4-4.6 mV schematic, 2.8-3.7 mV extracted);
       10 MS/s open, listed (6.1-6.5 mV schematic, 4.9-5.9 mV extracted, R26)
   * - R12
     - The probe VLB, an ideal source inside the cores
     - blocking
     - removed; replica_pm opens each loop in a bench copy of the netlist
     - LVS of core 1; replica_pm on cores 1-3
     - handled: LVS of the drawn core 1 matches; replica_pm opens cores
       1-3 in both modes, core 1 on its extracted netlist (63.3-94.2
       degrees, `signoff sim` of commit 89452de)
   * - R13
     - The settling bench's final value sat in an unexplained drift
     - sign-off
     - final value where the residue moves less than 0.01 mV/ns; the
       common-mode drift printed apart (kudrel/settle.py)
     - settle
     - handled
   * - R14
     - Benches fed the blocks ideally; no wire loads
     - sign-off
     - 50 ohm inputs, 10 ohm references, the clock generator drives stage 2
       directly, estimated wire loads in the parents and the leaves
     - every bench
     - handled
   * - R15
     - Tables of stages 2 and 3 built at an ideal input common mode
     - sign-off
     - the block runs stop after the warm-up, read the delivered common mode
       and drive blocks 2 and 3 there
     - adc bench prints cm_in2_mv, cm_in3_mv
     - handled
   * - R16
     - CI time near its limit
     - sign-off
     - one transient a sample in comp_offset; settle only at ss_cold; output
       common mode from amp_offset's nominal run
     - the README's bench table (CI run)
     - open, listed: the CI run of commit 6fd5c18 took 108 min and about
       15 CPU hours; the drawn core and the 1 us warm-up made the converter's
       transient the longest run (doc/notes/adc-second-cut-run-time.md).
       With the maximum steps that follow the period, the CI run of commit
       d25990c took 60 min and about 9.0 CPU hours, of which the converter's
       runs took 4.6 (doc/notes/ci-run-time.md)

5. Review of the plan for the second and third cuts (R17 to R21)
=================================================================

These were fixed in the plan before the second cut started.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R17
     - A coherent sine record of core 1 takes hours
     - sign-off
     - about 32 conversions at phases spread over the cycle
     - sndr bench
     - next cut
   * - R18
     - Gain window and mismatch budget disagree
     - note
     - every sample within 1.80-1.98 binds; nominal placed from sigma
     - gain_spread, gain_sigma
     - handled: nominal near 1.92 with sigma/mean below 1 %
   * - R19
     - Two configurations not run by CI; time short
     - sign-off
     - make test runs signoff on every configuration in signoff/
     - the CI log
     - handled
   * - R20
     - Output common-mode budget allowed R11's case; G moved 0.4 %/mV with
       the input common mode
     - sign-off
     - output_cm 495-505 mV; the zero code shorts each P half to its N half,
       so the top plates keep the sampled common mode
     - output_cm, gain_cm_sens (all three codes)
     - zero code 0.003-0.009 %/mV; outer codes 0.03-0.14 %/mV, 0.142 at
       ss_cold 40 MS/s open, listed (R24)
   * - R21
     - The table memory cannot be read back in full
     - sign-off
     - read port TBL_Q
     - table_pattern
     - next cut

6. Review of the second-cut amplifier (R22 to R32)
==================================================

The change to the amplifier and bias was read, and simulated on copies, by a
reviewer who had no part in it, before it was drawn. Its findings and the
answers follow.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R22
     - startup fails at five of six corner-and-mode cases: 35 mV at ss_cold
       and ff_hot, 40 MS/s; output common mode 1.02-1.14 V 1 us after power-up
       at 10 MS/s (VBP slewing with 40 uA onto 40 pF; VCTRL lifted by 10 uA)
     - blocking
     - VBP carries 160 uA in both modes; a follower lifts VCTRL while the
       replica output is high; benches warm up 1 us
       (doc/notes/cores-start-up.md)
     - startup, mode_change_down, mode_change_up
     - handled: 5.4-9.3 mV, mode change 0.65-1.05 us (schematic run of
       commit 93afca3 with the VBP and follower change)
   * - R23
     - G still not a resistor ratio: 1.839 at ss_cold in the settle bench;
       1.78-2.11 over the crossings at 40 MS/s; G above 2 at three crossings
     - sign-off
     - none within this topology at 1.08 V (R24): three attempts recorded in
       signoff/pending; the tables are per corner, so the ramp rows hold
     - gain_floor, gain_ceiling; crossed gain rows
     - open, listed
   * - R24
     - At 1.08 V the tail and the pair cannot both keep 50 mV of saturation at
       full-scale residue: 0.311 V left against 0.365 V needed
     - sign-off
     - none in this stack: the output common mode (0.5 V) and the residue
       swing are fixed, so every split of the rest leaves one device at the
       edge; dG/dVTCM 0.09-0.24 %/mV at the three corners (0.42 at a 1.08 V,
       85 C crossing)
     - gain_cm_sens, crossed rows
     - open, listed
   * - R25
     - Output common mode 490 mV at ff_hot, 466 mV at sf, 1.08 V, 85 C: the
       common-mode error amplifier's pair in triode
     - sign-off
     - the tap moves to 0.7 of VR (0.35 V), which gives the pair room above
       its mirror; mirror 2u/4u
     - output_cm at every corner and crossing
     - see the CI run and the crossings table
   * - R26
     - Output common-mode sigma above 5 mV at 10 MS/s
     - sign-off
     - strings 1 um wide, mirror 2u/4u; the remaining term is the replica
       tail against the stage tails in weak inversion at quarter current
     - output_cm_sigma
     - open, listed (sigma 6.1-6.5 mV at 10 MS/s)
   * - R27
     - VTCM loop short of 60 degrees with the five cores as load; no row
     - sign-off
     - error amplifier 20u/2u behind a 50 k divider, 3 pF on its output; row
       vtcm_pm (replica_pm opens the loop at the follower's gate)
     - vtcm_pm at every corner and crossing
     - handled: 67-83 degrees at tt, ss_cold, ff_hot (schematic)
   * - R28
     - VTCM 6 mV lower at the sampling instant in the converter than with one
       core
     - sign-off
     - 4 pF on VTCM and an 80 uA follower
     - ramp rows
     - handled as far as the ramp rows show; model fidelity is the next cut's
   * - R29
     - gain_cm saw the zero code only
     - sign-off
     - the bench runs the zero code and both outer codes and reports the worse
     - gain_cm_sens
     - handled (the bench); the row's miss is R24's
   * - R30
     - The change's figures came from rendered variants, not the files
     - note
     - every figure in this cut's documents comes from a run of the committed
       files, named beside it
     - none
     - handled
   * - R31
     - Amplifier offset 10.6 mV 3 sigma at ff_hot against the 7 mV budget
     - note
     - none: the specification's 15 mV holds; tails and sinks dominate
     - amp_offset (extracted)
     - open, listed as a budget
   * - R32
     - Noise estimate 0.90/1.04 mV against 0.8 mV (from .noise)
     - note
     - counted in the datasheet's SNDR budget
     - datasheet
     - next cut

7. Crossed corners
==================

The block benches ran at the eight crossings (doc/crossings.md, run of
`signoff run signoff/crossed.toml` on commit f7f802f). Each failing case is a
row of signoff/crossed.toml and, where it still fails, a line of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - X1
     - Non-overlap gaps 0.297 and 0.291 ns at ff, 1.32 V, 0 C, passives
       worst
     - sign-off
     - 2 kohm rppd in each delay inverter's pull-down (commit e354ca1) met
       the gaps but broke the comparator offset search at ff_hot, 10 MS/s,
       and was reverted; 3.5 kohm rppd in each NAND's pull-down (commit
       feb8816) delays the early and main phases together: 0.363-0.732 ns
       (doc/notes/clkgen-gap-fast-cold.md)
     - clock_gap12, clock_gap21 of crossed.toml; comp_offset
     - fixed
   * - X2
     - Stage-1 G 1.801-2.141 over the crossings; above 2 at four of them
     - sign-off
     - none in this cut: the pair's gm and drain conductance at the tail's
       headroom set G beside the resistor ratio (R23, R24)
     - gain_floor, gain_ceiling of crossed.toml
     - open, listed
   * - X3
     - Output common mode 488.4 mV at ff, 1.08 V, 85 C, 10 MS/s
     - sign-off
     - none in this cut (same headroom as X2)
     - output_cm of crossed.toml
     - open, listed
   * - X4
     - G's move with the input common mode to 0.206 %/mV at ff, 1.08 V,
       85 C
     - sign-off
     - none in this cut (R24)
     - gain_cm_sens of crossed.toml
     - open, listed
   * - X5
     - Comparator delay 0.709 ns at ss, 1.08 V, 0 C, passives best
     - sign-off
     - cascodes on the preamplifier pair and 60 fF on its outputs (commit
       0a9b7d6): 0.176-0.539 ns over the eight crossings
       (doc/notes/comp-decision-delay-second-cut.md)
     - comp_delay of crossed.toml
     - fixed
   * - X6
     - Core 1's output common mode 23.28 mV from VCM 1 us after power-up at
       ss, 1.08 V, 85 C, passives best, 40 MS/s (commit 5e6c061's design)
     - sign-off
     - error-amplifier tail 20/1.3 um (1.5 times the current) and the
       replica string's lower part 0.4 % shorter to recentre the output
       common mode (doc/notes/core1-start-up-slow-hot.md)
     - powerup at the crossings (signoff sim signoff/crossed.toml powerup)
     - fixed
   * - X7
     - Datasheet section 3 read as bounding section 4's figures over the
       whole supply and temperature range
     - documents
     - section 3 says they were measured at the three locked corners
     - none
     - fixed

8. Late changes of the second cut
=================================

Two schematic changes of the second cut's last session were read against
the specification by a reviewer who had no part in them: the 1 pF filter on
the bias generator's IREF input (commit cdde3b6) and the comparator's
cascodes and 60 fF preamplifier load (commits 0a9b7d6, 4a1519b). Both were
accepted with the findings below. The reviewer ran nothing; the runs named
in the last column were made afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - C2
     - The power-up stop was a solver failure in a deck at reltol 1e-3;
       the filter may hide a kick on VBN rather than mend it
     - design
     - powerup on commit a9958b8 at reltol 1e-4
     - fixed: ran through at 1e-4 without the filter, startup 8.62 mV
       and mode change 1.40 us as with it, so the stop was numerical
   * - C3
     - Power-up figures were taken before the clock generator, comparator
       and 10 MS/s load changes were merged
     - sign-off
     - startup, mode_change_down, mode_change_up in CI
     - fixed: CI run of commit a6febcd, startup 7.46-13.11 mV (limit
       20), mode change 1.45 us down and 0.80 us up (budget 2 us)
   * - C5
     - The comparator's cascodes may leave saturation at ff with resistors
       high and at quarter bias; the preamplifier then loses its shield
     - design
     - cascode drain-source voltage at the corners and crossings; comp and
       comp_offset at ff_lowv_hot_rcworst and ff_cold_rcworst
     - open: the cascodes are in triode while tracking at 15 of 22 corner
       and mode cases (vds - vdss down to -195 mV at ff_cold_rcworst,
       10 MS/s; comp prints casc_margin_mv), and yet comp_delay holds
       (at most 0.539 ns at 40 MS/s, corners and crossings) and the offset
       at the two ff crossings is at most 11.3 mV at 3 sigma with means of
       -0.37 to -0.72 mV (50 samples, both modes). No row moves. A cascode
       gate that follows the load drop is proposed, not made
       (doc/notes/comp-cascode-saturation.md)
   * - C6
     - The delay fix is a race with the P1 switches' kick and could fail at
       a crossing that was not run
     - sign-off
     - `signoff sim signoff/crossed.toml comp`, all eight crossings
     - fixed: 0.176-0.539 ns, worst at ss_cold_rcbest
   * - C7
     - The 60 fF slows the preamplifier (about 1.1 ns at ss_cold, 4 ns at
       10 MS/s), so a moving input is decided some 12 mV late on the row's
       sine (estimate)
     - design
     - comp with the input slewing 11 mV/ns through the sampling instant;
       the redundancy budget and the model's thresholds
     - open: the sndr bench and model (next issue)
   * - C8
     - Offset shown on 12 samples a corner; the row needs 50, and one sample
       had stopped on the solver before commit 4a1519b
     - sign-off
     - comp_offset, comp_threshold at 50 samples, three corners, two modes
     - fixed: CI run of commit a6febcd, 300 samples, none stopped;
       comp_offset 3 sigma -14.45 to 14.21 mV (limit 50), mean threshold
       error -0.78 to -0.12 mV (budget 10)
   * - C9
     - The comparator's devices other than the cascodes carry no junction
       areas, against the check's rule
     - sign-off
     - as, ad, ps, pd on every device, then comp and comp_offset again
     - fixed without a change of figures: the kit's sg13_lv_nmos and
       sg13_lv_pmos wrappers compute as, ad, ps and pd from w and ng when
       none are given (one 3u/0.13u nmos without areas, `show` after `op`
       in ngspice: as = ad = 1.02e-12, ps = pd = 6.68e-6), so every device
       of the comparator was simulated with junction areas; the comparator's
       header said otherwise and now says what the kit does
   * - C10
     - Both solver stops were in the two decks at reltol 1e-3 (powerup,
       comp_offset)
     - design
     - the failing cases at 1e-4 on their old netlists
     - fixed: on the old netlist (commit f7f802f) sample 11 at ss_cold,
       10 MS/s stops at 1e-3 and runs through at 1e-4 (-6.752 mV); today's
       deck, with its latch nodeset, runs it at both tolerances (-1.252 mV)
       (doc/notes/comp-offset-solver-stop.md); the powerup case ran
       through (C2)
   * - C11
     - The benches that hold the comparator (adc, lut, settle, powerup,
       flash) were not rerun with it
     - sign-off
     - CI run of the merged design; flash at the crossings
     - fixed: CI run of commit a6febcd (ramp, supply current, settle,
       startup, mode change and flash_codes met at the locked corners; the
       adc bench's gain_floor is missed for the gain's own cause; lut runs
       in no row) and flash at
       the eight crossings in both modes on commit 7dfb656, all four codes
       seen (doc/crossings.md)

C1, C4 and C12 to C14 are notes: the filter is a sound element (about
670 um^2, a pole near 7 ns at both biases, far inside the mode-change
budget); kick-back into the sampler falls; auto-zero covers the cascode;
the latch regenerates as before, and the 13 comparators' capacitors take
about 1040 um^2.

9. Replica bias, third session of the second cut
================================================

The replica bias of the three cores changed in commits 8b0bbd1, b3d3cf4 and
3252b4c: the start-up follower XMSU has its gate on the tap RRM instead of
VR, the string switches are wider, core 1's replica tap sits 1.7 % above the
VCM string's, core 1 has a 0.88 pF MIM (XCFF) from RRM to VR, replica_pm
opens every gate on RRM, and crossed.toml simulates the extracted core 1.
The reviewer, who had no part in these changes, read the diff against the
specification and ran nothing. The figures below are the designer's (from
the commit messages and netlist comments, which do not name their runs),
figures of the CI run of commit 61d09ce as the pending list gives them, or
the reviewer's estimates from the netlists and the kit's figures.
Severity is *design* (the circuit or its layout may fail a row, a corner or a
state), *sign-off* (a row or check is not shown, or a bench is weak) or
*style*. The findings are listed with the most urgent first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - D1
     - With its gate on RRM the follower can lift VCTRL only to about
       0.713 VR minus its threshold. At ss, 1.08 V, 0 C the replica output
       with the sinks off stops near 0.9-0.95 V (XMTR leaves saturation), so
       RRM reaches about 0.65-0.68 V and, with a threshold near 0.5 V at
       L = 0.5 um, VCTRL stalls near 0.15-0.2 V, where the gate on VR gave
       about 0.4 V (estimate). The error amplifier must lift the rest with
       its tail current alone: about 0.2 V on 12 pF at 2.5 uA takes 1 us in
       core 1 at 10 MS/s, and core 3 (10.6 pF of MIM plus its sinks, half
       the current) needs several microseconds, against the startup row
       read 1 us after VDD is up. This is the failure of review R22 that the
       follower was added to fix
     - design
     - powerup (startup) at tt, ss_cold and ff_hot in both modes, and at
       ss_cold_rcbest and ff_lowv_hot_rcworst, with each core's VCTRL and
       the follower's current saved
     - fixed: the powerup bench at tt, ss_cold and ff_hot, both modes, on the
       drawn core with core 1's follower 8 um wide on the tap and cores 2
       and 3 back to the follower on VR: startup 7.48-13.13 mV, core 1
       0.00-2.64 mV (`signoff sim signoff/kudrel.toml powerup`). With the
       follower on the tap in all three cores, stages 2 to 5 were up to
       388 mV high at ss_cold, 40 MS/s, as the finding said. powerup was
       not run at the crossings
   * - D2
     - The wider switches cannot make the string four loads at every
       corner. XSWR1's source sits on the 0.35 V tap with its bulk on VSS,
       so at ss, 1.08 V, 0 C its overdrive is a fraction of that of XSWLP
       (source on VSS), and XSWR2 (gate at 0 V, source at 0.35 V) is off
       there. Its resistance therefore moves with supply, temperature and
       process in a way the load switch does not, and a fixed width trims
       one corner only. The architecture puts the mode switches at the
       resistors' ground or supply ends to avoid this
     - design
     - output_cm at 40 MS/s on the extracted core at the three corners and
       the eight crossings, with XSWR1's on-resistance printed from the
       operating point at each
     - met with figures: output_cm at the eight crossings, both modes, on the
       drawn core, 495.55-504.23 mV with 8 um switches and 496.27-504.01 mV
       with the final 16 um ones and a 2.1 % trim (`signoff sim
       signoff/crossed.toml amp_offset --at speed=1,0`). The switch's
       resistance does not track: the width trades ss_cold against the hot
       crossings at 40 MS/s
   * - D3
     - The trim is not shown to centre the window. A fixed 8.4 mV shift
       against a lift of 3 to 8 mV (the designer's figures) puts the end of the amplify phase 0.4 to
       5.4 mV under VCM if the reset value equals VR, so the low-lift case
       lands at 494.6 mV. The tap ratio is the same in both modes, so one
       shift must also serve two amplify-phase lengths. A ratio can shift
       the spread but not narrow it, and the extracted core spread over
       493.7-507.8 mV (14.1 mV) in the CI run of commit 61d09ce. Changes 1
       and 2 must therefore take out at least 4 mV of spread before one
       trim can hold the 10 mV window
     - sign-off
     - output_cm (amp_offset nominal, extracted) on commit b3d3cf4 at the
       three corners and eight crossings in both modes, each printed with
       its reset value and its lift
     - met with figures: 496.28-501.59 mV at tt, ss_cold and ff_hot in both
       modes, 496.27-504.01 mV at the crossings, on the final tree; the
       reset values and lifts were printed for the locked corners only
       (doc/notes/core1-output-cm-nominal.md)
   * - D4
     - replica_pm is shown at one case only (the designer's 61.7 deg at
       ss_cold, 10 MS/s, 1.7 deg above the row). XCFF's zero (about 7 MHz at 10 MS/s and
       26 MHz at 40 MS/s, nominal passives) is an rppd-times-MIM product
       that moves by about 1.5 times between passives worst and best, while
       the crossover is set by MOS transconductance and VCTRL's capacitance.
       Above the divider's pole XCFF raises the loop gain by up to 1/0.713
       (3 dB) with no phase lead, so a corner whose crossover sits there
       loses margin. ss_cold_rcbest at 10 MS/s is the likely worst case
     - sign-off
     - replica_pm on the extracted core, core1_pm_deg in both modes at tt,
       ss_cold and ff_hot (kudrel.toml) and at the eight crossings
       (crossed.toml)
     - fixed: the crossings gave 59.81 deg at ff_cold_rcworst, 10 MS/s, where
       a pole of the drawn strings' wiring on VR sits near the crossover and
       XCFF does not help. A 1.97 pF MIM XCCTRL on VCTRL lowers the dominant
       pole: 64.00 deg worst at the locked corners and 61.92 deg at the
       crossings, on the final tree
   * - D5
     - Cores 2 and 3 took core 1's switch widths without scaling. Core 1's
       string needs the resistance of about 5 um of switch (four times a
       20 um XSWLP), core 2's about 2.5 um (four times 10 um) and core 3's
       about 3 um (its replica holds 2 R_L against a 6 um XSWLP). At 8 um
       and 6 um, cores 2 and 3 now carry too little switch resistance, and
       their 40 MS/s output common mode moves up where core 1's moved down.
       Their old 4 um pair was nearer their target
     - design
     - each core's output common mode at 40 MS/s at the three corners (the
       powerup bench reads every core), before and after commit b3d3cf4
     - fixed: cores 2 and 3 are back to their 4 um switches and the follower
       on VR, as in commit be85b60
   * - D6
     - The margins of cores 2 and 3 are not given after changes 1 and 2,
       though the wider switches add junction and overlap capacitance on
       RRM, RRA and RRB, and changes 1 to 3 left core 1 at 59.6 deg before
       XCFF was added. Their schematics
       carry no junction areas and no estimated wire loads, so replica_pm
       on them cannot see the tap's added capacitance at all
     - sign-off
     - as, ad, ps and pd on the cores' replica devices, switches and
       follower, wire loads on RRM, RCM, VR and VCTRL, then core2_pm_deg
       and core3_pm_deg at every corner and crossing in both modes
     - closed by D5: cores 2 and 3 are unchanged. The kit computes junction
       areas from w and ng where a schematic gives none (section 8, C9)
   * - D7
     - The follower no longer takes part in the mode change up. When the
       replica's tail current quadruples, VR overshoots and the gate on VR
       could conduct. On RRM it would need RRM at VCTRL plus a threshold,
       about 0.9 V, so VR above 1.25 V, which the supply does not reach.
       VCTRL's rise is left to the error amplifier
     - sign-off
     - mode_change_up at tt, ss_cold and ff_hot, compared with the CI run
       of commit 61d09ce
     - met with figures: mode change 0.75-0.80 us at 10 MS/s starts and
       1.45 us at 40 MS/s starts, as in the CI run of commit 61d09ce
   * - D8
     - XCFF's Metal5 plate lies over stripes 5 to 16 of the 18, which are
       XRR4 of the replica string and XRC4, XRC3 and XRC2 of the VCM
       string. XRR1 to XRR3 are not covered. The two strings' ratio sets VR
       against VCM to a fraction of a percent, and metal cover shifts a
       poly resistor's sheet resistance in a way that extraction does not
       model. Here the cover differs between the strings and falls on both
       sides of the VCM string's tap. The plate, on VR, also couples into
       RCB, RCM and RCA, the error amplifier's other input
     - design
     - a check in the layout script that both strings carry the same cover
       or none (XCFF moved beside the strings), and the extracted
       netlist's coupling from VR to the RC nodes listed
     - fixed in part, the rest left as drawn with figures: XCFF sits
       centred where the two strings meet, so that its plate covers XRR2 to
       XRR4 and XRC4 to XRC2 alike. Its two tabs (1.0 um of Metal5, 1.64 um
       of TopMetal1) cross XRC2 and XRC1, at most 7.9 um of the VCM string's
       348 um: a sheet shift of 1 % under metal would move VR by about
       0.1 mV (estimate from the lengths). The merged extracted netlist of
       commit 134ea2b couples VR to RCM by 17.9 fF, to RCA by 5.4 fF and to
       RRA, RRM and VCM by 2.0 to 2.9 fF, beside XCFF's 0.88 pF from VR to
       RRM. replica_pm opens the loop on that netlist, these couplings
       included: 64.0 deg at the corners and 61.92 deg at the crossings
       (CI run of commit a6febcd, whose drawing is the same). No
       layout-script check of the cover was written
   * - D9
     - Opening every gate on RRM is right in principle, because every
       active path from the tap passes the gate of XMEA or XMSU, and the
       strings, XCFF and wiring coupling stay on the return side. No test
       shows it, though. The new test checks only names and lines, and the
       known-loop test still has one device, so a bench that opened one of
       two paths would pass. The old guard is gone, so any device gated by
       RRM is now opened without a word. open_loop still collects ends and
       bulk for the removed check
     - sign-off
     - a case in tests/cases with two known paths from the tap whose sum
       gives the margin, where a factor of 2 in either path fails, and the
       bench's printed device list on the extracted core (XMEA's pieces and
       XMSU)
     - fixed: a known-answer case with two 1 mS devices on the tap (commit
       a7a42c7), which fails when the bench opens one of them only (tried
       with a patch that opened the first device: three tests failed);
       open_loop keeps only the device names
   * - D10
     - DRC and LVS of the drawn core are not reported for commit b3d3cf4,
       which moves the replica's nmos devices and adds XCFF with a TopMetal1 strap across
       its plate edge. The plates are the right way round (Metal5 bottom
       plate on VR, the driven node, and TopMetal1 on RRM, as cap_cmim's
       PLUS and MINUS order in the schematic), but LVS may not tell them
       apart, so that rests on the script
     - sign-off
     - `make layout` (stage1.toml DRC and LVS) on commit b3d3cf4, then the
       extracted rows and the layout image
     - fixed: DRC and LVS pass after each layout change of this session
       (`signoff run signoff/stage1.toml --only drc,lvs`); the full
       stage1.toml runs in CI
   * - D11
     - crossed.toml now runs amp_offset, gain_cm and replica_pm on the
       extracted core at eight crossings in two modes. The CI run of commit
       61d09ce took 104 min against 40, of which the crossings took about
       4 min on the schematic. The pending list's crossed rows and the
       crossings report still carry schematic figures
     - sign-off
     - a timed CI run, with the crossed figures rerun and marked extracted
       in the pending list and the crossings report
     - open: the crossed figures in the pending list and in doc/crossings.md
       now come from the drawn core; the CI time stays listed (ci_time: 60
       min and about 9.0 CPU hours in the CI run of commit d25990c, the
       crossings 3.4 min of it)
   * - D12
     - At ff_hot, 10 MS/s, RRM (held at RCM, 0.350 V) and VCTRL (0.35 V)
       are equal, so XMSU sits at zero gate-source voltage rather than
       below it. By the subthreshold slope that leaves about a thirtieth of
       the old leak, some 0.4 mV (estimate), but a crossing where VCTRL
       falls further raises it by e for each 40 mV or so
     - design
     - XMSU's gate-source voltage and current at the operating point, and
       output_cm, at ff_hot, fs_hot and ff_lowv_hot_rcworst, 10 MS/s
     - met with figures: the 8 um follower costs 1.2 mV at ff_hot, 10 MS/s
       (497.29 to 496.06 mV before the x3.81 load); ff_lowv_hot_rcworst and
       fs_hot at 10 MS/s gave 497.5 and 499.7 mV
   * - D13
     - Comments give figures without their runs (59.6 to 61.7 deg, -11 mV,
       12 mV), and "12 mV of subthreshold leakage" gives a current in
       volts. Cores 2 and 3 repeat core 1's figures, and core 3's comment
       says a quarter of a load where its replica holds a half.
       draw_feedforward says it lies over the replica strings, while it
       lies mostly over the VCM string, and its assert message reads as the
       intended state. The bench's docstring says no path from the tap
       stays closed, which is true of active paths only
     - style
     - reading
     - fixed: the comments carry no figures, core 3 is reverted, and the
       docstrings say what the code does
   * - D14
     - The three design failures (the follower's leak, the 4 um switches,
       the 59.6 deg margin) have no design notes. The start-up note still
       puts the follower's gate on VR, and the extracted common-mode note
       and the pending list's output_cm line predate the trim
     - style
     - reading
     - fixed: doc/notes/core1-output-cm-nominal.md and
       doc/notes/core1-output-cm-sigma.md; the start-up and extracted
       common-mode notes carry the change


The reviewer's reading settled the following. XCFF's bottom plate sits on VR,
the replica output that XMPR and XMSR drive, and its Metal5 tab overlaps the
plate, which extends 0.6 um past the MIM, by 0.3 um. No ideal element enters
a product cell, since the bench's AC source sits in a bench copy. XCFF's time
constants with the string (about 16 ns at 10 MS/s, 4 ns at 40 MS/s) sit far
inside the 2 us mode-change budget, and it speeds the tap's response to VR
rather than slowing it. The new tap ratios, 0.7127 at 10 MS/s and 0.7132 at
40 MS/s against 0.7007 and 0.7012, differ by 1.71 % in both modes, and the
string still changes by the loads' factor of 3.787 between modes. Supply
current, settling and the amplifier's gain devices are untouched, so the
current, settle and gain rows move only through the output common mode (D3).

10. Extracted view and loop measurement
=======================================

Two faults found after the second cut hid misses behind the benches; each
row gives the case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Test or run
     - Status
   * - E1
     - Merged view settled faster than Magic's netlist; settle missed at
       ss_cold (4.60, 5.09 mV)
     - sign-off
     - settle, settle_rise at ss_cold; view equal to Magic's netlist
     - fixed: view with multipliers, loads 4.47 k, degeneration 1.06 k;
       gain_mode_change listed
   * - E2
     - Single injection read replica margins 7-10 deg high; cores 1, 2
       under 60 deg at ss_cold, 10 MS/s
     - sign-off
     - replica_pm by double injection, loaded-tap known answer
     - fixed: feedforward MIMs, core 2 VCTRL cap, core 1 pair 8 um

11. Review of the second cut (R33 to R39) and the third cut
===========================================================

The review of the landed second cut, and its note on the third cut's model
fault, found the cases below. Figures name their runs (signoff sim on the
commits given) until the CI run that the README names confirms them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Test or run
     - Status
   * - R33
     - replica_pm read the margin high with a voltage injection alone
     - sign-off
     - replica_pm by double injection, loaded-tap known answer
     - fixed (section 10, E2)
   * - R34
     - Cores 2 and 3's start-up follower conducts at 10 MS/s hot, DC loop
       gain 5.7 dB at ff_hot
     - design
     - replica_dc (>= 30 dB) at the corners and crossings; second-path
       known answer; startup
     - fixed: a detector on the error amplifier's mirror switches the
       follower's drain off once the loop is up; 39.7 dB worst at the
       corners, 37.6 at the crossings, startup 5.3-9.8 mV, margin 60.02 deg
       at ff_cold_rcworst (commit 9ccb66d)
   * - R35
     - The mode-change figure was read against a value inside its own window
     - sign-off
     - mode_change_down, mode_change_up; 0.8 us decay test
     - fixed: final value the mean of the last of 4 us past the move; 0.75-1.50
       us at the corners (commit 9ccb66d); the crossings not rerun
   * - R36
     - The merge moved junction capacitance between nodes
     - sign-off
     - test_merge, settle
     - fixed (section 10, E1)
   * - R37
     - CI has no room for the third cut
     - sign-off
     - the CI run's ledger
     - open, listed (ci_time)
   * - R38
     - A static slip in stage 2 escapes the model rows
     - sign-off
     - fault core1_input_switches_quarter_width
     - planted as the review proposes; at ss_cold, 40 MS/s it leaves SNDR
       at 39.97 dB (40.05 nominal) but moves SFDR from 56.5 to 48.6 dB and
       the sampler residue row from 0.45 to 1.71 mV, so the fault names
       sampler_residue40 (commit 2593fbd)
   * - R39
     - The merged view and Magic's netlist disagree on the offset at ff_hot
     - sign-off
     - amp_offset at ff_hot on both views
     - fixed: the kit draws a device's length offset once per instance,
       so merged short pieces shared it; pieces under 0.5 um stay apart,
       7.54 mV 3 sigma (was 11.46; doc/notes/core1-merged-view-length-mismatch.md)
