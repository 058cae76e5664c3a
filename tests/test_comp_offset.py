# -----------------------------------------------------------------------------
# test_comp_offset.py: the comp_offset deck's search on an ideal comparator
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from kudrel import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "comp_offset.sp"
CELLS = Path(__file__).parent / "cases" / "comp_standins.spice"
# the ladder's 125 uA through the two 10 ohm reference sources lowers TP - TN
# below Vref/4 (the stand-in ladder is 3.2 kohm)
LADDER_MV = 1e3 * (0.1 * 3200 / 3220 - 0.1)


def run_deck(tmp_path, trip, speed=1):
    """The deck as signoff runs it: its title, a corner header, the cells, its body."""
    title, body = DECK.read_text().split("\n", 1)
    header = "\n".join([
        f".param vdd=1.2 vcm=0.5 vref=0.4 speed={speed} trip={trip}",
        f'.include "{CELLS}"',
    ])
    log = spice.run(f"{title}\n{header}\n{body}", "comp_offset", tmp_path)
    found = re.search(r"^vos_mv\s*=\s*(\S+)", log, re.M)
    return float(found.group(1)) if found else None


@pytest.mark.parametrize("trip_mv", [7.3, -23.4, 0.1])
def test_search_finds_the_trip_point(tmp_path, trip_mv):
    # the ideal comparator trips at TP - TN + trip: vos_mv is that less Vref/4, to 0.25 mV
    vos = run_deck(tmp_path, trip_mv * 1e-3)
    assert vos == pytest.approx(trip_mv + LADDER_MV, abs=0.3)


def test_search_at_quarter_speed(tmp_path):
    assert run_deck(tmp_path, -41.7e-3, speed=0) == pytest.approx(-41.7 + LADDER_MV, abs=0.3)


def test_a_trip_beyond_the_search_prints_no_figure(tmp_path):
    assert run_deck(tmp_path, 0.2) is None
