# -----------------------------------------------------------------------------
# merge.py: extracted netlist with parallel MOS pieces merged
# -----------------------------------------------------------------------------
"""python3 layout/merge.py EXTRACTED MERGED

Magic returns every drawn PCell of a device as its own instance (core 1's 80
schematic devices come back as 307), and each costs a full PSP evaluation in
the whole-converter transient. Pieces with the same model, gate, bulk,
length and drain-source pair are one device: they are written as one
instance with the widths, finger counts and junction areas and perimeters
summed. Every other line, the capacitors included, is copied unchanged.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def logical(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split(line):
    """(name, nodes, model, {param: text}) of a MOS instance line, or None."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) != 5 or not MOS.match(positional[4]):
        return None
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], positional[:4], positional[4], params


def merge(text):
    out, groups = [], {}
    for line in logical(text):
        mos = split(line)
        if mos is None:
            out.append(line)
            continue
        _, (d, g, s, b), model, params = mos
        key = (model.lower(), g, b, params.get("l"), frozenset((d, s)))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(mos)
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        pieces = groups[item]
        name, nodes, model, params = pieces[0]
        merged = dict(params)
        for p in SUMMED:
            if all(p in q[3] for q in pieces):
                merged[p] = f"{sum(value(q[3][p]) for q in pieces):.6g}"
        merged["ng"] = str(sum(int(q[3].get("ng", "1")) for q in pieces))
        text = " ".join(f"{k}={v}" for k, v in merged.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {text}")
    return "\n".join(lines) + "\n", sum(len(v) for v in groups.values()), len(groups)


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"{target}: {before} MOS pieces merged into {after} devices")


if __name__ == "__main__":
    main(*sys.argv[1:])
