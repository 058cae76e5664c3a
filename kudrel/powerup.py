"""Post-processing of bench/powerup.sp: reads powerup.txt from the run folder
and prints the power-up and mode-change figures (see the deck's header)."""
import os
import sys
from pathlib import Path

import numpy as np

from .spice import crossings

T_DOWN, T_UP, T_END = 3e-6, 6e-6, 9e-6   # SPEED falls, rises; end of the run
T_VDD = 0.5e-6                           # VDD reaches its value
BAND = 5e-3                              # "settled": within 5 mV of the window's last value


def settle_time(ts, cm, start, end):
    """Time from start until every sample up to end lies within BAND of the last one."""
    inside = (ts > start) & (ts < end)
    t, v = ts[inside], cm[inside]
    final = v[-1]
    out = np.nonzero(np.abs(v - final) > BAND)[0]
    return 0.0 if out.size == 0 else float(t[out[-1]] - start) + (t[1] - t[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(folder / "powerup.txt")
    t = data[:, 0]
    cm1, cm2, p1e, vdd = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    vfinal = vdd[-1]
    edges = crossings(t, p1e, vfinal / 2, rising=False)
    edges = edges[edges > T_VDD]
    cms = np.array([[np.interp(e, t, cm1), np.interp(e, t, cm2)] for e in edges])
    worst = np.max(np.abs(cms - 0.5), axis=1)
    before_down = edges < T_DOWN
    before_up = (edges > T_DOWN) & (edges < T_UP)
    up = max(settle_time(edges, cms[:, k], T_VDD, T_DOWN) for k in (0, 1))
    down = max(settle_time(edges, cms[:, k], T_DOWN, T_UP) for k in (0, 1))
    back = max(settle_time(edges, cms[:, k], T_UP, T_END) for k in (0, 1))
    print(f"cm_up_mv = {worst[before_down][-1] * 1e3:.3f}")
    print(f"cm_slow_mv = {worst[before_up][-1] * 1e3:.3f}")
    print(f"up_us = {up * 1e6:.4f}")
    print(f"down_us = {down * 1e6:.4f}")
    print(f"back_us = {back * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
