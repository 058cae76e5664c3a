# -----------------------------------------------------------------------------
# merge.py: identical extracted MOS pieces as one instance
# -----------------------------------------------------------------------------
"""python3 layout/merge.py EXTRACTED MERGED

Magic returns every drawn PCell of a device as its own instance (core 1's 80
schematic devices come back as 314), and each costs a full PSP evaluation in
the whole-converter transient. Pieces that are the same in every respect
(model, drain, gate, source and bulk in that order, and every parameter as
written) are written once with the multiplier m, which the kit's MOS
subcircuits hand to the model as its mult. A multi-finger device is not
formed: PSP with ng = the number of pieces loads and gains differently from
the pieces it stands for. Every other line, the capacitors included, is
copied unchanged.

Mismatch: a set shares one draw, whose Vth and mobility sigma the kit scales
by 1/sqrt(m), as for m independent pieces; its width and length draws
(4 nm and 2 nm, one sigma) are not scaled. Pieces shorter than SHORT are
therefore written one by one: a 2 nm length draw shared by eight 0.15 um
pieces gave 2.10 % of drain-current sigma against 1.56 % for eight pieces
with their own draws (60 seeded operating points at tt).
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
SHORT = 0.5e-6      # m, length below which the length draw is kept per piece
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12}


def metres(text):
    """A length as the netlist writes it (0.15u, 150n, 1.5e-07) in metres."""
    text = text.lower().rstrip("m")
    if text[-1:] in SCALE:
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
    """(netlist, pieces, instances) with each set of identical pieces as one
    instance, short pieces apart."""
    out, groups = [], {}
    for line in logical(text):
        mos = split(line)
        if mos is None:
            out.append(line)
            continue
        _, nodes, model, params = mos
        same = {k.lower(): v.lower() for k, v in params.items() if k.lower() != "m"}
        key = (model.lower(), tuple(nodes), tuple(sorted(same.items())))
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
        if metres(pieces[0][3].get("l", "0")) < SHORT:
            lines += [" ".join([q[0], *q[1], q[2]] + [f"{k}={v}" for k, v in q[3].items()]) for q in pieces]
            continue
        name, nodes, model, params = pieces[0]
        m = sum(int(q[3].get("m", "1")) for q in pieces)
        words = [name, *nodes, model]
        words += [f"{k}={v}" for k, v in params.items() if k.lower() != "m"]
        if m > 1:
            words.append(f"m={m}")
        lines.append(" ".join(words))
    written = sum(1 for line in lines if split(line))
    return "\n".join(lines) + "\n", sum(len(v) for v in groups.values()), written


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"{target}: {before} MOS pieces written as {after} instances")


if __name__ == "__main__":
    main(*sys.argv[1:])
