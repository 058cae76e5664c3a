# -----------------------------------------------------------------------------
# powerup.py: start-up and mode-change figures of the powerup bench
# -----------------------------------------------------------------------------
"""Post-processing of bench/powerup.sp: reads powerup.txt (each core's output
common mode, P1E, P2E and VDD) from the run folder and prints cm_up_mv,
move_us, drift_mv and cm_end_mv (see the deck's header)."""
from pathlib import Path

import numpy as np

from .decks import setting
from .spice import bench_main, crossings

VDD_RISE = 20e-9          # VDD is up
UP_READ = 1e-6            # the start-up read, after VDD is up
T_MOVE = 1.2e-6           # SPEED and the clock move to the other mode
BAND = 5e-3               # settled: within 5 mV of the final value
AFTER_MOVE = 4e-6         # the run goes on at least this long after the move
FINAL = 1e-6              # the final value: mean of the reads in the run's last 1 us
DRIFT = 1e-3              # largest spread of those reads
CORES = 5


class PowerupError(RuntimeError):
    """The run's file can't be read or holds no read in a window."""


def read_run(path):
    """(t, [cm of cores 1..5], p1e, p2e, vdd) of a wrdata file of 8 vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (CORES + 3) or data.shape[0] < 10:
        raise PowerupError(f"{path}: expected {CORES + 3} pairs of columns, got {data.shape}")
    t = data[:, 0]
    cms = [data[:, 2 * k + 1] for k in range(CORES)]
    return t, cms, data[:, 2 * CORES + 1], data[:, 2 * CORES + 3], data[:, 2 * CORES + 5]


def amplify_ends(t, p1e, p2e, vdd):
    """Per core, the times its amplify phase ends: P2E falling for odd stages, P1E for even."""
    half = vdd[-1] / 2
    odd = crossings(t, p2e, half, rising=False)
    even = crossings(t, p1e, half, rising=False)
    return [odd if k % 2 == 0 else even for k in range(CORES)]


def reads(t, cm, ends):
    """The common mode at each end of an amplify phase."""
    return np.interp(ends, t, cm)


def final_value(times, values, end, window=FINAL, drift=DRIFT):
    """(mean, spread) of the reads in the last window before end. A spread above
    drift means that the run ended before the value settled: no final value."""
    last = values[(times > end - window) & (times <= end)]
    if last.size < 2:
        raise PowerupError(f"fewer than two reads in the last {window * 1e6:.2f} us")
    spread = float(last.max() - last.min())
    if spread > drift:
        raise PowerupError(f"the reads of the last {window * 1e6:.2f} us spread over "
                           f"{spread * 1e3:.2f} mV, more than {drift * 1e3:.2f} mV: not settled")
    return float(last.mean()), spread


def settle_time(times, values, start, final, band=BAND):
    """Time from start until every value after it lies within band of final."""
    inside = times > start
    if np.count_nonzero(inside) < 2:
        raise PowerupError(f"fewer than two reads after {start * 1e6:.2f} us")
    t, v = times[inside], values[inside]
    out = np.nonzero(np.abs(v - final) > band)[0]
    if out.size and out[-1] + 1 == t.size:
        raise PowerupError(f"the last read lies {abs(v[-1] - final) * 1e3:.2f} mV from the final value")
    return 0.0 if out.size == 0 else float(t[out[-1] + 1] - start)


def figures(t, cms, p1e, p2e, vdd, vcm):
    if t[-1] < T_MOVE + AFTER_MOVE:
        raise PowerupError(f"the run ends {(t[-1] - T_MOVE) * 1e6:.2f} us after the mode change, "
                           f"not {AFTER_MOVE * 1e6:.0f}")
    ends = amplify_ends(t, p1e, p2e, vdd)
    up, move, end, drift = [], [], [], []
    for cm, e in zip(cms, ends):
        after = e[e >= VDD_RISE + UP_READ]
        if after.size == 0 or after[0] > T_MOVE:
            raise PowerupError("no end of an amplify phase between the start-up read and the mode change")
        values = reads(t, cm, e)
        final, spread = final_value(e, values, t[-1])
        up.append(abs(np.interp(after[0], t, cm) - vcm))
        move.append(settle_time(e, values, T_MOVE, final))
        end.append(abs(final - vcm))
        drift.append(spread)
    return {"cm_up_mv": 1e3 * max(up), "move_us": 1e6 * max(move), "drift_mv": 1e3 * max(drift),
            "cm_end_mv": 1e3 * max(end), "per_core_up_mv": [1e3 * u for u in up],
            "per_core_move_us": [1e6 * m for m in move]}


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vcm = float(setting("SIGNOFF_VCM"))
    f = figures(*read_run(folder / "powerup.txt"), vcm)
    print("# |output common mode - vcm| 1 us after VDD is up, cores 1-5: "
          + " ".join(f"{v:.2f}" for v in f["per_core_up_mv"]) + " mV")
    print("# settling after the mode change, cores 1-5: "
          + " ".join(f"{v:.3f}" for v in f["per_core_move_us"]) + " us")
    for name in ("cm_up_mv", "move_us", "drift_mv", "cm_end_mv"):
        print(f"{name} = {f[name]:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "powerup")
