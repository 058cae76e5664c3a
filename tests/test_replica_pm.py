# -----------------------------------------------------------------------------
# test_replica_pm.py: loop opening and phase margin, known loops
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from kudrel import decks, replica_pm, spice

CASE = Path(__file__).parent / "cases" / "replica_loop.spice"
A0, P1, P2 = 100, 10e3, 1e6
R_TAP, C_TAP, C_GATE = 1e3, 159.15e-12, 39.79e-12


def two_pole(freq, a0=A0):
    s = 1j * np.asarray(freq)
    return a0 / ((1 + s / P1) * (1 + s / P2))


def loaded(freq, a0=A0, gates=1):
    """T of the case with gates stand-in devices on RRM, each with C_GATE."""
    s = 2j * np.pi * np.asarray(freq)
    return a0 / ((1 + s / (2 * np.pi * P1)) * (1 + s * R_TAP * (C_TAP + gates * C_GATE)))


def voltage_only(freq, a0=A0, gates=1):
    """Tv of the case: the tap's 1 kohm || C_TAP also drives the gates' C_GATE from the source."""
    s = 2j * np.pi * np.asarray(freq)
    forward = a0 / (1 + s / (2 * np.pi * P1))
    return (forward + s * R_TAP * gates * C_GATE) / (1 + s * R_TAP * C_TAP)


def exact(a0=A0, loop=two_pole, **kw):
    """Margin and crossover of a loop whose |T| falls through 1 once, by bisection."""
    lo, hi = 1.0, 1e9
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop(mid, a0, **kw)) > 1 else (lo, mid)
    return 180 + np.degrees(np.angle(loop(lo, a0, **kw))), lo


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


# ---------------------------------------------------------------- double injection

def test_double_injection_gives_the_loaded_loop():
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    forward = 300 / ((1 + s / 2e4) * (1 + s / 6e6))     # the driver's open-circuit gain, H
    z_tap = 10e3 / (1 + s * 10e3 * 2e-13)
    z_gate = 1 / (s * 3e-13) + 200
    tv = forward + z_tap / z_gate
    # 1 A into the tap: nodal solution with the driver's -H v behind z_tap
    v = 1 / (1 / z_gate + (1 + forward) / z_tap)
    share = v / z_gate
    want = forward * z_gate / (z_gate + z_tap)
    assert np.allclose(replica_pm.double_injection(tv, share), want, rtol=1e-12)
    ti = (1 - share) / share
    assert np.allclose(replica_pm.double_injection(tv, share), (tv * ti - 1) / (tv + ti + 2), rtol=1e-12)


def test_gates_that_draw_nothing_leave_tv():
    tv = two_pole(np.logspace(3, 9, 61))
    assert np.array_equal(replica_pm.double_injection(tv, np.zeros_like(tv)), tv)


# ---------------------------------------------------------------- surgery

def test_opened_copy_moves_only_the_gate_on_rrm():
    lines, device = replica_pm.open_loop(replica_pm.subckt(CASE.read_text(), "kudrel_core1"))
    assert device == "XMEA"
    assert lines[0].split()[1] == "kudrel_core1_open"
    assert "XMEA EAD RRM_LOOP VSS VSS sg13_lv_pmos w=4u l=1u" in lines
    assert "XSW1 RRM SPEED RRA VSS sg13_lv_pmos w=4u l=0.13u" in [" ".join(ln.split()) for ln in lines]
    assert "Vloop RRM_LOOP RRM dc 0 ac 1" in lines
    assert "Iloop 0 RRM dc 0 ac 0" in lines
    assert lines[-1] == ".ends kudrel_core1_open"


@pytest.mark.parametrize("name", ["RRM_LOOP", "Vloop", "ILOOP"])
def test_a_core_that_holds_a_name_of_the_break_fails(name):
    text = CASE.read_text().replace("Rra   RRA VSS 1meg", f"Rra   RRA VSS 1meg\nC{name}x {name} VSS 1f"
                                    if name == "RRM_LOOP" else f"Rra   RRA VSS 1meg\n{name} RRA VSS 0")
    with pytest.raises(replica_pm.LoopError, match="exists already"):
        replica_pm.open_loop(replica_pm.subckt(text, "kudrel_core1"))


def test_both_runs_of_the_bias_deck_address_its_break():
    lines, _ = replica_pm.open_loop(["  .subckt kudrel_bias VDD VSS VTCM",
                                     "XMEO VDD EAX VTCM VSS sg13_lv_nmos w=16u l=0.5u ng=2",
                                     ".ends kudrel_bias"], tap="EAX")
    b = decks.Bench(header="h", netlist="n", speed=1, vdd=1.2, vcm=0.5, vref=0.4)
    deck = replica_pm.bias_deck(b, lines).splitlines()
    assert "Iloop 0 EAX dc 0 ac 0" in deck
    assert "let tv = -v(xbias.eax)/v(xbias.rrm_loop)" in deck
    runs = [i for i, ln in enumerate(deck) if ln.startswith("ac dec")]
    assert len(runs) == 2
    between = deck[runs[0]:runs[1]]
    assert "alter v.xbias.vloop acmag=0" in between
    assert "alter i.xbias.iloop acmag=1" in between
    assert deck[runs[1] + 1:runs[1] + 3] == ["let share = -i(v.xbias.vloop)", "wrdata current.txt share"]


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

def bench(tmp_path, netlist=CASE):
    header = tmp_path / "header.spice"
    header.write_text("* no kit: the case's stand-ins are ideal\n")
    return decks.Bench(header=str(header), netlist=str(netlist), speed=1, vdd=1.2, vcm=0.5, vref=0.4)


def test_bench_measures_the_loaded_loop(tmp_path):
    loop = replica_pm.measure(bench(tmp_path), "kudrel_core1", CASE.read_text(), tmp_path)
    want_pm, want_fc = exact(loop=loaded)
    assert loop.device == "XMEA"
    assert loop.pm_deg == pytest.approx(want_pm, abs=0.5)
    assert loop.crossover_hz == pytest.approx(want_fc, rel=0.02)
    assert loop.dc_db == pytest.approx(20 * np.log10(abs(loaded(1e3))), abs=0.1)


def misses(freq, loop, want_pm):
    """Whether a loop gain's margin is 5 degrees or more off want_pm, or has none."""
    try:
        return abs(replica_pm.margin(freq, loop)[0] - want_pm) > 5
    except replica_pm.LoopError:
        return True


def test_the_voltage_injection_alone_reads_high_on_the_case(tmp_path):
    loop = replica_pm.measure(bench(tmp_path), "kudrel_core1", CASE.read_text(), tmp_path)
    assert loop.voltage_pm_deg == pytest.approx(exact(loop=voltage_only)[0], abs=0.5)
    assert loop.voltage_pm_deg > exact(loop=loaded)[0] + 6


def test_a_swapped_share_or_injection_misses_the_case(tmp_path):
    want_pm = exact(loop=loaded)[0]
    replica_pm.measure(bench(tmp_path), "kudrel_core1", CASE.read_text(), tmp_path / "right")
    freq, tv, share = replica_pm.read_runs(tmp_path / "right")
    assert misses(freq, replica_pm.double_injection(tv, -share), want_pm)

    copy, _ = replica_pm.open_loop(replica_pm.subckt(CASE.read_text(), "kudrel_core1"))
    swapped = [ln.replace("Iloop 0 RRM", "Iloop 0 RRM_LOOP") for ln in copy]
    assert swapped != copy
    spice.run(replica_pm.deck(bench(tmp_path), "kudrel_core1", swapped), "loop", tmp_path / "swapped")
    freq, tv, share = replica_pm.read_runs(tmp_path / "swapped")
    assert misses(freq, replica_pm.double_injection(tv, share), want_pm)


def test_bench_opens_both_paths_of_a_loop_with_two(tmp_path):
    # a second 1 mS device on RRM doubles the loop gain and the gate load; with
    # one of the two left closed, the measured gain would come out near 1 instead of 200
    text = CASE.read_text().replace(
        "+ w=4u l=1u\n", "+ w=4u l=1u\nXMSU EAD RRM VSS VSS sg13_lv_pmos w=4u l=1u\n", 1)
    case = tmp_path / "two_paths.spice"
    case.write_text(text)
    loop = replica_pm.measure(bench(tmp_path, case), "kudrel_core1", text, tmp_path)
    want_pm, want_fc = exact(2 * A0, loop=loaded, gates=2)
    assert loop.device == "XMEA+XMSU"
    assert loop.pm_deg == pytest.approx(want_pm, abs=0.5)
    assert loop.crossover_hz == pytest.approx(want_fc, rel=0.02)
    assert loop.dc_db == pytest.approx(20 * np.log10(abs(loaded(1e3, 2 * A0, gates=2))), abs=0.1)


def test_runs_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(OSError):
        replica_pm.read_runs(tmp_path)
    row = " 1.0e3 1.0 0.0\n 2.0e3 0.5 -0.1\n"
    (tmp_path / "voltage.txt").write_text(row)
    with pytest.raises(OSError):
        replica_pm.read_runs(tmp_path)
    (tmp_path / "current.txt").write_text(" 1.0e3 0.1\n 2.0e3 0.2\n")
    with pytest.raises(replica_pm.LoopError, match="real and imaginary"):
        replica_pm.read_runs(tmp_path)
    (tmp_path / "current.txt").write_text(" 1.0e3 0.1 0.0\n 3.0e3 0.2 0.0\n")
    with pytest.raises(replica_pm.LoopError, match="share their frequencies"):
        replica_pm.read_runs(tmp_path)
    (tmp_path / "current.txt").write_text(" 1.0e3 0.1 0.0\n 2.0e3 nan\n")
    with pytest.raises(ValueError):
        replica_pm.read_runs(tmp_path)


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


# ---------------------------------------------------------------- second path

SECOND = Path(__file__).parent / "cases" / "replica_loop_second_path.spice"
GM_EA, R_EA, GM_SU = 1e-3, 100e3, 90e-6
F_TAP = 1 / (2 * np.pi * R_TAP * (C_TAP + C_GATE))


def second_path(freq, gm_su=GM_SU):
    """T of the second-path case: the start-up path's gm_su beside VCTRL's 1/R_EA."""
    s = 2j * np.pi * np.asarray(freq)
    g = 1 / R_EA + gm_su
    return GM_EA / (g + s * C_TAP) / (1 + s / (2 * np.pi * F_TAP))


def test_the_probe_moves_only_the_start_up_terminal_on_vctrl():
    lines, _ = replica_pm.open_loop(replica_pm.subckt(SECOND.read_text(), "kudrel_core1"))
    lines, device = replica_pm.probe_start_up(lines)
    assert device == "XMSU"
    assert "XMSU VCTRL_SU VR VSS VSS sg13_lv_nmos w=9u l=1u" in lines
    assert "XMEA VCTRL RRM_LOOP VSS VSS sg13_lv_pmos w=4u l=1u" in lines
    assert "Vsu VCTRL_SU VCTRL dc 0" in lines
    assert replica_pm.probe_start_up(["x", "XMEA EAD RRM_LOOP VSS VSS sg13_lv_nmos w=4u", ".ends"])[1] == ""


def test_the_drawn_follower_is_probed_in_both_pieces():
    text = """.subckt kudrel_core1 VDD VSS RRM VCTRL
X17 vctrl rrm VDD VSS sg13_lv_nmos w=4u l=0.5u
X67 VDD rrm vctrl VSS sg13_lv_nmos w=4u l=0.5u
X111 VSS vctrl vr VSS sg13_lv_nmos w=7u l=8u
.ends
"""
    lines, _ = replica_pm.open_loop(replica_pm.subckt(text, "kudrel_core1"))
    lines, device = replica_pm.probe_start_up(lines)
    assert device == "X17+X67"
    assert "X17 VCTRL_SU RRM_LOOP VDD VSS sg13_lv_nmos w=4u l=0.5u" in lines
    assert "X67 VDD RRM_LOOP VCTRL_SU VSS sg13_lv_nmos w=4u l=0.5u" in lines
    assert "X111 VSS vctrl vr VSS sg13_lv_nmos w=7u l=8u" in lines


def test_bench_reads_the_loop_with_its_second_path(tmp_path):
    loop = replica_pm.measure(bench(tmp_path, SECOND), "kudrel_core1", SECOND.read_text(), tmp_path)
    want_pm, want_fc = exact(loop=lambda f, a0: second_path(f))
    assert 20 * np.log10(abs(second_path(0.0))) == pytest.approx(20.0, abs=1e-9)
    # a reading off by a factor of 2 (6 dB) or one that missed the second path (40 dB) fails
    assert loop.dc_db == pytest.approx(20 * np.log10(abs(second_path(1e3))), abs=0.1)
    assert loop.pm_deg == pytest.approx(want_pm, abs=0.5)
    assert loop.crossover_hz == pytest.approx(want_fc, rel=0.02)
    assert loop.start_up == "XMSU"
    # VR = 0.5 V x 10 uS / 1.1 mS at the operating point, and XMSU draws 90 uS of it
    assert loop.start_up_a == pytest.approx(-GM_SU * 0.5 / (R_EA * (1 / R_EA + GM_EA + GM_SU)), rel=1e-3)


def test_bench_reads_half_the_second_path(tmp_path):
    text = SECOND.read_text().replace("sg13_lv_nmos w=9u", "sg13_lv_nmos w=4u")
    case = tmp_path / "half.spice"
    case.write_text(text)
    loop = replica_pm.measure(bench(tmp_path, case), "kudrel_core1", text, tmp_path)
    assert loop.dc_db == pytest.approx(20 * np.log10(abs(second_path(1e3, 40e-6))), abs=0.1)
    assert loop.dc_db > 20 + 5
