# -----------------------------------------------------------------------------
# sndr.py: corrected SNDR and SFDR of the model on a coherent sine
# -----------------------------------------------------------------------------
"""The sndr bench. One block run at the corner and mode gives stages 1 to 3's
residue curves (the tables and the model's curves), and, in the same run, a
second stage 1 tracks a stretch of the row's sine. Its residues give the
sampler's dynamic error, fitted against the input and its slope,

    e = e0 + e_x vin + (e_s + e_xs vin + e_xxs vin^2) s,

which the model applies to its 4096 samples. Each stage adds, in seeded
draws, its amplifier's noise, estimated from .noise and referred to its input
by its gain, and its own sampled kT/C (kudrel/noise.py). Each stage and the
flash decide at the trip points that the transistors give at this corner
and mode (kudrel/thresholds.py). The model drives the correction RTL in
Icarus, and the spectra of its corrected and raw words give sndr_db, sfdr_db
and sndr_raw_db. residue_rms_mv compares the model's stage-1 residues with
the transistors' on the tracked conversions.

Run by signoff as a command bench (python3 -m kudrel.sndr) in $SIGNOFF_DIR.
"""
import os
import time
from pathlib import Path

import numpy as np

from . import adc, codes, decks, model, noise, spice, tables, thresholds

RECORD = 4096
CYCLES = {1: 503, 0: 491}          # signal bins at 40 and 10 MS/s
AMPLITUDE = 0.3565                 # -1 dBFS, V peak differential at Vref = 0.4 V
PHASE = 0.3                        # rad, the tracked stretch's and the record's start
SEED = 1
CORES = ("kudrel_core1", "kudrel_core2", "kudrel_core3")
NOISE_BUDGET = 0.8e-3              # V rms at the input, all noise


def spectrum(words, cycles):
    """(SNDR, SFDR) in dB of a coherent record: signal in bin `cycles`, the
    whole band to Nyquist, DC excluded, no window."""
    x = np.asarray(words, float)
    if x.size < 16 or not 0 < cycles < x.size // 2:
        raise ValueError(f"{x.size} samples with the signal in bin {cycles}")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("no signal or no error power in the record")
    return 10 * np.log10(signal / rest.sum()), 10 * np.log10(signal / rest.max())


def tracked_rows(b, wave, sine, first, count):
    """(t_s, vin, slope, d, y_meas) of the tracked conversions first..first+count-1:
    the sampling instant (P1E falling), the sine and its slope there, the forced
    decision, and the residue where stage 2 samples it (P2E falling)."""
    t = wave["time"]
    half = b.vdd / 2
    p1e = spice.crossings(t, wave["p1e"], half, rising=False)
    p2e = spice.crossings(t, wave["p2e"], half, rising=False)
    y = wave["sop"] - wave["son"]
    decisions = decks.sine_decisions(b, first + count, sine)
    amplitude, hz, phase = sine
    rows = []
    for i in range(first, first + count):
        s = p1e[p1e > b.edge(i)][0]
        u = p2e[p2e > s][0]
        slope = amplitude * 2 * np.pi * hz * np.cos(2 * np.pi * hz * s + phase)
        rows.append((s, float(decks.sine_value(sine, s)), slope, int(decisions[i]), float(np.interp(u, t, y))))
    return rows


def sampler_fit(curves, rows, vref=0.4):
    """(e0, e_x, e_s, e_xs, e_xxs) and each row's error: the input that stage 1's curve
    needs for the measured residue, less the sine at the sampling instant."""
    grid = np.linspace(-1.5 * vref, 1.5 * vref, 6001)
    error = np.array([float(np.interp(y_meas, model.residue(*curves[(1, d)], grid), grid)) - vin
                      for _, vin, _, d, y_meas in rows])
    terms = np.array([[1.0, v, s, v * s, v * v * s] for _, v, s, _, _ in rows])
    return np.linalg.lstsq(terms, error, rcond=None)[0], error


def stage1_residues(curves, coefficients, rows):
    """The model's stage-1 residue for each tracked conversion, with the fit applied."""
    return np.array([float(model.residue(*curves[(1, d)], v + model.sampler_error(coefficients, v, s)))
                     for _, v, s, d, _ in rows])


def referred(sigma, gains):
    """rms at the converter's input of noise sigma[k] at each stage's input,
    stage k referred through the gains of the stages before it."""
    chain = np.cumprod([1.0] + list(gains[:len(sigma) - 1]))
    return float(np.sqrt(np.sum((np.asarray(sigma, float) / chain) ** 2)))


def main():
    b = decks.bench_from_env()
    workdir = Path(decks.setting("SIGNOFF_DIR"))
    kelvin = float(decks.setting("SIGNOFF_TEMP")) + 273.15
    cycles = CYCLES[b.speed]
    hz = cycles / RECORD / b.period
    sine = (AMPLITUDE, hz, PHASE)
    notes = []

    clock = time.monotonic()
    curves, common = adc.block_curves(b, workdir, notes, sine=sine)
    t_blocks = time.monotonic() - clock
    wave = spice.read_raw(workdir / "stages.raw")
    count = len(decks.sweep(b.vref))
    rows = tracked_rows(b, wave, sine, b.warmup, count)
    coefficients, error = sampler_fit(curves, rows, b.vref)
    y_meas = np.array([r[4] for r in rows])
    y_fit = stage1_residues(curves, coefficients, rows)
    y_none = stage1_residues(curves, (0.0,) * 5, rows)

    # comparator thresholds: the search, and the block runs' coarse brackets
    clock = time.monotonic()
    found = thresholds.measure(b, workdir / "thresholds")
    t_thresholds = time.monotonic() - clock
    brackets = thresholds.block_brackets(b, wave, count)
    stage_thresholds, flash_thresholds = thresholds.model_thresholds(found)

    # the record: sample n at n T, the fit applied
    n = np.arange(RECORD)
    angle = 2 * np.pi * cycles * n / RECORD + PHASE
    vin = AMPLITUDE * np.sin(angle)
    slope = AMPLITUDE * 2 * np.pi * hz * np.cos(angle)

    # noise: stages 4 and 5 are core 3 again
    gains = {k: tables.gain(*curves[(k, 0)], b.vref) for k in (1, 2, 3)}
    chain = [gains[min(k, 3)] for k in range(1, 6)]
    output = {k: noise.output_rms(b, core, workdir / f"noise_{core}") for k, core in enumerate(CORES, 1)}
    caps = noise.sampling_capacitance(b, Path(b.netlist).read_text(), CORES, workdir / "caps")
    amplifier = [output[min(k, 3)] / gains[min(k, 3)] for k in range(1, 6)]
    sampled = [noise.sampled_noise(*caps[CORES[min(k, 3) - 1]], kelvin) for k in range(1, 6)]
    sigma = [float(np.hypot(a, c)) for a, c in zip(amplifier, sampled)]

    image = tables.image(curves, bank=b.speed, vref=b.vref)
    params = model.Parameters(curves=curves, vref=b.vref, sampler=tuple(coefficients), noise=tuple(sigma),
                              seed=SEED, thresholds=stage_thresholds, flash=flash_thresholds)
    clock = time.monotonic()
    dout, _, edge_rows = model.run(params, vin, slope, image, b.speed, workdir / "model")
    t_model = time.monotonic() - clock
    raw = codes.raw_dout(adc.samples_from_edges(edge_rows, RECORD))
    sndr, sfdr = spectrum(dout, cycles)
    sndr_raw, sfdr_raw = spectrum(raw, cycles)

    print(f"# kudrel sndr bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, speed {b.speed}, "
          f"sine {hz / 1e6:.4f} MHz ({cycles}/{RECORD}), {AMPLITUDE} V peak differential")
    print(f"# run times: block runs with the tracked sine {t_blocks:.0f} s, threshold search "
          f"{t_thresholds:.0f} s, model and RTL {t_model:.0f} s")
    for note in notes:
        print(f"# {note}")
    print("# stage 1 tracking the sine: t_ns  vin_mv  slope_mv_ns  d  y_meas_mv  y_model_mv  error_mv")
    for (s, v, sl, d, ym), yf, e in zip(rows, y_fit, error):
        print(f"  {s * 1e9:9.3f} {v * 1e3:8.2f} {sl * 1e-6:8.2f} {d:+d} {ym * 1e3:8.2f} {yf * 1e3:8.2f} {e * 1e3:7.3f}")
    print("# sampler error fit e = e0 + e_x vin + (e_s + e_xs vin + e_xxs vin^2) s: "
          + " ".join(f"{c:.4g}" for c in coefficients))

    print("# comparator thresholds, as the model decides: the trip point of each of the thirteen")
    print("# comparators from a bench tracking loop (kudrel/thresholds.py), all on one ladder, at this")
    print(f"# corner and mode, each on its own input through {decks.R_INPUT} ohm; odd stages decide on P1,")
    print("# even stages and the flash on P2. Resolution is half the search's last bracket, at least")
    print(f"# half its {1e3 * thresholds.STEP:g} mV step. The block runs' loads (stages 2-4) bracket a")
    print("# threshold only between two swept residues, tens of mV apart, which cannot resolve an error")
    print("# under 1 mV; they are printed as a check of the search.")
    print("# comparator  nominal_mv  trip_mv  error_mv  resolution_mv  block_bracket_mv")
    worst = 0.0
    for name, (trip, resolution) in found.items():
        nominal = thresholds.COMPARATORS[name][3] * b.vref
        bracket = brackets.get(name)
        inside = "" if bracket is None else (
            f"  {1e3 * bracket[0]:8.2f} {1e3 * bracket[1]:8.2f}"
            + ("" if bracket[0] <= trip <= bracket[1] else "  outside"))
        print(f"  {name:8s} {1e3 * nominal:9.2f} {1e3 * trip:9.3f} {1e3 * (trip - nominal):8.3f} "
              f"{1e3 * resolution:8.4f}{inside}")
        worst = max(worst, resolution)
    errors = [found[name][0] - thresholds.COMPARATORS[name][3] * b.vref for name in found]
    outside = sum(1 for name, (low, high) in brackets.items() if not low <= found[name][0] <= high)
    print(f"threshold_error_min_mv = {1e3 * min(errors):.3f}")
    print(f"threshold_error_max_mv = {1e3 * max(errors):.3f}")
    print(f"threshold_resolution_mv = {1e3 * worst:.4f}")
    print(f"threshold_outside_brackets = {outside}")

    print("# noise at each stage's input, uV rms: the amplifier's from .noise, an estimate (ngspice has")
    print("# no periodic noise analysis), and the sampled kT/C, 2 kT/C_s with C_s each side's top-plate")
    print(f"# MIM capacitance at the corner, at {kelvin:.2f} K; the model draws their total at each stage.")
    print("# Not counted: the top plates' own capacitance C_p, which raises the kT/C by sqrt(1 + C_p/C_s)")
    print("# stage  C_s_ff  amplifier_uv  ktc_uv  total_uv")
    for k in range(1, 6):
        c_s = np.mean(caps[CORES[min(k, 3) - 1]])
        print(f"  {k}  {1e15 * c_s:7.2f}  {1e6 * amplifier[k - 1]:8.1f}  {1e6 * sampled[k - 1]:8.1f}  "
              f"{1e6 * sigma[k - 1]:8.1f}")
    for k in (1, 2, 3):
        print(f"noise{k}_uv = {1e6 * amplifier[k - 1]:.1f}")
        print(f"ktc{k}_uv = {1e6 * sampled[k - 1]:.1f}")
    print("# referred to the converter's input through the stages' measured gains (d = 0), against the")
    print(f"# noise budget of {1e3 * NOISE_BUDGET:g} mV rms for all noise")
    print(f"noise_in_uv = {1e6 * referred(amplifier, chain):.1f}")
    print(f"ktc_in_uv = {1e6 * referred(sampled, chain):.1f}")
    print(f"noise_total_uv = {1e6 * referred(sigma, chain):.1f}")
    for name, value in common.items():
        print(f"{name} = {value:.2f}")
    print(f"residue_rms_mv = {1e3 * float(np.sqrt(np.mean((y_fit - y_meas) ** 2))):.4f}")
    print(f"residue_nofit_rms_mv = {1e3 * float(np.sqrt(np.mean((y_none - y_meas) ** 2))):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"sndr_raw_db = {sndr_raw:.3f}")
    print(f"sfdr_raw_db = {sfdr_raw:.3f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "sndr")
