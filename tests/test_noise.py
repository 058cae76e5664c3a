"""The .noise total on a circuit whose answer is known: kT/C of an RC."""
import numpy as np
import pytest

from kudrel import noise, spice

BOLTZMANN = 1.380649e-23


def rc_log(tmp_path, farads):
    deck = "\n".join([
        "* kT/C of an RC",
        "Vin in 0 dc 0 ac 1",
        "R1 in out 10k",
        f"C1 out 0 {farads:g}",
        ".temp 27",
        ".control",
        "unset sqrnoise",
        "noise v(out) vin dec 20 1 1e12",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
    ])
    return spice.run(deck + "\n", "rc", tmp_path)


def test_rc_gives_kt_over_c(tmp_path):
    expected = np.sqrt(BOLTZMANN * 300.15 / 1e-12)
    assert noise.total(rc_log(tmp_path, 1e-12)) == pytest.approx(expected, rel=0.02)
    # a quarter of the capacitance doubles the rms
    assert noise.total(rc_log(tmp_path / "q", 0.25e-12)) == pytest.approx(2 * expected, rel=0.02)


def test_missing_or_zero_total_fails():
    with pytest.raises(ValueError):
        noise.total("no noise here\n")
    with pytest.raises(ValueError):
        noise.total("onoise_total = 0.0\n")
    with pytest.raises(ValueError):
        noise.total("onoise_total = 1e-3\nonoise_total = 2e-3\n")
