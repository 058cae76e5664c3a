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
X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u
X2 B G A VSS sg13_lv_nmos ad=2p pd=4u as=2p ps=4u w=8u
+ l=0.13u ng=2
X3 A G B VSS sg13_lv_nmos w=4u l=0.5u
X4 A G VSS VSS sg13_lv_nmos w=4u l=0.13u
C1 A VSS 1.5f
.ends
"""


def test_pieces_with_the_same_terminals_and_length_become_one_device():
    text, before, after = merge.merge(NETLIST)
    lines = text.splitlines()
    assert (before, after) == (4, 3)
    first = [ln for ln in lines if ln.startswith("X1 ")][0]
    params = dict(w.split("=") for w in first.split() if "=" in w)
    assert float(params["w"]) == pytest.approx(12e-6)
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert params["ng"] == "3"
    assert not any(ln.startswith("X2 ") for ln in lines)


def test_other_lengths_other_nets_and_capacitors_stay():
    text, _, _ = merge.merge(NETLIST)
    lines = text.splitlines()
    assert any(ln.startswith("X3 ") and "l=0.5u" in ln for ln in lines)
    assert any(ln.startswith("X4 ") for ln in lines)
    assert "C1 A VSS 1.5f" in lines
    assert lines[0] == ".subckt pair A B G VSS" and lines[-1] == ".ends"
