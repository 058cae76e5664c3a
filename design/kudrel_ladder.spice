* -----------------------------------------------------------------------------
* kudrel_ladder.spice: reference ladder, eight rppd segments
* -----------------------------------------------------------------------------
* Segment value: when a group of comparators drops its capacitors back on the
* taps, the other group stores its threshold 0.3-0.8 ns later (non-overlap).
* A tap carries about 100 fF of comparator load, so its Thevenin resistance
* (2 R at the middle tap) must give tau <= 0.1 ns: R about 400 ohm.
* Ladder current 0.4 V / 3.2 kohm = 125 uA from the reference sources.
* Eight equal segments from VREFP (0.70 V) to VREFN (0.30 V), single-ended taps
* T040..T060 (design review R5). No wire load inside: the string is about 30 um
* long. The tap lines along the converter's row are in kudrel_adc.
.subckt kudrel_ladder VREFP VREFN T040 T045 T050 T055 T060 VSS
* 400 ohm: 1.5 squares of 260 ohm/sq plus the heads; w = 2 um for matching
XR1 VREFP N065 VSS rppd w=2u l=2.9u
XR2 N065 T060 VSS rppd w=2u l=2.9u
XR3 T060 T055 VSS rppd w=2u l=2.9u
XR4 T055 T050 VSS rppd w=2u l=2.9u
XR5 T050 T045 VSS rppd w=2u l=2.9u
XR6 T045 T040 VSS rppd w=2u l=2.9u
XR7 T040 N035 VSS rppd w=2u l=2.9u
XR8 N035 VREFN VSS rppd w=2u l=2.9u
.ends kudrel_ladder
