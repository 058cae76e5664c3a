"""Runs the correction RTL in Icarus on decision edges and a table image."""
import os
import subprocess
from pathlib import Path

from . import tables
from .spice import ROOT

RTL = ["rtl/kudrel_pkg.sv", "rtl/kudrel_align.sv", "rtl/kudrel_interp.sv",
       "rtl/kudrel_tables.sv", "rtl/kudrel_correct.sv"]
SOURCES = RTL + ["bench/kudrel_correct_tb.sv"]
LATENCY = 9   # rising edges from the one that starts a sample's stage-1 tracking to its DOUT
ORDER = ("D1P", "D1N", "D2P", "D2N", "D3P", "D3N", "D4P", "D4N", "D5P", "D5N", "F1", "F2", "F3")


def cell_models():
    """The kit's Verilog models of the standard cells (the clock gates of the table words)."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise FileNotFoundError(f"no standard-cell model {model}")
    return [str(m) for m in models]


def compile_bench(sources, vvp):
    """iverilog on the project's sources and the kit's cell models; raises on a failed compile."""
    Path(vvp).unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / s) for s in sources]
                            + cell_models(), capture_output=True, text=True)
    if result.returncode != 0 or not Path(vvp).is_file():
        raise RuntimeError(f"iverilog failed: {result.stdout}{result.stderr}")


def edges_from_samples(samples):
    """Edge lines of an ideal-timing run from per-sample decisions ((d1..d5), f).

    Sample n's stage 1 tracks from rising edge n. Each stage latches half a period
    after the one before, and each bit is captured half a period after its latch:
    at rising edge k the odd stages hold d1 of sample k-1, d3 of k-2 and d5 of k-3;
    at the falling edge after it, d2 of k-1, d4 of k-2 and the flash of k-3.
    """
    def get(n):
        return samples[n] if 0 <= n < len(samples) else ((0,) * 5, 1)

    lines = []
    for k in range(len(samples) + LATENCY + 1):
        odd = {1: get(k - 1)[0][0], 3: get(k - 2)[0][2], 5: get(k - 3)[0][4]}
        even = {2: get(k - 1)[0][1], 4: get(k - 2)[0][3]}
        lines.append(("R", bits(odd, None)))
        lines.append(("F", bits(even, get(k - 3)[1])))
    return lines


def bits(stages, f):
    """13-character 0/1 string in ORDER from {stage: d}; absent stages and f None give 0s."""
    out = []
    for k in range(1, 6):
        d = stages.get(k, 0)
        out += [int(d > 0), int(d < 0)]
    out += [0, 0, 0] if f is None else [int(f > 0), int(f > 1), int(f > 2)]
    return "".join(str(b) for b in out)


def run(edges, table_words, speed, workdir):
    """Compile and run the bench; returns {rising edge index: (dout, ovr, dvalid)}."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "kudrel_correct.vvp"
    compile_bench(SOURCES, vvp)
    (workdir / "tables.hex").write_text(tables.image_text(table_words))
    (workdir / "edges.txt").write_text("".join(f"{k} {b}\n" for k, b in edges))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+tables={workdir / 'tables.hex'}",
                             f"+edges={workdir / 'edges.txt'}", f"+speed={speed}",
                             f"+out={workdir / 'dout.txt'}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise RuntimeError(f"RTL run failed: {result.stdout}{result.stderr}")
    return read_out(workdir / "dout.txt")


def read_out(path):
    """{rising edge index: (dout, ovr, dvalid)} of an Icarus bench's output file."""
    out = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            idx, dout, ovr, dvalid = (int(v) for v in line.split())
            out[idx] = (dout, ovr, dvalid)
    return out
