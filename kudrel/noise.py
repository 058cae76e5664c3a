# -----------------------------------------------------------------------------
# noise.py: each stage's amplifier noise and sampled kT/C
# -----------------------------------------------------------------------------
"""ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model's noise is an estimate from .noise. Each core is held
in its sampling phase by bench sources, its top plates reset to VTCM, which
shorts the amplifier's input, and its next stage is held tracking, so the
amplifier drives the capacitors it drives when the next stage samples. The
differential output noise integrated over the sweep, divided by the stage's
gain, is the stage's input-referred amplifier noise.

Each stage also samples its own kT/C. The top-plate switch to VTCM opens
first, and the charge on each floating top plate is frozen then, so each
side keeps kT/C_s of its sampling capacitance C_s (both halves), and the
two sides are independent, since VTCM's own noise is common to both. The
differential input-referred noise is kT (1/C_P + 1/C_N) = 2 kT/C_s, at the
corner's temperature. The bottom-plate switches open on a floating top
plate and add nothing. The MIM capacitors on TP and TN are read from the
netlist that the bench simulates and measured at the corner by a small AC
run. Not counted: the top plate's own capacitance (pair gates, switch
junctions, wiring), which holds sampled charge too and raises the figure by
sqrt(1 + C_p/C_s), the DAC switches' noise in the amplify phase, and the
comparators' sampled noise, which moves decisions only.
"""
from pathlib import Path

import numpy as np

from . import decks, replica_pm, spice

START_HZ, STOP_HZ, PER_DECADE = 1e3, 1e10, 20
LOADS = {"kudrel_core1": "kudrel_stage2", "kudrel_core2": "kudrel_stage3", "kudrel_core3": "kudrel_stage3"}
BOLTZMANN = 1.380649e-23
TOP_PLATES = ("TP", "TN")
PROBE_HZ = 1e6
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck(b, core):
    """The .noise deck of one core on its next stage, both held sampling."""
    lines = [
        f"* noise: {core} and its next stage held in the sampling phase by bench sources",
        f'.include "{b.header}"',
        f'.include "{b.netlist}"',
        *[f'.include "{spice.ROOT / "design" / (p + ".spice")}"' for p in decks.PARENTS[:3]],
        *replica_pm.held_sources(b),
        "Xbias vdd 0 iref speed vcm vbp vbn vtcm kudrel_bias",
        "Xlad vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder",
        f"Xcore vdd 0 vinp vinn voutp voutn vrefp vrefn vcm s sb se seb a ab dp dn speed vbp vbn vtcm {core}",
        f"Xload vdd 0 voutp voutn lop lon vrefp vrefn vcm s sb se seb a ab speed vbp vbn vtcm "
        f"t045 t055 ldp ldn {LOADS[core]}",
        # the held comparators' latches make a direct solve stall: straight to gmin stepping
        ".option noopiter",
        ".control",
        "alter vinps ac = 1",
        # totals in V rms, spectra in V/sqrt(Hz)
        "unset sqrnoise",
        f"noise v(voutp,voutn) vinps dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def total(log):
    """onoise_total (V rms) from the run's log; a missing or unreadable line fails."""
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().lower().startswith("onoise_total")]
    if len(values) != 1:
        raise ValueError(f"{len(values)} onoise_total lines in the noise run's log")
    value = float(values[0].split()[0])
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"onoise_total = {value}: no noise")
    return value


def output_rms(b, core, folder):
    """A core's integrated differential output noise, V rms."""
    return total(spice.run(deck(b, core), "noise", Path(folder)))


# ---------------------------------------------------------------- sampling kT/C

def si(text):
    """A SPICE number with an optional scale letter (8.1u, 1e-6, 2)."""
    text = text.strip().lower()
    if text and text[-1] in SI:
        return float(text[:-1]) * SI[text[-1]]
    return float(text)


def sampling_caps(netlist_text, core):
    """{TP: [(w, l, m)], TN: [...]} of the kit MIM capacitors (cap_cmim) with a
    terminal on a core's top plate, from its .subckt in the netlist text."""
    out = {side: [] for side in TOP_PLATES}
    for line in replica_pm.subckt(netlist_text, core)[1:-1]:
        words = line.split()
        names = [w.lower() for w in words]
        if not words[0].upper().startswith("X") or "cap_cmim" not in names:
            continue
        nodes = [w.upper() for w in words[1:names.index("cap_cmim")]]
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        sides = [side for side in TOP_PLATES if side in nodes]
        if len(sides) > 1:
            raise ValueError(f"{core}: {words[0]} joins both top plates")
        if sides:
            out[sides[0]].append((si(params["w"]), si(params["l"]), si(params.get("m", "1"))))
    for side, caps in out.items():
        if not caps:
            raise ValueError(f"{core}: no MIM capacitor on {side}")
    return out


def capacitance_deck(b, caps):
    """One node a core's side, holding that side's top-plate capacitors to ground,
    each driven by a 1 V AC source at PROBE_HZ."""
    lines = ["* sampling capacitors at the corner: each core's top-plate MIM capacitors",
             f'.include "{b.header}"']
    names = []
    for core, sides in caps.items():
        for side, parts in sides.items():
            node = f"{core}_{side}".lower()
            names.append(node)
            lines.append(f"V{node} {node} 0 dc 0 ac 1")
            lines += [f"X{node}_{i} {node} 0 cap_cmim w={w:.6g} l={l:.6g}" + (f" m={m:g}" if m != 1 else "")
                      for i, (w, l, m) in enumerate(parts)]
    lines += [".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    lines += [f"let c_{n} = mag(i(v{n})) / (2 * pi * {PROBE_HZ:g})" for n in names]
    lines += [f"print c_{n}" for n in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    """The value of one 'name = value' line of a log; missing, repeated or unreadable fails."""
    values = [line.split("=", 1)[1] for line in log.splitlines()
              if line.split("=", 1)[0].strip().lower() == name.lower() and "=" in line]
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines of {name} in the log")
    return float(values[0].split()[0])


def sampling_capacitance(b, netlist_text, cores, folder):
    """{core: (C_P, C_N)} in farads, each side's top-plate capacitors at the corner."""
    caps = {core: sampling_caps(netlist_text, core) for core in cores}
    log = spice.run(capacitance_deck(b, caps), "caps", Path(folder))
    return {core: tuple(printed(log, f"c_{core}_{side}".lower()) for side in TOP_PLATES) for core in cores}


def sampled_noise(c_p, c_n, kelvin):
    """Differential input-referred kT/C of a bottom-plate sampler whose two
    sides hold c_p and c_n on their floating top plates, V rms."""
    if min(c_p, c_n) <= 0 or kelvin <= 0:
        raise ValueError(f"kT/C of {c_p}, {c_n} F at {kelvin} K")
    return float(np.sqrt(BOLTZMANN * kelvin * (1 / c_p + 1 / c_n)))
