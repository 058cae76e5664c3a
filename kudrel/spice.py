"""ngspice runs for the command benches: deck files, the start-up file, raw output."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such vector|unable to open|"
                   r"undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed or printed an error: the run's results are void."""


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def spiceinit(folder):
    """ngspice's start-up lines where signoff has not set them (SPICE_USERINIT_DIR):
    one thread, the kit's compiled device models, and the project root on the source path."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in sorted(pdk.glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def run(deck_text, name, workdir, timeout=3600):
    """Runs one deck in batch mode in workdir; returns its log. Raises on any error line."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, **spiceinit(workdir))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}: "
                              f"{bad.group(0) if bad else 'no error line'}; see {workdir / (name + '.log')}")
    return log


def run_with_fallback(make_deck, name, workdir, notes):
    """Runs make_deck("gear"); where gear stops on "timestep too small", runs
    make_deck("trap") once more and appends the reason to notes."""
    try:
        return run(make_deck("gear"), name, workdir)
    except SimulationError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        notes.append(f"{name}: gear stopped on 'timestep too small' ({name}.gear.log); rerun with method=trap")
        (Path(workdir) / f"{name}.log").rename(Path(workdir) / f"{name}.gear.log")
        return run(make_deck("trap"), name, workdir)


def bench_main(main, name):
    """Runs a command bench's main(); a failed simulation or an unreadable result
    exits non-zero with the reason, as signoff requires of a command bench."""
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError, IndexError, KeyError) as exc:
        print(f"{name} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)


def read_raw(path):
    """Reads an ngspice raw file (binary or ascii, real). Returns {name: array}, names lower case."""
    data = Path(path).read_bytes()
    names, npoints, nvars, pos, binary = [], 0, 0, 0, True
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":")[1])
        elif key == "no. points":
            npoints = int(line.split(":")[1])
        elif key == "flags" and "complex" in line:
            raise ValueError(f"{path}: complex raw files are not read here")
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                names.append(data[pos:end].decode().split()[1].lower())
                pos = end + 1
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if binary:
        values = np.frombuffer(data[pos:pos + 8 * nvars * npoints], dtype="<f8")
    else:
        tokens = data[pos:].decode().split()
        values = np.array([float(t) for i, t in enumerate(tokens) if i % (nvars + 1) != 0])
    if values.size != nvars * npoints:
        raise ValueError(f"{path}: {values.size} values for {nvars} x {npoints}")
    values = values.reshape(npoints, nvars)
    out = {name: values[:, i].copy() for i, name in enumerate(names)}
    # a node voltage is also found by its bare name (v(clk) as clk), a source's
    # current by its branch name (i(vdd) as vdd#branch)
    out.update({n[2:-1]: out[n] for n in names if n.startswith("v(") and n.endswith(")")})
    out.update({n[2:-1] + "#branch": out[n] for n in names if n.startswith("i(") and n.endswith(")")})
    return out


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])
