"""The correction RTL in Icarus against the Python reference, on generated decision vectors."""
import shutil

import numpy as np
import pytest

from kudrel import correct, rtl



def random_image(rng, bank):
    """Tables of a random non-ideal converter: per-decision gains, offsets and bends, and a weight."""
    image = []
    for stage in (1, 2, 3):
        for d in (-1, 0, 1):
            gain = rng.uniform(1.80, 2.05)
            bend = rng.uniform(-0.2, 0.2)
            off = rng.uniform(-30, 30)
            for j in range(correct.NBREAK):
                y = correct.Y0 + correct.DY * j
                x = y / gain + bend * (y / 1280) ** 3 * 100 + off + d * 512
                image.append((correct.address(bank, stage, d, j), correct.sat(round(x), 12)))
    image.append((correct.address(bank, 0, -1, 0), int(rng.integers(960, 1090))))
    return image


def test_iverilog_is_installed():
    # the RTL tests below need Icarus: a missing tool is a failure, not a skip
    assert shutil.which("iverilog") and shutil.which("vvp")


@pytest.mark.parametrize("speed", [1, 0])
def test_rtl_matches_reference_on_random_decisions(tmp_path, speed):
    rng = np.random.default_rng(7 + speed)
    samples = [(tuple(int(v) for v in rng.integers(-1, 2, 5)), int(rng.integers(0, 4))) for _ in range(400)]
    samples += [((1,) * 5, 3), ((-1,) * 5, 0), ((0,) * 5, 2), ((0,) * 5, 1)]
    image = random_image(rng, speed) + random_image(rng, 1 - speed)
    out = rtl.run(rtl.edges_from_samples(samples), image, speed, tmp_path)
    ref = correct.Tables()
    for addr, word in image:
        ref.write(addr, word)
    mismatches = 0
    for n, (d, f) in enumerate(samples):
        want = correct.correct(ref, speed, d, f)[:2]
        got = out[n + rtl.LATENCY]
        mismatches += got[:2] != want or not got[2]
    print(f"speed {speed}: {len(samples)} samples, {mismatches} mismatches between RTL and reference")
    assert mismatches == 0


def test_rtl_saturates_and_flags_ovr(tmp_path):
    # stage-1 tables set to straight lines: +/-1.2 FS (OVR, no saturation) for d = +/-1,
    # and 2 FS and beyond for d = 0 through a steep line (saturation, no wrap)
    image = []
    for j in range(correct.NBREAK):
        y = correct.Y0 + correct.DY * j
        image.append((correct.address(1, 1, 1, j), round(1.2 * 1024)))
        image.append((correct.address(1, 1, -1, j), -round(1.2 * 1024)))
        image.append((correct.address(1, 1, 0, j), correct.sat(16 * y, 12)))
    samples = [((1, 0, 0, 0, 0), 2), ((-1, 0, 0, 0, 0), 2), ((0, 1, 1, 1, 1), 3), ((0, -1, -1, -1, -1), 0)]
    out = rtl.run(rtl.edges_from_samples(samples), image, 1, tmp_path)
    got = [out[n + rtl.LATENCY][:2] for n in range(len(samples))]
    assert got == [(307, 1), (-307, 1), (511, 1), (-512, 1)]
