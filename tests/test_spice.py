"""Reading ngspice output: a raw file of an RC step whose answer is known."""
import shutil

import numpy as np
import pytest

from kudrel import spice

DECK = """* RC step, tau = 1 ns
V1 in 0 pulse(0 1 1n 1p 1p 20n 40n)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 6n
write rc.raw v(in) v(out)
.endc
.end
"""


def test_ngspice_is_installed():
    assert shutil.which("ngspice")


@pytest.mark.parametrize("ascii_file", [False, True])
def test_raw_file_of_an_rc_step(tmp_path, ascii_file):
    deck = DECK.replace(".control", ".control\nset filetype=ascii") if ascii_file else DECK
    spice.run(deck, "rc", tmp_path)
    wave = spice.read_raw(tmp_path / "rc.raw")
    t, vout = wave["time"], wave["v(out)"]
    at = lambda s: np.interp(s, t, vout)
    assert at(1e-9 + 1e-9) == pytest.approx(1 - np.exp(-1), abs=0.01)   # one tau after the step
    assert at(1e-9 + 5e-9) == pytest.approx(1 - np.exp(-5), abs=0.01)
    half = spice.crossings(t, vout, 0.5)
    assert half == pytest.approx([1e-9 + np.log(2) * 1e-9], abs=20e-12)
    assert len(spice.crossings(t, vout, 0.5, rising=False)) == 0


def test_an_error_in_the_deck_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.replace("R1 in out 1k", "R1 in out {nosuchparam}"), "bad", tmp_path)


def test_a_timestep_failure_is_rerun_with_trap(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, name, workdir):
        calls.append(text)
        if text == "gear":
            (tmp_path / f"{name}.log").write_text("Timestep too small")
            raise spice.SimulationError(f"{name}: ngspice exit 1: Timestep too small")
        return "log"

    monkeypatch.setattr(spice, "run", fake_run)
    notes = []
    assert spice.run_with_fallback(lambda method: method, "adc", tmp_path, notes) == "log"
    assert calls == ["gear", "trap"]
    assert "method=trap" in notes[0] and (tmp_path / "adc.gear.log").exists()


def test_other_failures_are_not_rerun(tmp_path, monkeypatch):
    def fake_run(text, name, workdir):
        raise spice.SimulationError(f"{name}: ngspice exit 1: no such vector")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        spice.run_with_fallback(lambda method: method, "adc", tmp_path, [])
