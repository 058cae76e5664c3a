# -----------------------------------------------------------------------------
# test_merge.py: parallel MOS pieces of an extracted netlist
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge", Path(__file__).parents[1] / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

NETLIST = """.subckt pair A B G VSS
X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u
X2 A G B VSS sg13_lv_nmos ad=1p pd=2u
+ as=1p ps=2u w=4u l=1u
X3 B G A VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u
X4 A G B VSS sg13_lv_nmos ad=2p pd=2u as=1p ps=2u w=4u l=1u
X5 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=2u
X6 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u m=2
X7 A G VSS VSS sg13_lv_nmos w=4u l=1u
X8 A G VSS B sg13_lv_pmos w=4u l=0.15u
X9 A G VSS B sg13_lv_pmos w=4u l=0.15u
C1 A VSS 1.5f
.ends
"""


def instances(text):
    """{name: (nodes, model, params)} of the MOS lines of a netlist."""
    found = {}
    for line in merge.logical(text):
        mos = merge.split(line)
        if mos:
            found[mos[0]] = (tuple(mos[1]), mos[2], mos[3])
    return found


def pieces(text):
    """Sorted (nodes, model, params) of every piece, each instance counted m times."""
    out = []
    for nodes, model, params in instances(text).values():
        rest = tuple(sorted((k, v) for k, v in params.items() if k != "m"))
        out += [(nodes, model, rest)] * int(params.get("m", "1"))
    return sorted(out)


def test_identical_pieces_become_one_instance_with_a_multiplier():
    text, before, after = merge.merge(NETLIST)
    assert (before, after) == (9, 7)
    found = instances(text)
    assert found["X1"][2]["m"] == "4"
    assert found["X1"][2]["w"] == "4u" and "ng" not in found["X1"][2]
    assert not {"X2", "X6"} & set(found)


def test_pieces_that_differ_in_anything_stay_apart():
    text, _, _ = merge.merge(NETLIST)
    found = instances(text)
    assert found["X3"][0] == ("B", "G", "A", "VSS") and "m" not in found["X3"][2]
    assert found["X4"][2]["ad"] == "2p"
    assert found["X5"][2]["l"] == "2u"
    assert "X7" in found


def test_short_pieces_keep_their_own_mismatch_draws():
    # X8 and X9 are the same 0.15 um piece: the kit draws their length once
    # per instance, so they are not merged
    text, _, _ = merge.merge(NETLIST)
    found = instances(text)
    assert "m" not in found["X8"][2] and "m" not in found["X9"][2]


def test_lengths_in_each_notation():
    assert merge.metres("0.15u") == pytest.approx(0.15e-6)
    assert merge.metres("150n") == pytest.approx(0.15e-6)
    assert merge.metres("1.5e-07") == pytest.approx(0.15e-6)


def test_the_pieces_are_kept_exactly():
    text, _, _ = merge.merge(NETLIST)
    assert pieces(text) == pieces(NETLIST)


def test_other_lines_stay():
    text, _, _ = merge.merge(NETLIST)
    lines = text.splitlines()
    assert "C1 A VSS 1.5f" in lines
    assert lines[0] == ".subckt pair A B G VSS" and lines[-1] == ".ends"
