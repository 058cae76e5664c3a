"""The .noise total on a circuit whose answer is known: kT/C of an RC."""
import numpy as np
import pytest

from kudrel import decks, noise, sndr, spice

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


# ---------------------------------------------------------------- sampling kT/C

CORE = """
.subckt kudrel_core9 VDD VSS VINP VINN TP_OUT
XSPA1 VINP S BPA VSS sg13_lv_nmos w=3u l=0.3u
XCPA  TP   BPA cap_cmim w=8.1u l=8.1u
X25   tp   bpb cap_cmim l=8.1u w=8.1u
XCNA  TN   BNA cap_cmim w=4u l=5u m=2
XCFF  RRM  VR  cap_cmim w=24u l=24u
X6    VSS  VSS cap_cmim l=8.1u w=8.1u
.ends kudrel_core9
"""
# a stand-in for the kit's MIM capacitor: 1.5 fF/um^2
MIM = """
.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {w * l * 1.5e-3}
.ends cap_cmim
"""


def test_sampled_noise_is_2kt_over_c():
    # 200 fF a side at 27 C: 203.6 uV rms differential
    assert noise.sampled_noise(200e-15, 200e-15, 300.15) == pytest.approx(203.6e-6, rel=1e-3)
    assert noise.sampled_noise(200e-15, 200e-15, 300.15) == pytest.approx(
        np.sqrt(2 * BOLTZMANN * 300.15 / 200e-15))
    # unequal sides, both orders; a quarter of the capacitance doubles it
    assert noise.sampled_noise(100e-15, 300e-15, 358.15) == noise.sampled_noise(300e-15, 100e-15, 358.15)
    assert noise.sampled_noise(50e-15, 50e-15, 300.15) == pytest.approx(
        2 * noise.sampled_noise(200e-15, 200e-15, 300.15))
    with pytest.raises(ValueError):
        noise.sampled_noise(0.0, 200e-15, 300.15)


def test_sampling_caps_on_the_top_plates_only():
    caps = noise.sampling_caps(CORE, "kudrel_core9")
    assert np.allclose(caps["TP"], [(8.1e-6, 8.1e-6, 1.0), (8.1e-6, 8.1e-6, 1.0)], rtol=1e-9, atol=0)
    assert np.allclose(caps["TN"], [(4e-6, 5e-6, 2.0)], rtol=1e-9, atol=0)


def test_a_core_without_a_top_plate_capacitor_fails():
    with pytest.raises(ValueError):
        noise.sampling_caps(CORE.replace("XCNA  TN", "XCNA  TX"), "kudrel_core9")
    with pytest.raises(ValueError):
        noise.sampling_caps(CORE.replace("XCNA  TN   BNA", "XCNA  TN   TP"), "kudrel_core9")
    with pytest.raises(RuntimeError):
        noise.sampling_caps(CORE, "kudrel_core8")


def test_sampling_capacitance_from_an_ac_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(MIM)
    b = decks.Bench(header=str(header), netlist="", speed=1, vdd=1.2, vcm=0.5, vref=0.4)
    caps = noise.sampling_capacitance(b, CORE, ["kudrel_core9"], tmp_path)
    assert caps["kudrel_core9"][0] == pytest.approx(2 * 8.1 * 8.1 * 1.5e-15, rel=1e-4)
    assert caps["kudrel_core9"][1] == pytest.approx(2 * 4 * 5 * 1.5e-15, rel=1e-4)


def test_printed_value_must_be_there_once():
    assert noise.printed("c_x = 1.5e-13\n", "c_x") == 1.5e-13
    with pytest.raises(ValueError):
        noise.printed("c_y = 1.5e-13\n", "c_x")
    with pytest.raises(ValueError):
        noise.printed("c_x = 1\nc_x = 2\n", "c_x")


def test_noise_referred_through_the_gains():
    # 0.4 mV at stage 1, 0.4 mV at stage 2 behind a gain of 2: 0.447 mV
    assert sndr.referred([0.4e-3, 0.4e-3], [2.0, 1.9]) == pytest.approx(np.hypot(0.4e-3, 0.2e-3))
    # the gains of the stages before, not after
    assert sndr.referred([0.0, 0.0, 0.8e-3], [2.0, 4.0, 9.0]) == pytest.approx(0.1e-3)
