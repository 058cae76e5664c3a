# -----------------------------------------------------------------------------
# plots.py: the datasheet's curves from a signoff run
# -----------------------------------------------------------------------------
"""Writes doc/kudrel-ramp.png and doc/kudrel-spectrum.png from the run
folders of a `signoff run signoff/kudrel.toml` (build/signoff/kudrel/spec by
default): the corrected ramp error of the adc bench at each corner and mode,
and the corrected and raw spectra of the sndr bench's record at tt, 40 MS/s.

    python3 -m kudrel.plots [RUN_SPEC_FOLDER] [RUN_NAME]
"""
import re
import sys
from pathlib import Path

import numpy as np

from . import adc, codes, model, rtl
from .spice import ROOT

CORNERS = ("tt", "ss_cold", "ff_hot")


def run_folder(spec, bench, corner, speed):
    """The run folder of one corner and mode: tt_speed_1 in a signoff run,
    tt_speed_1.0 in a signoff sim."""
    for name in (f"{corner}_speed_{speed}", f"{corner}_speed_{speed}.0"):
        if (Path(spec) / bench / name).is_dir():
            return Path(spec) / bench / name
    raise FileNotFoundError(f"no {bench} run at {corner}, speed {speed} in {spec}")


def ramp_errors(log):
    """(vin_mv, err_lsb) of the sample lines of an adc bench log."""
    rows = [line.split() for line in Path(log).read_text().splitlines()
            if re.match(r"^\s+\d+\s+-?\d", line)]
    if len(rows) != 96:
        raise ValueError(f"{log}: {len(rows)} ramp samples, not 96")
    return np.array([float(r[1]) for r in rows]), np.array([float(r[13]) for r in rows])


def record(folder):
    """(corrected DOUT, raw DOUT) of the sndr bench's model run in folder."""
    words = {k: v[0] for k, v in rtl.read_out(Path(folder) / "dout.txt").items()}
    rows = model.read_edges(Path(folder) / "edges.txt")
    count = len(np.loadtxt(Path(folder) / "stimulus.txt", ndmin=2))
    corrected = [words[k + rtl.LATENCY] for k in range(count)]
    raw = codes.raw_dout(adc.samples_from_edges(rows, count))
    return np.array(corrected, float), np.array(raw, float)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "kudrel" / "spec"
    name = sys.argv[2] if len(sys.argv) > 2 else "the run in " + str(spec)
    doc = ROOT / "doc"

    fig, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for ax, speed, title in ((axes[0], 1, "40 MS/s"), (axes[1], 0, "10 MS/s")):
        for corner in CORNERS:
            log = run_folder(spec, "adc", corner, speed) / "command.log"
            vin, err = ramp_errors(log)
            ax.plot(vin, err, ".-", ms=3, lw=0.7, label=corner)
        ax.axhline(2, color="k", lw=0.5)
        ax.axhline(-2, color="k", lw=0.5)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("vin (mV)")
        ax.grid(lw=0.3)
    axes[0].set_ylabel("corrected error (LSB)")
    axes[1].legend(fontsize=7)
    fig.suptitle(f"Ramp, whole converter in transistors, stage 1 extracted ({name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(doc / "kudrel-ramp.png", dpi=110)

    corrected, raw = record(run_folder(spec, "sndr", "tt", 1) / "model")
    fig, ax = plt.subplots(figsize=(8, 3))
    for words, label in ((raw, "raw (ideal tables)"), (corrected, "corrected")):
        power = np.abs(np.fft.rfft(words - words.mean())) ** 2
        power[0] = power[1:].min()
        freq = np.arange(power.size) / len(words) * 40
        ax.plot(freq, 10 * np.log10(power / power.max()), lw=0.6, label=label)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB below the signal")
    ax.set_ylim(-110, 5)
    ax.grid(lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Model with the tt tables, 4.912 MHz at -1 dBFS, 40 MS/s, 4096 samples ({name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(doc / "kudrel-spectrum.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
