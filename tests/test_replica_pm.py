# -----------------------------------------------------------------------------
# test_replica_pm.py: loop opening and phase margin, known loops
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from kudrel import decks, replica_pm

CASE = Path(__file__).parent / "cases" / "replica_loop.spice"
A0, P1, P2 = 100, 10e3, 1e6


def two_pole(freq, a0=A0):
    s = 1j * np.asarray(freq)
    return a0 / ((1 + s / P1) * (1 + s / P2))


def exact(a0=A0):
    """Crossover and margin of two_pole, by bisection on |T| = 1."""
    lo, hi = 1.0, 1e9
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid, a0)) > 1 else (lo, mid)
    return 180 - np.degrees(np.arctan(lo / P1) + np.arctan(lo / P2)), lo


# ---------------------------------------------------------------- margin

def test_margin_of_a_two_pole_loop():
    freq = np.logspace(3, 9, 241)
    pm, fc, dc = replica_pm.margin(freq, two_pole(freq))
    want_pm, want_fc = exact()
    assert pm == pytest.approx(want_pm, abs=0.2)
    assert fc == pytest.approx(want_fc, rel=0.01)
    assert dc == pytest.approx(20 * np.log10(abs(two_pole(1e3))), abs=0.01)


def test_margin_moves_with_the_loop_gain():
    freq = np.logspace(3, 9, 241)
    pm_double = replica_pm.margin(freq, two_pole(freq, 2 * A0))[0]
    assert pm_double == pytest.approx(exact(2 * A0)[0], abs=0.2)
    assert pm_double < replica_pm.margin(freq, two_pole(freq))[0] - 5


def test_worst_of_two_crossings_is_taken():
    freq = np.logspace(3, 9, 241)
    # a real bump near 2 MHz lifts |T| above 1 again where the phase is lower
    bump = 1 + 40 * np.exp(-((np.log10(freq) - 6.3) / 0.1) ** 2)
    pm, fc, _ = replica_pm.margin(freq, two_pole(freq) * bump)
    assert fc > 1.5e6
    assert pm < exact()[0] - 20


@pytest.mark.parametrize("loop, why", [
    (lambda f: 1j * two_pole(f), "neither negative nor positive"),
    (lambda f: 0.5 * two_pole(f) / A0, "no loop gain"),
    (lambda f: 1e6 / (1 + 1j * f / 1e12), "no crossover"),
    (lambda f: np.where(f > 1e6, np.nan, two_pole(f)), "finite"),
])
def test_margin_refuses_what_is_no_loop(loop, why):
    freq = np.logspace(3, 9, 241)
    with pytest.raises(replica_pm.LoopError, match=why):
        replica_pm.margin(freq, loop(freq))


def test_positive_feedback_has_no_margin():
    freq = np.logspace(3, 9, 241)
    pm, fc, _ = replica_pm.margin(freq, -two_pole(freq))        # a swapped sign
    assert pm <= 0
    assert fc == pytest.approx(exact()[1], rel=0.05)


# ---------------------------------------------------------------- surgery

def test_opened_copy_moves_only_the_gate_on_rrm():
    lines, device = replica_pm.open_loop(replica_pm.subckt(CASE.read_text(), "kudrel_core1"))
    assert device == "XMEA"
    assert lines[0].split()[1] == "kudrel_core1_open"
    assert "XMEA EAD RRM_LOOP VSS VSS sg13_lv_pmos w=4u l=1u" in lines
    assert "XSW1 RRM SPEED RRA VSS sg13_lv_pmos w=4u l=0.13u" in [" ".join(ln.split()) for ln in lines]
    assert "Vloop RRM_LOOP RRM dc 0 ac 1" in lines
    assert lines[-1] == ".ends kudrel_core1_open"


def test_a_flat_extracted_core_is_opened_by_its_gate_net():
    text = """.subckt kudrel_core1 VDD VSS RRM x1_n
X0 x1_n VSS VSS VSS sg13_lv_nmos w=1u l=1u
X7 EAD RRM EAT EAT sg13_lv_pmos w=4u
+ l=1u
C3 RRM VSS 1.5f
.ends
"""
    lines, device = replica_pm.open_loop(replica_pm.subckt(text, "kudrel_core1"))
    assert device == "X7"
    assert "C3 RRM VSS 1.5f" in lines


def test_the_parallel_pieces_of_a_drawn_device_are_opened_together():
    text = """.subckt kudrel_core1 VDD VSS RRM EAD EAT
X246 EAD RRM EAT EAT sg13_lv_pmos w=8u l=2u
X296 EAT RRM EAD EAT sg13_lv_pmos w=8u l=2u
X52 RRA SPEEDB RRM VDD sg13_lv_pmos w=8u l=0.13u
.ends
"""
    lines, device = replica_pm.open_loop(replica_pm.subckt(text, "kudrel_core1"))
    assert device == "X246+X296"
    assert "X246 EAD RRM_LOOP EAT EAT sg13_lv_pmos w=8u l=2u" in lines
    assert "X296 EAT RRM_LOOP EAD EAT sg13_lv_pmos w=8u l=2u" in lines
    assert "X52 RRA SPEEDB RRM VDD sg13_lv_pmos w=8u l=0.13u" in lines


def test_a_core_without_rrm_fails():
    text = CASE.read_text().replace("XMEA EAD RRM", "XMEA EAD RRX")
    with pytest.raises(replica_pm.LoopError, match="no device"):
        replica_pm.open_loop(replica_pm.subckt(text, "kudrel_core1"))


def test_every_gate_on_rrm_is_opened():
    text = CASE.read_text().replace("XSW1  RRM SPEED RRA", "XSW1  RRM RRM RRA")
    lines, device = replica_pm.open_loop(replica_pm.subckt(text, "kudrel_core1"))
    assert device == "XMEA+XSW1"
    assert "XSW1 RRM RRM_LOOP RRA VSS sg13_lv_pmos w=4u l=0.13u" in [" ".join(ln.split()) for ln in lines]
    assert "XMEA EAD RRM_LOOP VSS VSS sg13_lv_pmos w=4u l=1u" in lines


def test_a_missing_core_fails():
    with pytest.raises(replica_pm.LoopError, match="0 definitions"):
        replica_pm.subckt(CASE.read_text(), "kudrel_core2")


# ---------------------------------------------------------------- bench

def test_bench_measures_the_known_loop(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no kit: the case's stand-ins are ideal\n")
    b = decks.Bench(header=str(header), netlist=str(CASE), speed=1, vdd=1.2, vcm=0.5, vref=0.4)
    pm, fc, dc, device = replica_pm.measure(b, "kudrel_core1", CASE.read_text(), tmp_path)
    want_pm, want_fc = exact()
    assert device == "XMEA"
    assert pm == pytest.approx(want_pm, abs=0.5)
    assert fc == pytest.approx(want_fc, rel=0.02)
    assert dc == pytest.approx(20 * np.log10(abs(two_pole(1e3))), abs=0.1)


def test_bench_opens_both_paths_of_a_loop_with_two(tmp_path):
    # a second 1 mS device on RRM doubles the loop gain; with one of the two
    # left closed, the measured gain would come out near 1 instead of 200
    text = CASE.read_text().replace(
        "+ w=4u l=1u\n", "+ w=4u l=1u\nXMSU EAD RRM VSS VSS sg13_lv_pmos w=4u l=1u\n", 1)
    case = tmp_path / "two_paths.spice"
    case.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* no kit: the case's stand-ins are ideal\n")
    b = decks.Bench(header=str(header), netlist=str(case), speed=1, vdd=1.2, vcm=0.5, vref=0.4)
    pm, fc, dc, device = replica_pm.measure(b, "kudrel_core1", text, tmp_path)
    want_pm, want_fc = exact(2 * A0)
    assert device == "XMEA+XMSU"
    assert pm == pytest.approx(want_pm, abs=0.5)
    assert fc == pytest.approx(want_fc, rel=0.02)
    assert dc == pytest.approx(20 * np.log10(abs(two_pole(1e3, 2 * A0))), abs=0.1)


def test_bench_needs_its_settings(monkeypatch):
    for name in ("SIGNOFF_SPEED", "SIGNOFF_VCM", "SIGNOFF_VREF"):
        monkeypatch.setenv("SIGNOFF_HEADER", "h")
        monkeypatch.setenv("SIGNOFF_NETLIST", "n")
        monkeypatch.setenv("SIGNOFF_VDD", "1.2")
        for other in ("SIGNOFF_SPEED", "SIGNOFF_VCM", "SIGNOFF_VREF"):
            monkeypatch.setenv(other, "1" if other == "SIGNOFF_SPEED" else "0.5")
        monkeypatch.delenv(name)
        with pytest.raises(KeyError, match=name):
            decks.bench_from_env()
    monkeypatch.setenv("SIGNOFF_SPEED", "fast")
    monkeypatch.setenv("SIGNOFF_VCM", "0.5")
    with pytest.raises(ValueError):
        decks.bench_from_env()
