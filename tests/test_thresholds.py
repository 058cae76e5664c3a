# -----------------------------------------------------------------------------
# test_thresholds.py: trip-point searches and the block runs' brackets
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from kudrel import decks, model, spice, thresholds
from test_decks import synthetic_block_run

CELLS = Path(__file__).parent / "cases" / "comp_standins.spice"
# the stand-in ladder's 3.2 kohm between the two 10 ohm reference sources
LADDER = 3200 / 3220


def bench(tmp_path, speed=1, trip=0.0):
    header = tmp_path / "header.spice"
    header.write_text(f".param trip={trip}\n")
    return decks.Bench(header=str(header), netlist=str(CELLS), speed=speed, vdd=1.2, vcm=0.5, vref=0.4)


# ---------------------------------------------------------------- trip points

def test_trip_point_of_a_limit_cycle():
    x = [0.10025, 0.10050, 0.10025, 0.10050]
    trip, resolution = thresholds.trip_point(x, [False, True, False, True])
    assert trip == pytest.approx(0.100375)
    assert resolution == pytest.approx(0.000125)
    # the same decisions in the other order
    assert thresholds.trip_point(x[::-1], [True, False, True, False]) == pytest.approx((trip, resolution))


def test_trip_point_takes_the_closest_pair():
    x = [0.090, 0.1004, 0.1010, 0.120]
    trip, resolution = thresholds.trip_point(x, [False, False, True, True])
    assert trip == pytest.approx(0.1007)
    assert resolution == pytest.approx(0.0003)


def test_an_input_decided_both_ways_is_the_trip_point():
    x = [-0.1005, -0.10075, -0.100625, -0.10075, -0.100625, -0.1005]
    trip, resolution = thresholds.trip_point(x, [True, False, True, False, False, True])
    assert trip == pytest.approx(-0.100625)
    assert resolution == pytest.approx(thresholds.STEP / 2)


def test_no_trip_point_fails():
    with pytest.raises(ValueError):
        thresholds.trip_point([0.1, 0.2], [True, True])
    with pytest.raises(ValueError):
        thresholds.trip_point([0.1, 0.2], [False, False])
    with pytest.raises(ValueError):
        thresholds.trip_point([], [])
    # negative well above positive: no trip point between them
    with pytest.raises(ValueError):
        thresholds.trip_point([0.10, 0.11], [True, False])


def test_model_takes_each_stages_own_comparators():
    found = {name: (i / 1000, 0.0) for i, name in enumerate(thresholds.COMPARATORS, 1)}
    stages, flash = thresholds.model_thresholds(found)
    assert stages == {1: (0.001, 0.002), 2: (0.003, 0.004), 3: (0.005, 0.006),
                      4: (0.007, 0.008), 5: (0.009, 0.010)}
    assert flash == (0.011, 0.012, 0.013)
    # odd stages sample on P1, even stages and the flash on P2
    assert [thresholds.COMPARATORS[f"stage{k}_hi"][2] for k in range(1, 6)] == \
        ["odd", "even", "odd", "even", "odd"]
    assert thresholds.COMPARATORS["flash2"][2] == "even"


def test_deck_shifts_the_even_comparators_by_half_a_period(tmp_path):
    text = thresholds.deck(bench(tmp_path), "t.raw")
    assert "Xstage1_hi vdd 0 inp_stage1_hi inn_stage1_hi t055 t045 p1 p1b p1e p1eb" in text
    assert "Xstage4_lo vdd 0 inp_stage4_lo inn_stage4_lo t045 t055 p2 p2b p2e p2eb" in text
    assert "Xflash1 vdd 0 inp_flash1 inn_flash1 t040 t060 p2 p2b p2e p2eb" in text
    assert "Vwin_stage3_hi win_stage3_hi 0 pulse(0 1 2.75e-08" in text
    assert "Vwin_stage2_hi win_stage2_hi 0 pulse(0 1 4e-08" in text
    assert "Rinp_stage2_lo inp_stage2_lo_s inp_stage2_lo 50" in text
    assert text.count("kudrel_comp") == 13


# ---------------------------------------------------------------- searches on stand-ins

@pytest.mark.parametrize("trip", [0.37e-3, 3.7e-3, -11.2e-3])
def test_search_finds_each_comparators_trip_point(tmp_path, trip):
    # the stand-in comparator trips at (TP - TN) + trip, whatever its phases.
    # Its output sits at VDD/2 exactly on the trip point, where the search
    # would stop, so trip keeps off the search's grid.
    found = thresholds.measure(bench(tmp_path, trip=trip), tmp_path / "run")
    for name, (tp, tn, _, nominal) in thresholds.COMPARATORS.items():
        value, resolution = found[name]
        assert value == pytest.approx(nominal * 0.4 * LADDER + trip, abs=2 * thresholds.STEP), name
        assert resolution <= thresholds.STEP


def test_search_at_quarter_speed(tmp_path):
    found = thresholds.measure(bench(tmp_path, speed=0, trip=-2.3e-3), tmp_path / "run")
    assert found["stage2_lo"][0] == pytest.approx(-0.1 * LADDER - 2.3e-3, abs=2 * thresholds.STEP)


def test_a_trip_beyond_the_search_fails(tmp_path):
    with pytest.raises(ValueError):
        thresholds.measure(bench(tmp_path, trip=0.2), tmp_path / "run")


# ---------------------------------------------------------------- block runs

def test_block_brackets_hold_the_loads_thresholds(tmp_path):
    b = decks.Bench(header="h", netlist="n", speed=1, vdd=1.2, vcm=0.5, vref=0.4)
    synthetic_block_run(tmp_path / "stages.raw", b)
    wave = spice.read_raw(tmp_path / "stages.raw")
    # loads with thresholds +/-Vref/4 + 7 mV, read through DP and DN
    for k in (1, 2, 3):
        y = wave[f"b{k}op"] - wave[f"b{k}on"]
        wave[f"l{k}dp"] = np.where(y > 0.107, 1.2, 0.0)
        wave[f"l{k}dn"] = np.where(y < -0.093, 1.2, 0.0)
    count = len(decks.sweep(b.vref))
    brackets = thresholds.block_brackets(b, wave, count)
    assert set(brackets) == {"stage2_hi", "stage2_lo", "stage3_hi", "stage3_lo", "stage4_hi", "stage4_lo"}
    for name, (low, high) in brackets.items():
        trip = 0.107 if name.endswith("hi") else -0.093
        assert low < trip <= high
        # the sweep's residues, not the comparators, set the width
        assert high - low > 0.01


def test_block_brackets_with_one_sided_loads_fail(tmp_path):
    b = decks.Bench(header="h", netlist="n", speed=1, vdd=1.2, vcm=0.5, vref=0.4)
    synthetic_block_run(tmp_path / "stages.raw", b)
    wave = spice.read_raw(tmp_path / "stages.raw")
    for k in (1, 2, 3):
        wave[f"l{k}dp"] = np.zeros_like(wave["time"])
        wave[f"l{k}dn"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        thresholds.block_brackets(b, wave, len(decks.sweep(b.vref)))


# ---------------------------------------------------------------- the model

def test_flash_thresholds_must_rise():
    curves = {(k, d): (np.linspace(-0.5, 0.5, 12), 2 * np.linspace(-0.5, 0.5, 12) - d * 0.4)
              for k in (1, 2, 3) for d in (-1, 0, 1)}
    text = model.parameter_text(model.Parameters(curves=curves, flash=(-0.19, 0.001, 0.21)))
    assert "-0.19 0.001 0.21\n" in text
    with pytest.raises(ValueError):
        model.parameter_text(model.Parameters(curves=curves, flash=(0.2, 0.0, -0.2)))
