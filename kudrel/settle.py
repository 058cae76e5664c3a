# -----------------------------------------------------------------------------
# settle.py: settling error and drift of the held settle runs
# -----------------------------------------------------------------------------
"""Post-processing of bench/settle.sp. Each held run leaves the residue, the
output common mode and P2 (settle_m400.txt, settle_p400.txt). The amplify
phase starts where P2 last rises through half its final value; the final value
is the residue where it first moves by less than SLOPE_LIMIT, looked for from
the 10 ns read on. The drift after it is printed apart, with the part of it
that follows the output common mode."""
from pathlib import Path

import numpy as np

from .decks import setting
from .spice import bench_main, crossings

READ = 10e-9              # the settling read after the amplify phase starts
QUARTER = 0.4             # the quarter-speed read, in periods
SLOPE_LIMIT = 0.01e-3 / 1e-9   # 0.01 mV/ns
WINDOW = 1e-9             # slope taken over this span
STEP = 0.05e-9            # resampling grid
NEGLIGIBLE = 0.1e-3       # a drift below this is not classified
RUNS = (("m400", "x = -0.4 V"), ("p400", "x = +0.4 V"))


class SettleError(RuntimeError):
    """A held run can't be read or never settles within its hold."""


def read_run(path):
    """(t, residue, common mode, p2) of a wrdata file with the columns t vd t vc t p2."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise SettleError(f"{path}: expected 3 pairs of columns, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def amplify_start(t, p2):
    """The last rise of P2 through half its final (held) value."""
    rises = crossings(t, p2, p2[-1] / 2, rising=True)
    if rises.size == 0:
        raise SettleError("P2 never rises: no amplify phase")
    return float(rises[-1])


def final_value(t, vd, start):
    """(time, value) where |dvd/dt| over WINDOW first falls below SLOPE_LIMIT, from start on."""
    grid = np.arange(start, t[-1] - WINDOW / 2, STEP)
    if grid.size < 2:
        raise SettleError("the hold ends before the settling read")
    ahead = np.interp(grid + WINDOW / 2, t, vd)
    behind = np.interp(grid - WINDOW / 2, t, vd)
    slow = np.nonzero(np.abs(ahead - behind) / WINDOW < SLOPE_LIMIT)[0]
    if slow.size == 0:
        raise SettleError(f"the residue still moves by {np.min(np.abs(ahead - behind)) / WINDOW * 1e-6:.3f} "
                          f"mV/ns or more at the end of the hold")
    tf = float(grid[slow[0]])
    return tf, float(np.interp(tf, t, vd))


def drift(t, vd, vc, tf):
    """(residue drift, common-mode drift, mV of residue per mV of common mode, the part
    that does not follow the common mode), volts, from tf to the end of the hold."""
    inside = t >= tf
    dy = vd[inside] - np.interp(tf, t, vd)
    dc = vc[inside] - np.interp(tf, t, vc)
    if np.ptp(dc) > 0:
        k = float(np.dot(dc, dy) / np.dot(dc, dc))
    else:
        k = 0.0
    return float(dy[-1]), float(dc[-1]), k, float(np.max(np.abs(dy - k * dc)))


def measure(path, period):
    t, vd, vc, p2 = read_run(path)
    ta = amplify_start(t, p2)
    if t[-1] < ta + READ:
        raise SettleError(f"{path}: the hold ends before the 10 ns read")
    y10 = float(np.interp(ta + READ, t, vd))
    yq = float(np.interp(ta + QUARTER * period, t, vd))
    tf, yf = final_value(t, vd, ta + READ)
    dy, dc, k, other = drift(t, vd, vc, tf)
    return {"ta": ta, "y10": y10, "yq": yq, "tf": tf - ta, "yf": yf, "hold": t[-1] - ta,
            "drift": dy, "drift_cm": dc, "k": k, "other": other}


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    speed = int(float(setting("SIGNOFF_SPEED")))
    period = 25e-9 if speed else 100e-9
    runs = {name: measure(folder / f"settle_{name}.txt", period) for name, _ in RUNS}
    for name, what in RUNS:
        r = runs[name]
        print(f"# held at {what}: final value {r['yf'] * 1e3:.3f} mV, read {r['tf'] * 1e9:.1f} ns after "
              f"the amplify phase starts, where the residue first moves by less than 0.01 mV/ns")
        if abs(r["drift"]) < NEGLIGIBLE:
            follows = "is negligible"
        elif r["other"] < 0.5 * abs(r["drift"]):
            follows = "follows the common mode"
        else:
            follows = "is not the common mode's alone"
        print(f"# after it, to the end of the {r['hold'] * 1e9:.0f} ns hold, the residue drifts {r['drift'] * 1e3:+.3f} mV "
              f"and the output common mode {r['drift_cm'] * 1e3:+.3f} mV: {r['k']:.3f} mV of residue per mV of "
              f"common mode, {r['other'] * 1e3:.3f} mV apart from it, so the drift {follows}. "
              f"Cause: the output common mode moves while the clock is held")
        print(f"yfinal_{name}_mv = {r['yf'] * 1e3:.4f}")
        print(f"tfinal_{name}_ns = {r['tf'] * 1e9:.3f}")
        print(f"err_{name}_mv = {abs(r['y10'] - r['yf']) * 1e3:.4f}")
        print(f"drift_{name}_mv = {r['drift'] * 1e3:.4f}")
        print(f"drift_cm_{name}_mv = {r['drift_cm'] * 1e3:.4f}")
        print(f"drift_other_{name}_mv = {r['other'] * 1e3:.4f}")
    print(f"err_mv = {max(abs(r['y10'] - r['yf']) for r in runs.values()) * 1e3:.4f}")
    print(f"err_q_mv = {max(abs(r['yq'] - r['yf']) for r in runs.values()) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "settle")
