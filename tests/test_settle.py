# -----------------------------------------------------------------------------
# test_settle.py: settling read and drift on known waveforms
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from kudrel import settle

TA = 100e-9      # the amplify phase starts here
TAU = 2e-9
YF = -0.38


def held_run(path, drift_per_ns=0.0, k=0.25, sign=1, tau=TAU, hold=75e-9):
    """A held run: P2 rises at TA; the residue settles with tau to YF, and from
    30 ns on the common mode ramps and the residue follows it k-fold."""
    t = np.arange(0, TA + hold, 0.02e-9)
    p2 = np.where(t >= TA, 1.2, 0.0)
    p2[(t > 40e-9) & (t < 60e-9)] = 1.2          # an earlier amplify phase
    after = np.clip(t - TA, 0, None)
    ramp = np.clip(t - TA - 30e-9, 0, None) * drift_per_ns * 1e9
    vc = 0.5 + ramp
    vd = sign * YF * (1 - np.exp(-after / tau)) * (t >= TA) + k * ramp
    np.savetxt(path, np.column_stack([t, vd, t, vc, t, p2]))
    return t, vd


def test_amplify_start_is_the_last_rise(tmp_path):
    held_run(tmp_path / "r.txt")
    t, vd, vc, p2 = settle.read_run(tmp_path / "r.txt")
    assert settle.amplify_start(t, p2) == pytest.approx(TA, abs=0.02e-9)


def test_error_of_a_single_pole(tmp_path):
    held_run(tmp_path / "r.txt")
    r = settle.measure(tmp_path / "r.txt", 25e-9)
    assert r["y10"] == pytest.approx(YF * (1 - np.exp(-5)), rel=1e-4)
    # |dy/dt| = |YF|/tau e^(-t/tau) falls to 0.01 mV/ns at tau ln(|YF|/tau/limit)
    t_slow = TAU * np.log(abs(YF) / TAU / settle.SLOPE_LIMIT)
    assert r["tf"] == pytest.approx(t_slow, abs=0.1e-9)
    assert abs(r["y10"] - r["yf"]) == pytest.approx(abs(YF) * (np.exp(-5) - np.exp(-t_slow / TAU)), rel=0.02)


def test_both_signs_and_a_doubled_tau_are_told_apart(tmp_path):
    held_run(tmp_path / "a.txt", sign=1)
    held_run(tmp_path / "b.txt", sign=-1)
    held_run(tmp_path / "c.txt", tau=2 * TAU)
    a, b, c = (settle.measure(tmp_path / f"{n}.txt", 25e-9) for n in "abc")
    assert a["yf"] == pytest.approx(-b["yf"], rel=1e-6)
    assert abs(c["y10"] - c["yf"]) > 10 * abs(a["y10"] - a["yf"])


def test_drift_that_follows_the_common_mode(tmp_path):
    # 0.02 mV/ns of common mode from 30 ns on, residue k = 0.25 of it: 0.005 mV/ns,
    # below the limit, so the final value is read before it and the drift printed apart
    held_run(tmp_path / "r.txt", drift_per_ns=0.02e-3, k=0.25)
    r = settle.measure(tmp_path / "r.txt", 25e-9)
    assert r["tf"] < 30e-9
    assert r["drift_cm"] == pytest.approx(0.02e-3 * 45, rel=0.02)
    assert r["k"] == pytest.approx(0.25, rel=0.15)
    assert r["other"] < 0.2 * abs(r["drift"])


def test_a_residue_that_keeps_moving_fails(tmp_path):
    held_run(tmp_path / "r.txt", drift_per_ns=0.1e-3, k=1.0, hold=40e-9, tau=8e-9)
    with pytest.raises(settle.SettleError, match="still moves"):
        settle.measure(tmp_path / "r.txt", 25e-9)


def test_a_garbled_or_missing_run_fails(tmp_path):
    (tmp_path / "g.txt").write_text("0 1 0 2\n1 2 1 3\n")
    with pytest.raises(settle.SettleError):
        settle.measure(tmp_path / "g.txt", 25e-9)
    with pytest.raises(OSError):
        settle.measure(tmp_path / "none.txt", 25e-9)
