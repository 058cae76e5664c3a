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
(4 nm and 2 nm, one sigma) are not scaled.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)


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
    """(netlist, pieces, instances) with each set of identical pieces as one instance."""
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
        name, nodes, model, params = pieces[0]
        m = sum(int(q[3].get("m", "1")) for q in pieces)
        words = [name, *nodes, model]
        words += [f"{k}={v}" for k, v in params.items() if k.lower() != "m"]
        if m > 1:
            words.append(f"m={m}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", sum(len(v) for v in groups.values()), len(groups)


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"{target}: {before} MOS pieces written as {after} instances")


if __name__ == "__main__":
    main(*sys.argv[1:])
