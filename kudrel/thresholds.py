# -----------------------------------------------------------------------------
# thresholds.py: comparator trip points by bench tracking loops
# -----------------------------------------------------------------------------
"""The model's decision thresholds from the transistors at the bench's corner
and mode. One transient holds the converter's thirteen comparators, two a
stage (odd stages S = P1, even stages S = P2) and the flash's three (P2), on
one ladder, the bias generator and the real clock generator, with
bench/comp_offset.sp's phase loads and kudrel_adc's wire loads. The taps
then carry as many comparators as in the converter, because the charge that
each one gives back to its taps at the reset moves the others' trip points.
Each comparator has its own input, from bench sources through R_INPUT, and
its own tracking loop: cycles 0 and 1 decide +0.3 V and -0.3 V, cycle 2 its
nominal threshold, and then a bench integrator steps x against each
decision by 64 mV / 2^(k-2), down to STEP, so the search ends in a limit
cycle about the trip point. The trip point is the midpoint of the highest x
decided negative and the lowest x decided positive over the last LAST
decisions, and half their distance is its resolution.

The phases' loads are lumped estimates of the rest of the converter's, and
each comparator's input comes from 50 ohm, not from the previous stage's
amplifier, so the figures hold to the degree that the comparator offset
row's do.
"""
from pathlib import Path

import numpy as np

from . import adc, decks, spice

CYCLES = 18
LAST = 6
STEP = 0.125e-3        # V, the search's smallest step
FIRST_STEP = 64e-3
WARMUP = 0.3           # V, the two warm-up decisions' magnitude
CX = 1e-12             # the integrators' capacitors

# name: (TP tap, TN tap, phases, nominal trip point in units of Vref)
COMPARATORS = {
    **{f"stage{k}_{side}": (tp, tn, "odd" if k % 2 else "even", nominal)
       for k in range(1, 6)
       for side, tp, tn, nominal in (("hi", "t055", "t045", 0.25), ("lo", "t045", "t055", -0.25))},
    "flash1": ("t040", "t060", "even", -0.5),
    "flash2": ("t050", "t050", "even", 0.0),
    "flash3": ("t060", "t040", "even", 0.5),
}
PHASES = {"odd": "p1 p1b p1e p1eb", "even": "p2 p2b p2e p2eb"}
STROBE = {"odd": "p1e", "even": "p2e"}
# the block runs' loads: block k's residue is decided by stage k + 1's comparators
LOADS = {1: 2, 2: 3, 3: 4}


def shift(b, phases):
    """Even-phase comparators decide half a period after odd-phase ones."""
    return 0.0 if phases == "odd" else b.period / 2


def comparator(b, name):
    """One comparator with its inputs, tracking loop and loads. At t = 0 P1E
    is low, so the odd stages' latches are enabled and get a latched state
    for the operating point, as in bench/comp_offset.sp. The even stages' and
    the flash's latches are in reset there with both nodes high, and a
    latched state set against that stopped the operating point at ss_cold,
    40 MS/s."""
    tp, tn, phases, nominal = COMPARATORS[name]
    T = b.period
    t0 = shift(b, phases)
    vth = nominal * b.vref
    edge = decks.EDGE
    window = f"pulse(0 1 {t0 + 1.1 * T:.6g} 1n 1n {0.25 * T - 1e-9:.6g} {T:.6g})"
    warm = (f"pwl(0 {WARMUP - vth:.6g} {t0 + 1.25 * T:.6g} {WARMUP - vth:.6g} "
            f"{t0 + 1.25 * T + edge:.6g} {-WARMUP - vth:.6g} {t0 + 2.25 * T:.6g} {-WARMUP - vth:.6g} "
            f"{t0 + 2.25 * T + edge:.6g} 0)")
    step = (f"(time > {t0 + 3 * T:.6g} ? max({STEP:g}, {FIRST_STEP:g} * "
            f"pow(0.5, floor((time - {t0:.6g}) / {T:.6g}) - 3)) : 0)")
    return [
        f"* {name}: trips at {nominal:+g} Vref nominal, S = {PHASES[phases].split()[0]}",
        f"Vxw_{name} xw_{name} 0 {warm}",
        f"Vwin_{name} win_{name} 0 {window}",
        f"Cx_{name} xs_{name} 0 {CX:g}",
        f"Rx_{name} xs_{name} 0 1T",
        f"Bstep_{name} 0 xs_{name} I = {CX / (0.25 * T):.6g} * v(win_{name}) * "
        f"(v(outn_{name}) - v(outp_{name})) / {b.vdd:.6g} * {step}",
        f"Binp_{name} inp_{name}_s 0 V = {b.vcm:.6g} + ({vth:.6g} + v(xw_{name}) + v(xs_{name})) / 2",
        f"Binn_{name} inn_{name}_s 0 V = {b.vcm:.6g} - ({vth:.6g} + v(xw_{name}) + v(xs_{name})) / 2",
        f"Rinp_{name} inp_{name}_s inp_{name} {decks.R_INPUT}",
        f"Rinn_{name} inn_{name}_s inn_{name} {decks.R_INPUT}",
        f"X{name} vdd 0 inp_{name} inn_{name} {tp} {tn} {PHASES[phases]} speed vbn "
        f"outp_{name} outn_{name} kudrel_comp",
        f"Coutp_{name} outp_{name} 0 40f",
        f"Coutn_{name} outn_{name} 0 40f",
        f"Cwinp_{name} inp_{name} 0 20f",
        f"Cwinn_{name} inn_{name} 0 20f",
    ] + ([f".nodeset v(x{name}.l1)={b.vdd:.6g} v(x{name}.l2)=0"] if phases == "odd" else [])


def deck(b, raw):
    """Every comparator of COMPARATORS searching its trip point in one transient."""
    T = b.period
    lines = [
        f"* thresholds: stage and flash comparators' trip points by bench tracking loops, speed {b.speed}",
        f'.include "{b.header}"',
        f'.include "{b.netlist}"',
        ".option method=gear reltol=1e-3",
        f"Vdd vdd 0 {b.vdd:.6g}",
        f"Vddb vddb 0 {b.vdd:.6g}",
        f"Vddc vddc 0 {b.vdd:.6g}",
        f"Vspeed speed 0 {b.speed * b.vdd:.6g}",
        *decks.sources(b),
        f"Iref 0 iref {decks.IREF}",
        "Xbias vddb 0 iref speed vcm vbp vbn vtcm kudrel_bias",
        "Xlad vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder",
        f"Vck ckin 0 pulse({b.vdd:.6g} 0 {T / 2 - decks.EDGE / 2:.6g} {decks.EDGE} {decks.EDGE} "
        f"{T / 2 - decks.EDGE:.6g} {T:.6g})",
        "Xckinv clk ckin vddc 0 sg13g2_inv_2",
        "Xclk vddc 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb kudrel_clkgen",
        "* the rest of the converter's load on each phase, as in bench/clkgen.sp",
        "Cl1 p1 0 290f", "Cl1b p1b 0 260f", "Ce1 p1e 0 210f", "Ce1b p1eb 0 280f",
        "Cl2 p2 0 310f", "Cl2b p2b 0 230f", "Ce2 p2e 0 190f", "Ce2b p2eb 0 290f",
        "* kudrel_adc's wire loads on the lines that the comparators share",
        *decks.wire_loads([(net, net.lower()) for net in (
            "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "VREFP", "VREFN",
            "T040", "T045", "T050", "T055", "T060", "VBN", "SPEED")]),
    ]
    for name in COMPARATORS:
        lines += comparator(b, name)
    saved = "p1e p2e " + " ".join(f"inp_{n} inn_{n} outp_{n}" for n in COMPARATORS)
    lines += [
        ".control",
        f"save {saved}",
        # maximum step T/100, as in bench/comp_offset.sp
        f"tran {T / 100:.4g} {(CYCLES + 1) * T:.6g}",
        f"write {raw} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trip_point(x, positive):
    """(trip point, resolution) from decisions on inputs x: the midpoint of the
    highest x decided negative and the lowest decided positive, and half their
    distance, at least half the search's step. An input decided both ways
    (the comparator's history moves its trip point by less than a step) gives
    itself. Decisions all of one sign, or a negative one above a positive one
    by more than the search's step, have found no trip point and fail."""
    x = np.asarray(x, float)
    positive = np.asarray(positive, bool)
    if x.size == 0 or positive.all() or not positive.any():
        raise ValueError(f"no trip point: {int(positive.sum())} of {x.size} decisions positive")
    low, high = x[~positive].max(), x[positive].min()
    if low > high + STEP:
        raise ValueError(f"decided negative at {1e3 * low:.3f} mV above positive at {1e3 * high:.3f} mV")
    return (low + high) / 2, max(abs(high - low), STEP) / 2


def decisions(b, wave, name):
    """(x, positive) of each decision: x at the sampling instant (SE falling),
    OUTP a quarter period later."""
    _, _, phases, _ = COMPARATORS[name]
    t = wave["time"]
    half = b.vdd / 2
    strobes = spice.crossings(t, wave[STROBE[phases]], half, rising=False)
    strobes = strobes[strobes + b.period / 4 < t[-1]]
    x = np.interp(strobes, t, wave[f"inp_{name}"] - wave[f"inn_{name}"])
    positive = np.interp(strobes + b.period / 4, t, wave[f"outp_{name}"]) > half
    return x, positive


def measure(b, folder):
    """{name: (trip point, resolution)} in volts, at the bench's corner and mode."""
    folder = Path(folder)
    spice.run(deck(b, "thresholds.raw"), "thresholds", folder)
    wave = spice.read_raw(folder / "thresholds.raw")
    out = {}
    for name in COMPARATORS:
        x, positive = decisions(b, wave, name)
        if x.size < CYCLES:
            raise ValueError(f"{name}: {x.size} decisions, not {CYCLES}")
        try:
            out[name] = trip_point(x[-LAST:], positive[-LAST:])
        except ValueError as exc:
            raise ValueError(f"{name}: {exc}") from exc
    return out


def model_thresholds(found):
    """The model's {stage: (th_p, th_n)} and flash (lo, mid, hi)."""
    stages = {k: (found[f"stage{k}_hi"][0], found[f"stage{k}_lo"][0]) for k in range(1, 6)}
    flash = tuple(found[f"flash{i}"][0] for i in (1, 2, 3))
    return stages, flash


def block_brackets(b, wave, count):
    """{name: (low, high)} of the stage comparators from the stage block runs
    (decks.stage_deck): each load's decisions on the count swept residues, the
    highest residue decided below a threshold and the lowest decided above it.
    The sweep's points, not the comparators, set the width."""
    reads = adc.block_reads(b, wave, count)
    t = wave["time"]
    half = b.vdd / 2
    seen = {}
    for k, stage in LOADS.items():
        y = np.interp(reads[k], t, wave[f"b{k}op"] - wave[f"b{k}on"])
        later = np.asarray(reads[k]) + b.period / 4
        above_hi = np.interp(later, t, wave[f"l{k}dp"]) > half
        above_lo = np.interp(later, t, wave[f"l{k}dn"]) < half
        for name, above in ((f"stage{stage}_hi", above_hi), (f"stage{stage}_lo", above_lo)):
            ys, ups = seen.setdefault(name, ([], []))
            ys.extend(y)
            ups.extend(above)
    out = {}
    for name, (ys, ups) in seen.items():
        ys, ups = np.array(ys), np.array(ups, bool)
        if ups.all() or not ups.any():
            raise ValueError(f"{name}: the block runs decided every residue on one side")
        out[name] = (float(ys[~ups].max()), float(ys[ups].min()))
    return out
