# -----------------------------------------------------------------------------
# noise.py: each core's amplifier noise from .noise
# -----------------------------------------------------------------------------
"""ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model's noise is an estimate from .noise. Each core is held
in its sampling phase by bench sources, its top plates reset to VTCM, which
shorts the amplifier's input, and its next stage is held tracking, so the
amplifier drives the capacitors it drives when the next stage samples. The
differential output noise integrated over the sweep, divided by the stage's
gain, is the stage's input-referred amplifier noise. The stage's own kT/C
(about 0.2 mV rms on stage 1's 200 fF a side) is not counted.
"""
from pathlib import Path

import numpy as np

from . import decks, replica_pm, spice

START_HZ, STOP_HZ, PER_DECADE = 1e3, 1e10, 20
LOADS = {"kudrel_core1": "kudrel_stage2", "kudrel_core2": "kudrel_stage3", "kudrel_core3": "kudrel_stage3"}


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
