# -----------------------------------------------------------------------------
# replica_pm.py: replica-bias loop phase margin by double injection
# -----------------------------------------------------------------------------
"""Each core's replica loop, and the bias generator's VTCM loop, is opened in
a bench copy of its .subckt. The gate of every device whose gate is the loop's
tap moves to a new net, RRM_LOOP. In a core the tap is RRM, which drives the
error amplifier's input and the start-up follower, and in kudrel_bias it is
EAX, which drives the follower. The product netlist is never edited, and the
devices are found by their gate net because an extracted netlist renumbers
devices.

A start-up NMOS on VCTRL with its gate on VR stays closed in the copy:
where it conducts in operation it closes a second path around the tap,
which the loop gain must include. One with its gate on the tap is opened
with the error amplifier. Either way its VCTRL terminal moves to a new net,
VCTRL_SU, and a 0 V source VSU from there to VCTRL reads its current at the
operating point.

The loop gain is measured at that break by Middlebrook's double injection, in
two AC runs of one deck. In the first, a voltage source VLOOP from RRM_LOOP to
the tap injects and Tv = -v(tap) / v(RRM_LOOP). In the second, VLOOP is held
at 0 V and a current source ILOOP injects into the tap. A share k of its
current flows through VLOOP into the gates, so the gates draw k and the tap's
side 1 - k, and Ti = (1 - k) / k. Then

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which holds however heavily the gates load the tap. A negative-feedback loop
starts near 0 degrees, and the phase margin is 180 degrees plus the phase of T
where |T| = 1.
"""
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import decks, spice

CORES    = ("kudrel_core1", "kudrel_core2", "kudrel_core3")
BIAS     = "kudrel_bias"
TAP      = "RRM"
BIAS_TAP = "EAX"        # kudrel_bias: the VTCM loop opened at the follower, where a gate
                        # meets the error amplifier's high-impedance output
OPENED   = "RRM_LOOP"
VOLTAGE  = "Vloop"
CURRENT  = "Iloop"
CONTROL  = "VCTRL"
REPLICA  = "VR"
PROBED   = "VCTRL_SU"
PROBE    = "Vsu"
SUFFIX   = "_open"
START_HZ, STOP_HZ, PER_DECADE = 1e3, 1e8, 40

# Stand-in loads while the core samples: the next stage is amplifying, so its
# input switches are off and only their junctions, the comparators' tracking
# inputs and the wire remain (estimates, fF a side).
LOADS_FF = {"kudrel_core1": 90, "kudrel_core2": 70, "kudrel_core3": 70}


class LoopError(RuntimeError):
    """The loop, its device or its crossover can't be found."""


# ---------------------------------------------------------------- netlist surgery

def subckt(text, name):
    """The logical lines of .subckt NAME through its .ends."""
    lines = spice.logical_lines(text)
    start = [i for i, ln in enumerate(lines)
             if ln.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise LoopError(f"{name}: {len(start)} definitions in the netlist")
    for j in range(start[0] + 1, len(lines)):
        word = lines[j].lower().split()[0]
        if word == ".ends":
            return lines[start[0]:j + 1]
        if word == ".subckt":
            break
    raise LoopError(f"{name}: no .ends")


def mos_nodes(line):
    """(name, [d, g, s, b], rest) of a MOS instance line, or None for any other element."""
    words = line.split()
    name = words[0]
    if name[0].lower() == "m" and len(words) >= 6:
        return name, words[1:5], words[5:]
    if name[0].lower() != "x":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    model = positional[-1] if positional else ""
    if not re.search(r"[np]mos", model, re.I) or len(positional) != 5:
        return None
    return name, positional[:4], words[5:]


def open_loop(lines, tap=TAP, opened=OPENED, suffix=SUFFIX):
    """The .subckt lines renamed NAME+suffix, with the gate of every MOS whose
    gate is tap (parallel pieces too, in an extracted netlist) moved to net
    opened, so that no device driven from the tap closes the loop, and the two
    injections at the break: VOLTAGE from opened to tap, at AC 1, and CURRENT
    into tap, at AC 0. Returns (lines, device names)."""
    header = lines[0].split()
    words = [w.lower() for ln in lines for w in ln.split()]
    for taken in (opened, VOLTAGE, CURRENT):
        if taken.lower() in words:
            raise LoopError(f"{header[1]}: {taken} exists already")
    found = []
    body = []
    for line in lines[1:-1]:
        mos = mos_nodes(line)
        if mos and mos[1][1].lower() == tap.lower():
            name, (d, g, s, b), rest = mos
            found.append(name)
            line = " ".join([name, d, opened, s, b] + rest)
        body.append(line)
    if not found:
        raise LoopError(f"{header[1]}: no device with its gate on {tap}")
    header[1] += suffix
    ends = lines[-1].split()
    ends = [ends[0]] + ([ends[1] + suffix] if len(ends) > 1 else [])
    sources = [f"{VOLTAGE} {opened} {tap} dc 0 ac 1",
               f"{CURRENT} 0 {tap} dc 0 ac 0"]
    return [" ".join(header)] + body + sources + [" ".join(ends)], "+".join(found)


def probe_start_up(lines, tap=TAP, control=CONTROL):
    """The opened .subckt lines with every NMOS that has a channel terminal on
    control and its gate on VR, the tap or the opened net moved onto PROBED at
    that terminal, and the 0 V source PROBE from PROBED to control. Returns
    (lines, device names), unchanged lines and "" where there is none."""
    words = [w.lower() for ln in lines for w in ln.split()]
    if PROBED.lower() in words or PROBE.lower() in words:
        raise LoopError(f"{lines[0].split()[1]}: {PROBED} or {PROBE} exists already")
    gates = {REPLICA.lower(), tap.lower(), OPENED.lower()}
    found = []
    body = []
    for line in lines[1:-1]:
        mos = mos_nodes(line)
        if (mos and re.search(r"nmos", " ".join(mos[2]), re.I) and mos[1][1].lower() in gates
                and control.lower() in (mos[1][0].lower(), mos[1][2].lower())):
            name, nodes, rest = mos
            found.append(name)
            nodes = [PROBED if i in (0, 2) and n.lower() == control.lower() else n
                     for i, n in enumerate(nodes)]
            line = " ".join([name] + nodes + rest)
        body.append(line)
    if not found:
        return lines, ""
    return [lines[0]] + body + [f"{PROBE} {PROBED} {control} dc 0", lines[-1]], "+".join(found)


def double_injection(voltage_gain, gate_share):
    """T from Tv and the share k of the injected current that the gates draw.

    Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = (1 - k) / k is
    multiplied out by k here, so that gates that draw no current give T = Tv
    instead of a division by zero."""
    tv = np.asarray(voltage_gain, complex)
    k = np.asarray(gate_share, complex)
    return (tv - (1 + tv) * k) / (1 + (1 + tv) * k)


# ---------------------------------------------------------------- phase margin

def margin(freq, loop):
    """(pm_deg, crossover_hz, dc_db) of a loop gain sampled at rising freq.

    Every crossing of |T| = 1 counts, and the worst margin is returned."""
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(loop)):
        raise LoopError("the loop gain is not a rising frequency sweep of finite values")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise LoopError(f"|T| = {mag[0]:.3g} at {freq[0]:.3g} Hz: no loop gain")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 135:
        # Positive feedback at DC (a swapped error amplifier): referred to -180
        # degrees, the margin comes out at or below zero, as it must.
        phase -= 360 * np.round((phase[0] + 180) / 360)
    elif abs(phase[0]) > 45:
        raise LoopError(f"T starts at {phase[0]:.0f} degrees: neither negative nor positive feedback")
    above = mag > 1
    cross = np.nonzero(above[:-1] != above[1:])[0]
    if cross.size == 0:
        raise LoopError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz: no crossover")
    logf, logm = np.log10(freq), np.log10(mag)
    worst = None
    for i in cross:
        k = (0 - logm[i]) / (logm[i + 1] - logm[i])
        fc = 10 ** (logf[i] + k * (logf[i + 1] - logf[i]))
        pm = 180 + phase[i] + k * (phase[i + 1] - phase[i])
        if worst is None or pm < worst[0]:
            worst = (pm, fc)
    return worst[0], worst[1], 20 * np.log10(mag[0])


# ---------------------------------------------------------------- bench

def held_sources(b):
    """Supplies, references, inputs at VCM, and the phases held in the sampling phase."""
    hi = f"{b.vdd:.6g}"
    return [
        f"Vdd     vdd     0 {hi}",
        f"Vspeed  speed   0 {b.vdd * b.speed:.6g}",
        f"Iref    0       iref {decks.IREF}",
        *decks.sources(b),
        f"Vinps   vinp_s  0 {b.vcm:.6g}",
        f"Vinns   vinn_s  0 {b.vcm:.6g}",
        f"Rinp    vinp_s  vinp {decks.R_INPUT}",
        f"Rinn    vinn_s  vinn {decks.R_INPUT}",
        f"Vs      s   0 {hi}",
        "Vsb     sb  0 0",
        f"Vse     se  0 {hi}",
        "Vseb    seb 0 0",
        "Va      a   0 0",
        f"Vab     ab  0 {hi}",
        "Vdp     dp  0 0",
        "Vdn     dn  0 0",
    ]


def control(instance, tap, probe=False):
    """The two AC runs of the double injection, Tv into voltage.txt and k into
    current.txt; with probe, the start-up devices' current at the operating
    point into the log."""
    voltage = f"v.{instance}.{VOLTAGE.lower()}"
    current = f"i.{instance}.{CURRENT.lower()}"
    sweep = f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    return [
        ".control",
        "op",
        *([f"let start_up_current = i(v.{instance}.{PROBE.lower()})",
           "print start_up_current"] if probe else []),
        sweep,
        f"let tv = -v({instance}.{tap.lower()})/v({instance}.{OPENED.lower()})",
        "wrdata voltage.txt tv",
        f"alter {voltage} acmag=0",
        f"alter {current} acmag=1",
        sweep,
        # ngspice counts VLOOP's current from RRM_LOOP to the tap, so the gates draw its negative
        f"let share = -i({voltage})",
        "wrdata current.txt share",
        ".endc",
        ".end",
    ]


def deck(b, core, copy, probe=False):
    """The AC deck of one core with its loop opened, sampling phase held by bench sources."""
    load = LOADS_FF[core]
    lines = [
        f"* replica_pm: {core} replica loop opened in a bench copy, sampling phase held",
        f'.include "{b.header}"',
        f'.include "{b.netlist}"',
        *copy,
        *held_sources(b),
        "Xbias vdd 0 iref speed vcm vbp vbn vtcm kudrel_bias",
        f"Xcore vdd 0 vinp vinn voutp voutn vrefp vrefn vcm s sb se seb a ab dp dn speed vbp vbn vtcm {core}{SUFFIX}",
        f"Cloadp voutp 0 {load}f",
        f"Cloadn voutn 0 {load}f",
        *control("xcore", TAP, probe),
    ]
    return "\n".join(lines) + "\n"


def bias_deck(b, copy):
    """The AC deck of the bias generator's VTCM loop, opened in a bench copy, with
    the five cores' top plates on VTCM (sampling phase held): its heaviest load."""
    lines = [
        "* replica_pm: kudrel_bias VTCM loop opened in a bench copy, five cores sampling",
        f'.include "{b.header}"',
        f'.include "{b.netlist}"',
        *copy,
        *held_sources(b),
        f"Xbias vdd 0 iref speed vcm vbp vbn vtcm {BIAS}{SUFFIX}",
    ]
    for i, core in enumerate(("kudrel_core1", "kudrel_core2", "kudrel_core3", "kudrel_core3", "kudrel_core3")):
        lines += [f"Xc{i + 1} vdd 0 vinp vinn op{i} on{i} vrefp vrefn vcm s sb se seb a ab dp dn "
                  f"speed vbp vbn vtcm {core}",
                  f"Clp{i} op{i} 0 {LOADS_FF[core]}f",
                  f"Cln{i} on{i} 0 {LOADS_FF[core]}f"]
    lines += control("xbias", BIAS_TAP)
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """(freq, values) of one complex vector that wrdata wrote."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3:
        raise LoopError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_runs(folder):
    """(freq, Tv, k) of the two runs in folder."""
    freq, tv = read_sweep(Path(folder) / "voltage.txt")
    freq_current, share = read_sweep(Path(folder) / "current.txt")
    if freq.shape != freq_current.shape or not np.allclose(freq, freq_current, rtol=1e-9):
        raise LoopError(f"{folder}: the voltage and current runs do not share their frequencies")
    return freq, tv, share


START_UP = re.compile(r"^start_up_current\s*=\s*(\S+)", re.M)


def start_up_current(log):
    """The start-up devices' current into VCTRL at the operating point, from the run's log."""
    found = START_UP.findall(log)
    if len(found) != 1:
        raise LoopError(f"{len(found)} start-up current prints in the log, expected 1")
    return float(found[0])


class Loop(NamedTuple):
    pm_deg: float
    crossover_hz: float
    dc_db: float
    device: str
    voltage_pm_deg: float | None   # from Tv alone, None where Tv has no margin
    start_up: str = ""             # devices that feed VCTRL from the replica
    start_up_a: float | None = None


def measure(b, cell, text, folder):
    """The loop of one core, or of kudrel_bias's VTCM loop, from netlist text."""
    if cell == BIAS:
        copy, device = open_loop(subckt(text, cell), tap=BIAS_TAP)
        deck_text = bias_deck(b, copy)
        start_up = ""
    else:
        copy, device = open_loop(subckt(text, cell))
        copy, start_up = probe_start_up(copy)
        deck_text = deck(b, cell, copy, probe=bool(start_up))
    log = spice.run(deck_text, "loop", folder)
    freq, tv, share = read_runs(folder)
    pm, fc, dc = margin(freq, double_injection(tv, share))
    try:
        voltage_pm = margin(freq, tv)[0]
    except LoopError:
        voltage_pm = None
    return Loop(pm, fc, dc, device, voltage_pm, start_up,
                start_up_current(log) if start_up else None)


def report(cell, short, loop, what):
    print(f"# {cell}: {what} opened at the gate of {loop.device}")
    if loop.voltage_pm_deg is None:
        print(f"# {cell}: the voltage injection alone finds no margin")
    else:
        print(f"# {cell}: the voltage injection alone reads {loop.voltage_pm_deg:.2f} deg")
    if loop.start_up:
        print(f"# {cell}: start-up current into VCTRL through {loop.start_up}")
        print(f"{short}_isu_na = {loop.start_up_a * 1e9:.4g}")
    print(f"{short}_t0_db = {loop.dc_db:.2f}")
    print(f"{short}_ugf_mhz = {loop.crossover_hz / 1e6:.4g}")
    print(f"{short}_pm_deg = {loop.pm_deg:.2f}")


def main():
    b = decks.bench_from_env()
    workdir = Path(decks.setting("SIGNOFF_DIR"))
    text = Path(b.netlist).read_text()
    loops = []
    for core in CORES:
        loop = measure(b, core, text, workdir / core)
        report(core, core.replace("kudrel_", ""), loop, "loop")
        if not loop.start_up:
            raise LoopError(f"{core}: no start-up device on {CONTROL} with its gate on {REPLICA} or {TAP}")
        loops.append(loop)
    print(f"pm_deg = {min(loop.pm_deg for loop in loops):.2f}")
    print(f"t0_db = {min(loop.dc_db for loop in loops):.2f}")

    report(BIAS, "vtcm", measure(b, BIAS, text, workdir / BIAS), "VTCM loop")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "replica_pm")
