"""Inverse tables of stages 1 to 3 from block simulations with forced decisions.

For stage k and decision d, a block run gives pairs (x, y): the stage input x
and the residue y that its next stage samples, both differential, in volts. The
table holds x at the 17 breakpoints y_j = -1.25 Vref + j 5 Vref/32: linear
between measured points, and beyond the measured range by the straight line
through the end points' least-squares fit, so offsets and over-range are
extrapolated rather than clamped. Words are 12-bit two's complement, unit Vref/1024.
"""
import numpy as np

from . import correct

END_POINTS = 3   # points in each end's straight-line fit


def breakpoints(vref=0.4):
    """The breakpoints y_j in volts."""
    return np.array([(correct.Y0 + correct.DY * j) * vref / 1024 for j in range(correct.NBREAK)])


def inverse(x, y, vref=0.4):
    """x at each breakpoint from measured pairs (x, y) of one decision; volts in and out."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    order = np.argsort(y)
    x, y = x[order], y[order]
    if np.any(np.diff(y) <= 0):
        raise ValueError("the residue is not monotonic in the input: the stage can't be inverted")
    yb = breakpoints(vref)
    xb = np.interp(yb, y, x)
    n = min(END_POINTS, len(y))
    lo = np.polyfit(y[:n], x[:n], 1)
    hi = np.polyfit(y[-n:], x[-n:], 1)
    xb = np.where(yb < y[0], np.polyval(lo, yb), xb)
    return np.where(yb > y[-1], np.polyval(hi, yb), xb)


def words(x_volts, vref=0.4):
    """12-bit table words (unit Vref/1024) of x values, rounded and saturated."""
    return [correct.sat(int(round(v * 1024 / vref)), correct.WORD_BITS) for v in x_volts]


def image(curves, bank, vref=0.4):
    """The table image for one bank: [(TBL_ADDR, word)], from {(stage, d): (x, y)}."""
    out = []
    for (stage, d), (x, y) in sorted(curves.items()):
        for j, w in enumerate(words(inverse(x, y, vref), vref)):
            out.append((correct.address(bank, stage, d, j), w))
    return out


def image_text(image, comments=()):
    """The table image as text: '# ' comment lines, then one 'TBL_ADDR TBL_DATA' pair
    of hex words a line (12-bit two's complement data), as the Icarus bench reads it."""
    return "".join(f"# {c}\n" for c in comments) + "".join(f"{a:03x} {w & 0xfff:03x}\n" for a, w in image)


def gain(x, y, vref=0.4):
    """Stage gain of one decision's curve: slope of the least-squares line through
    the points within full scale (|x| <= Vref); the over-range points beyond it
    show the amplifier's output swing, not its gain."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    inside = np.abs(x) <= vref + 1e-12
    return float(np.polyfit(x[inside], y[inside], 1)[0])
