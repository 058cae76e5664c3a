# -----------------------------------------------------------------------------
# logic.py: the correction RTL's bench in Icarus
# -----------------------------------------------------------------------------
"""The logic bench (python3 -m kudrel.logic): kudrel_correct in its self-checking
Icarus bench on the decisions of a transistor run and on seeded random ones,
against kudrel.correct, with the table pattern read back through TBL_Q.

Prints mismatches, unknown_bits and table_errors, summed over the runs.
Exits non-zero when the case is missing or unreadable, Icarus fails, or a run's
counts are missing or disagree with the commands it was given.
"""
import os
import subprocess
from pathlib import Path

import numpy as np

from . import adc, correct, rtl
from .spice import ROOT, bench_main

CASE = ROOT / "tests/cases/adc_tt_speed1_decisions.txt"
BENCH = "bench/kudrel_logic_tb.sv"
SEED = 20
SAMPLES = 1500       # random samples a mode, at ideal timing
RAW_EDGES = 400      # then random bits at every edge: both decisions high, bubbles in F
COUNTS = ("commands", "writes", "reads", "checked", "mismatches", "unknown_bits", "table_errors")
FIGURES = ("mismatches", "unknown_bits", "table_errors")


# --- Stimulus ------------------------------------------------------------------

def read_case(path):
    """(speed, [(addr, data)], [(R|F, bits)]) from a case file; raises on any unreadable line."""
    speed, writes, edges = None, [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "speed" and len(fields) == 2 and fields[1] in ("0", "1"):
                speed = int(fields[1])
            elif fields[0] == "W" and len(fields) == 3:
                addr, data = int(fields[1], 16), int(fields[2], 16)
                if not (0 <= addr < 1024 and 0 <= data < 4096):
                    raise ValueError
                writes.append((addr, data))
            elif fields[0] in ("R", "F") and len(fields) == 2 and len(fields[1]) == 13 \
                    and set(fields[1]) <= {"0", "1"}:
                edges.append((fields[0], fields[1]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line: {line!r}") from None
    if speed is None or not writes or not edges:
        raise ValueError(f"{path}: needs a speed line, table words and edges")
    if edges[0][0] != "R" or any(a[0] == b[0] for a, b in zip(edges, edges[1:])):
        raise ValueError(f"{path}: edges must alternate R and F from an R")
    return speed, writes, edges


def expected(tables, speed, edges):
    """{rising edge index: (dout, ovr)} from the reference, for every sample whose
    decisions all lie on the edges and whose word reaches DOUT within them."""
    rows = [(kind, None, bits) for kind, bits in edges]
    rising = sum(1 for kind, _ in edges if kind == "R")
    falling = sum(1 for kind, _ in edges if kind == "F")
    count = min(rising - 3, falling - 3, rising - rtl.LATENCY)
    if count <= 0:
        raise ValueError("too few edges for one sample")
    samples = adc.samples_from_edges(rows, count)
    return {n + rtl.LATENCY: correct.correct(tables, speed, d, f)[:2] for n, (d, f) in enumerate(samples)}


def decision_commands(writes, edges, speed, tables=None):
    """Commands that load the words, then play the edges with each expected word.
    The reference takes the same writes, on top of `tables` when given."""
    ref = tables if tables is not None else correct.Tables()
    for addr, data in writes:
        ref.write(addr, data)
    want = expected(ref, speed, edges)
    lines = [f"W {a:03x} {d & 0xfff:03x}" for a, d in writes]
    index = -1
    for kind, bits in edges:
        if kind == "F":
            lines.append(f"F {bits}")
            continue
        index += 1
        if index in want:
            dout, ovr = want[index]
            lines.append(f"R {bits} 1 {dout} {ovr}")
        else:
            lines.append(f"R {bits} 0 0 0")
    return lines, ref


def word_addresses():
    """TBL_ADDR of every table word and of both weights."""
    words = [correct.address(b, s, d, j) for b in (0, 1) for s in (1, 2, 3)
             for d in (-1, 0, 1) for j in range(correct.NBREAK)]
    return words + [correct.address(b, 0, -1, 0) for b in (0, 1)]


def pattern(addr, second):
    """The word written at addr: its address over two fixed low bits, so that no
    two words hold the same data; the second pass writes the complement, so that
    every bit of every word is seen at 0 and at 1."""
    word = addr << 2 | 0b01
    return word ^ 0xfff if second else word


def pattern_commands(ref):
    """Two passes over the table memory: every word written, then every address
    that holds no word written with other data (an alias overwrites a word),
    then every word read back against the reference."""
    words = word_addresses()
    unused = sorted(set(range(1024)) - set(words))
    lines = []
    for second in (False, True):
        for addr in words:
            lines.append(f"W {addr:03x} {pattern(addr, second):03x}")
            ref.write(addr, pattern(addr, second))
        for addr in unused:
            lines.append(f"W {addr:03x} {pattern(addr, not second):03x}")
            ref.write(addr, pattern(addr, not second))
        for addr in words:
            lines.append(f"Q {addr:03x} {ref.read(addr):03x}")
    return lines


def random_image(rng, bank):
    """Tables of a random converter: per-decision gains, offsets and bends near the
    ideal inverse, a little noise on every word, and a weight near 1/2."""
    image = []
    for stage in (1, 2, 3):
        for d in (-1, 0, 1):
            gain = rng.uniform(1.75, 2.10)
            bend = rng.uniform(-0.3, 0.3)
            offset = rng.uniform(-40, 40)
            for j in range(correct.NBREAK):
                y = correct.Y0 + correct.DY * j
                x = y / gain + bend * (y / 1280) ** 3 * 100 + offset + d * 512 + rng.integers(-8, 9)
                image.append((correct.address(bank, stage, d, j), correct.sat(round(x), 12) & 0xfff))
    image.append((correct.address(bank, 0, -1, 0), int(rng.integers(900, 1150))))
    return image


def random_edges(rng):
    """Edges of random samples at ideal timing, then random bits at every edge."""
    samples = [(tuple(int(v) for v in rng.integers(-1, 2, 5)), int(rng.integers(0, 4)))
               for _ in range(SAMPLES)]
    samples += [((1,) * 5, 3), ((-1,) * 5, 0), ((0,) * 5, 2), ((0,) * 5, 1)]
    edges = rtl.edges_from_samples(samples)
    for k in range(2 * RAW_EDGES):
        edges.append(("R" if k % 2 == 0 else "F", "".join(str(b) for b in rng.integers(0, 2, 13))))
    return edges


# --- Runs --------------------------------------------------------------------------

def parse(text, lines):
    """The bench's counts from its output; raises when one is missing or when the
    counts of commands, writes, reads and checks are not those of `lines`."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "logic_tb" and fields[1] in COUNTS:
            if fields[1] in counts:
                raise ValueError(f"logic bench printed {fields[1]} twice")
            counts[fields[1]] = int(fields[2])
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise ValueError(f"logic bench printed no {', '.join(missing)}")
    given = {"commands": len(lines),
             "writes": sum(1 for line in lines if line.startswith("W ")),
             "reads": sum(1 for line in lines if line.startswith("Q ")),
             "checked": sum(1 for line in lines if line.startswith("R ") and line.split()[2] == "1")}
    for name, value in given.items():
        if counts[name] != value:
            raise ValueError(f"logic bench ran {counts[name]} {name}, given {value}")
    return counts


def run(vvp, lines, speed, workdir, name):
    """One Icarus run on the commands; returns its counts."""
    stimulus = Path(workdir) / f"{name}.txt"
    stimulus.write_text("".join(line + "\n" for line in lines))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+speed={speed}"],
                            capture_output=True, text=True, timeout=600)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise RuntimeError(f"Icarus run {name} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse(result.stdout, lines)


def runs(case=CASE, seed=SEED):
    """[(name, speed, commands)]: the recorded case, then random decisions and
    tables in both banks at each speed, the last run ending with the pattern."""
    speed, writes, edges = read_case(case)
    out = [("recorded", speed, decision_commands(writes, edges, speed)[0])]
    rng = np.random.default_rng(seed)
    for mode in (0, 1):
        image = random_image(rng, mode) + random_image(rng, 1 - mode)
        lines, ref = decision_commands(image, random_edges(rng), mode)
        if mode == 1:
            lines += pattern_commands(ref)
        out.append((f"random_speed{mode}", mode, lines))
    return out


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "kudrel_logic.vvp"
    rtl.compile_bench(rtl.RTL + [BENCH], vvp)
    total = dict.fromkeys(FIGURES, 0)
    for name, speed, lines in runs(CASE):
        counts = run(vvp, lines, speed, workdir, name)
        print(f"# {name}: speed {speed}, {counts['writes']} writes, {counts['checked']} words checked, "
              f"{counts['reads']} words read back; " + ", ".join(f"{k} {counts[k]}" for k in FIGURES))
        for key in FIGURES:
            total[key] += counts[key]
    for key in FIGURES:
        print(f"{key} = {total[key]}")
    return 0


if __name__ == "__main__":
    bench_main(main, "logic")
