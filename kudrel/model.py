# -----------------------------------------------------------------------------
# model.py: the real-number model's parameters and its Icarus run
# -----------------------------------------------------------------------------
"""The model (model/kudrel_model.sv) takes each stage's residue curves from
the block runs of the bench that runs it, at the same corner and mode.
Stages 4 and 5 are the same core as stage 3 and take its curves. The
thresholds are the ladder's nominal taps unless the bench gives the
comparators' measured trip points. The model drives the correction
RTL in Icarus (bench/kudrel_model_tb.sv), which writes DOUT and the decision
bits at every clock edge, in the transistor run's edge format.
"""
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import rtl, tables

SOURCES = rtl.RTL + ["model/kudrel_model.sv", "bench/kudrel_model_tb.sv"]
STAGES = 5
MAXPTS = 64


@dataclass
class Parameters:
    """What the model needs: curves {(stage, d): (x, y)} in volts for stages 1-3,
    input-referred noise per stage (V rms), the sampler's error fit, a seed, and
    the decision thresholds in volts."""
    curves: dict
    vref: float = 0.4
    noise: tuple = (0.0,) * STAGES
    sampler: tuple = (0.0,) * 5               # e0, e_x, e_s, e_xs, e_xxs
    seed: int = 1
    thresholds: dict = field(default_factory=dict)   # stage: (th_p, th_n); default +/-Vref/4
    flash: tuple = ()                                 # (lo, mid, hi); default -Vref/2, 0, +Vref/2

    def curve(self, stage, d):
        return self.curves[(min(stage, 3), d)]


def end_lines(x, y):
    """(a, b) of y = a x + b at the low and at the high end: the least-squares
    line through each end's tables.END_POINTS points, as the tables extrapolate."""
    n = min(tables.END_POINTS, len(x))
    return np.polyfit(x[:n], y[:n], 1), np.polyfit(x[-n:], y[-n:], 1)


def residue(x_points, y_points, x):
    """One curve evaluated as the model does: linear between points, end lines beyond."""
    xs = np.asarray(x_points, float)
    ys = np.asarray(y_points, float)
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    lo, hi = end_lines(xs, ys)
    x = np.asarray(x, float)
    out = np.interp(x, xs, ys)
    out = np.where(x < xs[0], np.polyval(lo, x), out)
    return np.where(x > xs[-1], np.polyval(hi, x), out)


def parameter_text(p):
    """The model's parameter file, in the order kudrel_model.sv reads it."""
    out = [f"{p.vref:.9g} {p.seed:d}"]
    for k in range(1, STAGES + 1):
        th_p, th_n = p.thresholds.get(k, (p.vref / 4, -p.vref / 4))
        out.append(f"{th_p:.9g} {th_n:.9g} {p.noise[k - 1]:.9g}")
        for d in (-1, 0, 1):
            x, y = (np.asarray(v, float) for v in p.curve(k, d))
            order = np.argsort(x)
            x, y = x[order], y[order]
            if not 2 <= len(x) <= MAXPTS:
                raise ValueError(f"stage {k} d={d:+d}: {len(x)} points")
            lo, hi = end_lines(x, y)
            out.append(f"{len(x)}")
            out += [f"{a:.9g} {b:.9g}" for a, b in zip(x, y)]
            out.append(f"{lo[0]:.9g} {lo[1]:.9g} {hi[0]:.9g} {hi[1]:.9g}")
    flash = p.flash or (-p.vref / 2, 0.0, p.vref / 2)
    if len(flash) != 3 or not flash[0] < flash[1] < flash[2]:
        raise ValueError(f"flash thresholds {flash}: three, rising")
    out.append(" ".join(f"{v:.9g}" for v in flash))
    if len(p.sampler) != 5:
        raise ValueError(f"{len(p.sampler)} sampler terms, not 5")
    out.append(" ".join(f"{c:.9g}" for c in p.sampler))
    return "\n".join(out) + "\n"


def run(p, vin, slope, image, speed, workdir):
    """Runs the model and the RTL on samples vin (V) with slopes (V/s).

    Returns (dout, ovr, rows): DOUT and OVR of each sample, and the edge rows
    [(R|F, index, bits)] that adc.samples_from_edges reads.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "kudrel_model.vvp"
    rtl.compile_bench(SOURCES, vvp)
    (workdir / "model.txt").write_text(parameter_text(p))
    (workdir / "stimulus.txt").write_text("".join(f"{v:.9g} {s:.9g}\n" for v, s in zip(vin, slope)))
    (workdir / "tables.hex").write_text(tables.image_text(image))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+model={workdir / 'model.txt'}",
                             f"+stimulus={workdir / 'stimulus.txt'}", f"+tables={workdir / 'tables.hex'}",
                             f"+speed={speed}", f"+edges={workdir / 'edges.txt'}",
                             f"+out={workdir / 'dout.txt'}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise RuntimeError(f"model run failed: {result.stdout}{result.stderr}")
    out = rtl.read_out(workdir / "dout.txt")
    rows = read_edges(workdir / "edges.txt")
    n = len(vin)
    if any(k + rtl.LATENCY not in out for k in range(n)):
        raise RuntimeError(f"model run wrote {len(out)} output words for {n} samples")
    dout = [out[k + rtl.LATENCY][0] for k in range(n)]
    ovr = [out[k + rtl.LATENCY][1] for k in range(n)]
    return dout, ovr, rows


def read_edges(path):
    """The edge rows [(R|F, index, bits)] that the model's testbench wrote."""
    rows = []
    for i, line in enumerate(Path(path).read_text().split("\n")):
        if line.strip():
            kind, bits = line.split()
            if kind not in ("R", "F") or len(bits) != len(rtl.ORDER) or set(bits) - set("01"):
                raise ValueError(f"{path} line {i + 1}: {line!r}")
            rows.append((kind, i, bits))
    return rows


def sampler_error(coefficients, vin, slope):
    """e = e0 + e_x vin + (e_s + e_xs vin + e_xxs vin^2) slope, as the model applies it."""
    e0, e_x, e_s, e_xs, e_xxs = coefficients
    vin = np.asarray(vin, float)
    return e0 + e_x * vin + (e_s + e_xs * vin + e_xxs * vin ** 2) * np.asarray(slope, float)
