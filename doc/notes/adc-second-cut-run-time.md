# adc: the 40 MS/s run passed its 45-minute patience

Block: the adc bench (kudrel/adc.py, kudrel/decks.py), 40 MS/s.

## Symptom

The CI run of commit abe46a6 had no figure from the three 40 MS/s adc runs:
each "had not finished after 45 minutes", so ramp40, ramp_tt, idd40,
gain_floor and gain_ceiling had no value there. A rerun at tt
(`signoff sim signoff/kudrel.toml adc --corner tt --at speed=1`, schematic,
with other runs on the machine) stopped at 45 minutes too: the block runs
took about 22 minutes and the converter's transient had not ended 23
minutes later.

## Cause

- The second cut's warm-up is 1 us (42 conversions at 40 MS/s, against 22 in
  the first cut), because the cores' common-mode loops settle for about
  0.8 us after power-up (doc/notes/adc-operating-point.md). The block runs
  grew from 58 to 78 periods and the converter's transient from 122 to 142.
- A period costs about 200 accepted time points at every stage of the run,
  warm-up included, so the run time is in proportion to the periods.
- The block runs and the transient ran one after the other.
- The drawn core 1 comes back from Magic as 307 MOS instances against the
  schematic's 80 (each drawn PCell is an instance), and each costs a PSP
  evaluation. With it the block runs took 1010 s and the transient 2469 s
  (41 minutes) at tt, side by side.

## Fix

- The block runs and the converter's transient run side by side, one
  ngspice thread each (commit c81968c).
- The converter's benches simulate Magic's netlist of core 1 with each
  device's parallel pieces merged into one instance, widths, finger counts
  and junctions summed, every capacitor kept (layout/merge.py, `make
  extract`): 84 devices. An 8-period cut of the converter's transient took
  135 s against 160 s unmerged.
- Merging changes how the kit's mismatch model draws the core: a merged
  device takes one draw, as a multi-finger device of the schematic does,
  where Magic's netlist draws each piece apart. In the CI run of commit
  6fd5c18 the amplifier offset was 13.0 mV at 3 sigma on the merged netlist
  (kudrel.toml) and 7.39 mV on Magic's (stage1.toml), with the same seeds;
  the schematic gave 12.05 mV. Both meet the specification's 15 mV. The
  merged figure is the one the converter's rows carry, and the larger.
- The adc bench's patience is 60 minutes. The warm-up stays at 1 us: at
  0.6 us the stage-1 output common mode was still 5 mV from its final value
  (tt, 40 MS/s, converter transient with the loop nodes saved).

The converter's transient remains the longest run of CI. Its time in the
final CI run is in the README's bench table.
