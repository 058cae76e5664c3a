# kudrel

kudrel is a 7-bit, 40 MS/s pipeline ADC IP on IHP SG13G2 at 1.2 V for the
equalizer-adaptation and eye-monitor path of an optical-link receiver. Five
1.5-bit stages with open-loop, resistor-loaded residue amplifiers and a 2-bit
flash feed a SystemVerilog correction that inverts stages 1 to 3 through
per-decision look-up tables; a SPEED pin selects 40 MS/s or a 10 MS/s mode at
quarter bias, each with its own table bank. Full scale is 0.8 V peak-to-peak
differential at a 0.5 V common mode; DOUT is a saturating 10-bit word in units
of LSB/4 with an over-range flag.

This is the first cut: every block is on transistors and the whole converter
converts at the typical corner. What is not met or not built yet is listed in
[signoff/pending](signoff/pending), which CI prints.

```
 VINP/VINN ─►[core1]─►[core2]─►[core3]─►[core3]─►[core3]─►[flash: 3 x comp]
              │ ▲      │ ▲      │ ▲      │ ▲      │ ▲              │
           2x comp  2x comp  2x comp  2x comp  2x comp             │
              └─ D1 ───┴─ D2 ───┴─ D3 ───┴─ D4 ───┴─ D5 ──── F ────┘
                                   │ 13 decision bits
 CLK ─►[clkgen]─► phases           ▼
 IREF,SPEED ─►[bias]   [ladder]◄─ VREFP/VREFN    [kudrel_correct (SV)] ─► DOUT[9:0], OVR
                                                  ▲ TBL_ADDR/DATA/WE, SPEED
```

## Results

The table is written from the CI run once it has finished (signoff run of this commit).

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make adc     # the main job: the whole converter on the 96-conversion ramp at tt, 40 MS/s
    make test    # pytest, then `signoff run signoff/kudrel.toml`

Other targets: `make stage` (stage-1 residue transfer, G, output common mode,
settling and current, both modes), `make lut` (the inverse tables of stages 1
to 3 at tt in both modes, written to build/lut/), `make mc` (50 fixed-seed
mismatch samples of the stage-1 amplifier and comparator offsets, both modes).
Every simulation goes through `signoff sim`, one bench at a time; results and
logs land in build/.

Tools the project needs:

- `signoff`, the project's sign-off tool. `signoff run signoff/kudrel.toml`
  compares every row of the specification; its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed
  is on signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (PSP and r3_cmc compiled
  models), Icarus Verilog 13, GNU make, Python 3 with numpy and pytest
  (`requirements.txt`; the make targets install them).

## Benches

| Bench | Kind | Prints | Run time (CI run) |
|---|---|---|---|

## Layout of the repository

| Folder | Holds |
|---|---|
| design/ | one `.subckt` a file: leaves kudrel_core1/2/3, kudrel_comp, kudrel_ladder, kudrel_clkgen, kudrel_bias; parents kudrel_stage1/2/3, kudrel_flash, kudrel_adc. Ports and phases: doc/ports.md |
| rtl/ | kudrel_pkg, kudrel_align, kudrel_tables, kudrel_interp, kudrel_correct (synthesisable SystemVerilog) |
| bench/ | ngspice decks and the Icarus bench of the correction |
| kudrel/ | Python: ngspice runs and raw files, the adc and lut command benches, tables, codes, the bit-exact correction reference |
| tests/ | pytest on signals whose answers are known, and the RTL against the reference |
| signoff/ | kudrel.toml (cells, benches, the project's rows), the locked limits, pending |
| doc/ | design-review.md (the review table), ports.md, notes/ (each design failure met: cause and fix) |
