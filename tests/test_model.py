"""The real-number model with the RTL in Icarus, the spectrum and the sampler fit, on known answers."""
import numpy as np
import pytest

from kudrel import adc, codes, correct, model, sndr, tables

VREF = 0.4


def stage_curves(gain=2.0, offset=0.0):
    """Curves of stages 1-3 with one gain and input offset, 12 points a decision."""
    out = {}
    for k in (1, 2, 3):
        for d in (-1, 0, 1):
            x = np.linspace(-0.5, 0.5, 12)
            out[(k, d)] = (x, gain * (x + offset - d * VREF / 2))
    return out


def run(curves, vin, image, tmp_path, **kw):
    p = model.Parameters(curves=curves, vref=VREF, **kw)
    return model.run(p, vin, np.zeros_like(vin), image, 1, tmp_path)


def test_ideal_stages_give_the_ideal_converter(tmp_path):
    vin = codes.ramp(VREF)
    curves = stage_curves()
    dout, _, rows = run(curves, vin, tables.image(curves, 1, VREF), tmp_path)
    ideal = codes.quantise_ideal(vin, VREF)
    assert adc.samples_from_edges(rows, len(vin)) == ideal
    assert dout == [correct.correct(correct.Tables(), 1, d, f)[0] for d, f in ideal]


def test_tables_undo_a_low_gain(tmp_path):
    # stage gain 1.9 everywhere: the ideal tables leave 1.72 LSB, the curves'
    # own tables 0.66 LSB, since stages 4 and 5 keep their nominal weights
    vin = codes.ramp(VREF)
    curves = stage_curves(gain=1.9)
    raw, _, _ = run(curves, vin, [], tmp_path / "raw")
    fixed, _, _ = run(curves, vin, tables.image(curves, 1, VREF), tmp_path / "fixed")
    assert codes.max_err_lsb(vin, raw) > 1.5
    assert codes.max_err_lsb(vin, fixed) < 0.7


def test_sampler_error_moves_the_codes(tmp_path):
    # e0 = +2 LSB shifts every corrected code by about 8 DOUT steps
    vin = np.linspace(-0.3, 0.3, 20)
    curves = stage_curves()
    image = tables.image(curves, 1, VREF)
    base, _, _ = run(curves, vin, image, tmp_path / "a")
    moved, _, _ = run(curves, vin, image, tmp_path / "b", sampler=(0.0125, 0.0, 0.0, 0.0, 0.0))
    assert np.mean(np.array(moved) - np.array(base)) == pytest.approx(8, abs=0.6)


def test_residue_extrapolates_by_the_end_lines():
    x = np.array([0.0, 0.1, 0.2, 0.3])
    y = np.array([0.0, 0.2, 0.4, 0.5])
    assert model.residue(x, y, 0.15) == pytest.approx(0.3)
    # high end: the line through the last three points, slope 1.5
    assert model.residue(x, y, 0.4) == pytest.approx(np.polyval(np.polyfit(x[1:], y[1:], 1), 0.4))
    assert model.residue(x, y, -0.1) == pytest.approx(np.polyval(np.polyfit(x[:3], y[:3], 1), -0.1))


def test_parameter_file_refuses_a_short_curve():
    curves = stage_curves()
    curves[(2, 0)] = (np.array([0.0]), np.array([0.0]))
    with pytest.raises(ValueError):
        model.parameter_text(model.Parameters(curves=curves))


def test_missing_curve_fails():
    curves = stage_curves()
    del curves[(3, 1)]
    with pytest.raises(KeyError):
        model.parameter_text(model.Parameters(curves=curves))


def test_garbled_parameter_file_stops_the_model(tmp_path, monkeypatch):
    curves = stage_curves()
    monkeypatch.setattr(model, "parameter_text", lambda p: "0.4 1\n0.1 -0.1\n")
    with pytest.raises(RuntimeError):
        run(curves, np.zeros(4), [], tmp_path)


def test_spectrum_of_a_sine_with_known_noise_and_harmonic():
    n, m = 4096, 503
    k = np.arange(n)
    signal = np.sin(2 * np.pi * m * k / n)
    harmonic = 0.01 * np.sin(2 * np.pi * 3 * m * k / n)       # -40 dBc
    noise = np.random.default_rng(1).normal(0, 0.001, n)      # -57 dB against 0.5
    ratio, spurious = sndr.spectrum(signal + harmonic + noise, m)
    expected = 10 * np.log10(0.5 / (0.5e-4 + np.var(noise)))
    assert ratio == pytest.approx(expected, abs=0.2)
    assert spurious == pytest.approx(40.0, abs=0.1)


def test_spectrum_amplitude_and_bin():
    n, m = 4096, 491
    k = np.arange(n)
    noise = np.random.default_rng(2).normal(0, 0.01, n)
    full = sndr.spectrum(np.sin(2 * np.pi * m * k / n) + noise, m)[0]
    half = sndr.spectrum(0.5 * np.sin(2 * np.pi * m * k / n) + noise, m)[0]
    assert full - half == pytest.approx(6.02, abs=0.1)
    # the wrong bin is no signal
    assert sndr.spectrum(np.sin(2 * np.pi * m * k / n) + noise, m + 1)[0] < -20


def test_spectrum_refuses_a_short_or_empty_record():
    with pytest.raises(ValueError):
        sndr.spectrum(np.zeros(8), 3)
    with pytest.raises(ValueError):
        sndr.spectrum(np.zeros(4096), 503)


def test_sampler_fit_recovers_known_terms():
    # y = 2 (x - d Vref/2) with x = vin + e, e = 1 mV - 40 ps x slope
    curves = stage_curves()
    rng = np.random.default_rng(3)
    vin = rng.uniform(-0.35, 0.35, 36)
    slope = rng.uniform(-1e7, 1e7, 36)
    d = np.where(vin > 0.1, 1, np.where(vin < -0.1, -1, 0))
    x = vin + 1e-3 - 40e-12 * slope
    rows = [(0.0, v, s, int(dd), 2 * (xx - dd * VREF / 2)) for v, s, dd, xx in zip(vin, slope, d, x)]
    coefficients, error = sndr.sampler_fit(curves, rows, VREF)
    assert error == pytest.approx(x - vin, abs=1e-6)
    assert coefficients[0] == pytest.approx(1e-3, rel=1e-3)
    assert coefficients[2] == pytest.approx(-40e-12, rel=1e-3)
    assert abs(coefficients[1]) < 1e-4 and abs(coefficients[3]) < 1e-14 and abs(coefficients[4]) < 1e-13
    fitted = sndr.stage1_residues(curves, coefficients, rows)
    assert np.max(np.abs(fitted - np.array([r[4] for r in rows]))) < 1e-9
    # without the fit, the residues miss by twice the error
    none = sndr.stage1_residues(curves, (0,) * 5, rows)
    assert np.max(np.abs(none - np.array([r[4] for r in rows]))) > 1e-3


def test_stage_noise_has_its_rms(tmp_path):
    # 6.25 mV rms at stage 1's input on a constant input: DOUT, in LSB/4,
    # spreads by about 4 steps (quantisation adds 0.3 LSB rms)
    vin = np.full(2000, 0.0031)
    curves = stage_curves()
    image = tables.image(curves, 1, VREF)
    dout, _, _ = run(curves, vin, image, tmp_path, noise=(6.25e-3, 0, 0, 0, 0))
    spread = np.std(np.array(dout) / codes.DOUT_PER_LSB)
    assert spread == pytest.approx(np.hypot(1.0, 0.29), rel=0.15)
    again, _, _ = run(curves, vin, image, tmp_path / "again", noise=(6.25e-3, 0, 0, 0, 0))
    assert again == dout


def test_measured_thresholds_move_the_decisions(tmp_path):
    # x = 0.12 V: +1 at the nominal +Vref/4, 0 with stage 1's threshold at 0.15 V;
    # stage 5 leaves -0.16 V, f = 1, and f = 0 with the flash's lowest threshold above it
    vin = np.full(8, 0.12)
    curves = stage_curves()
    image = tables.image(curves, 1, VREF)
    _, _, nominal = run(curves, vin, image, tmp_path / "a")
    _, _, moved = run(curves, vin, image, tmp_path / "b", thresholds={1: (0.15, -0.1)})
    assert {d[0] for d, _ in adc.samples_from_edges(nominal, len(vin))} == {1}
    assert {d[0] for d, _ in adc.samples_from_edges(moved, len(vin))} == {0}
    _, _, flash = run(curves, vin, image, tmp_path / "c", flash=(-0.15, 0.0, 0.2))
    assert {f for _, f in adc.samples_from_edges(nominal, len(vin))} == {1}
    assert {f for _, f in adc.samples_from_edges(flash, len(vin))} == {0}
