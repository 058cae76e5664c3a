# -----------------------------------------------------------------------------
# test_layout_sizes.py: drawn core 1 against its schematic
# -----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
spec = importlib.util.spec_from_file_location("core1", ROOT / "layout" / "core1.py")
core1 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core1)


def test_every_drawn_size_is_the_schematics():
    core1.check_sizes()


def test_a_string_resistor_half_a_percent_long_stops_the_drawing(tmp_path, monkeypatch):
    schematic = (ROOT / "design" / "kudrel_core1.spice").read_text()
    length = float(re.search(r"^XRR4 .* l=([0-9.]+)u", schematic, flags=re.M).group(1))
    slipped = re.sub(r"^(XRR4 .* l=)[0-9.]+u", rf"\g<1>{length * 1.005:.2f}u", schematic, flags=re.M)
    assert slipped != schematic
    copy = tmp_path / "kudrel_core1.spice"
    copy.write_text(slipped)
    monkeypatch.setattr(core1, "SCHEMATIC", str(copy))
    with pytest.raises(AssertionError, match="XRR4"):
        core1.check_sizes()


def test_a_device_missing_from_the_drawing_stops_it(monkeypatch):
    drawn = core1.drawn_sizes()
    drawn.pop("XCCTRL")
    monkeypatch.setattr(core1, "drawn_sizes", lambda: drawn)
    with pytest.raises(AssertionError, match="XCCTRL"):
        core1.check_sizes()
