# -----------------------------------------------------------------------------
# decks.py: the adc bench's ramp and block decks
# -----------------------------------------------------------------------------
"""The decks of the command benches: the whole converter on a ramp, and the
stage blocks with forced decisions that the tables are built from.

Both use the specification's bench: the input from ideal sources through
R_INPUT, the references through R_REF, IREF from an ideal source, and the
bench clock from an ideal 50 % pulse through a kit inverter (sg13g2_inv_2)
with its own supply, so VDD carries the converter's current alone. CLK rises
at t_n = T/2 + n T; sample n's stage 1 tracks from t_n and samples near
t_n + T/2.

No operating point is solved: the converter's floating top plates and
bistable latches leave the DC problem without a unique answer (at ss_cold
ngspice's fallbacks failed outright). Every node starts at 0 V (uic), VDD
rises to its corner value in VDD_RISE, and the warm-up conversions span
WARMUP_TIME, in which the bias, VTCM and the replica loops settle.
"""
import os
from dataclasses import dataclass

import numpy as np

from .spice import ROOT

PARENTS = ["kudrel_stage1", "kudrel_stage2", "kudrel_stage3", "kudrel_flash", "kudrel_adc"]
DECISIONS = ("d1p", "d1n", "d2p", "d2n", "d3p", "d3n", "d4p", "d4n", "d5p", "d5n", "f1", "f2", "f3")
IREF = 10e-6
EDGE = 50e-12        # edges of the ideal sources before the kit inverter
VDD_RISE = 20e-9     # VDD's ramp from 0 V at the start of each transient
R_INPUT = 50        # VINP, VINN: the driving stage's output
R_REF = 10          # VREFP, VREFN, VCM
WARMUP_TIME = 1.0e-6 # the common-mode loops slew VCTRL for some 0.8 us after power-up (tt, ss_cold)


@dataclass
class Bench:
    """What a deck needs from the corner: the header and netlist that signoff wrote, and the mode."""
    header: str
    netlist: str
    speed: int
    vdd: float
    vcm: float
    vref: float

    @property
    def period(self):
        return 25e-9 if self.speed else 100e-9

    @property
    def warmup(self):
        """Conversions before the measured ones: WARMUP_TIME after VDD is up."""
        return int(np.ceil((WARMUP_TIME + VDD_RISE) / self.period)) + 1

    def edge(self, n):
        """Time of CLK's rising edge n (before the kit inverter's delay)."""
        return self.period / 2 + n * self.period


def setting(name):
    """A variable that signoff sets for the run; a missing or empty one fails the bench."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise KeyError(f"{name} is not set: signoff gives the corner and the row's mode")
    return value


def bench_from_env():
    speed = float(setting("SIGNOFF_SPEED"))
    if speed not in (0, 1):
        raise ValueError(f"SIGNOFF_SPEED = {speed}: the mode is 1 (40 MS/s) or 0 (10 MS/s)")
    return Bench(header=setting("SIGNOFF_HEADER"), netlist=setting("SIGNOFF_NETLIST"),
                 speed=int(speed), vdd=float(setting("SIGNOFF_VDD")),
                 vcm=float(setting("SIGNOFF_VCM")), vref=float(setting("SIGNOFF_VREF")))


def sources(b):
    """VREFP, VREFN and VCM, each from an ideal source through R_REF."""
    lines = []
    for node, value in (("vrefp", b.vcm + b.vref / 2), ("vrefn", b.vcm - b.vref / 2), ("vcm", b.vcm)):
        lines += [f"V{node}s {node}_s 0 {value:.6g}", f"R{node} {node}_s {node} {R_REF}"]
    return lines


def preamble(b, title, method="gear"):
    # the header holds the models, the corner and the kit's standard cells ([spice] include)
    lines = [f"* {title}", f'.include "{b.header}"', f'.include "{b.netlist}"']
    lines += [f'.include "{ROOT / "design" / (p + ".spice")}"' for p in PARENTS]
    T = b.period
    lines += [
        f".param speed={b.speed}",
        # reltol 1e-3 (0.4 mV on a 0.4 V residue, 1/16 LSB): 1e-4 doubled the run time.
        # Sparse, not KLU: with the 10 ohm reference sources KLU took eight times the
        # Newton iterations (doc/notes/adc-transient-run-time.md)
        f".option method={method} reltol=1e-3",
        f"Vdd vdd 0 pwl(0 0 {VDD_RISE:.4g} {b.vdd:.6g})   ; from 0 V: no operating point is solved",
        f"Vddb vddb 0 {b.vdd:.6g}                    ; bench supply: clock inverter and IREF",
        f"Vspeed speed 0 {b.speed * b.vdd:.6g}",
        *sources(b),
        f"Iref vddb iref {IREF}",
        f"Vck ckin 0 pulse({b.vdd:.6g} 0 {T / 2 - EDGE / 2:.6g} {EDGE} {EDGE} {T / 2 - EDGE:.6g} {T:.6g})",
        "Xckinv clk ckin vddb 0 sg13g2_inv_2   ; the bench clock's real edges",
    ]
    return lines


def adc_wires():
    """{net: farads} of the estimated wire loads in kudrel_adc (its CW capacitors)."""
    out = {}
    for line in (ROOT / "design" / "kudrel_adc.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("CW"):
            out[words[1].upper()] = float(words[3].lower().rstrip("f")) * 1e-15
    if not out:
        raise ValueError("kudrel_adc.spice holds no wire loads (CW capacitors)")
    return out


def wire_loads(pairs):
    """Capacitors of kudrel_adc's wire loads in a deck that joins blocks itself:
    pairs of (net of kudrel_adc, node of the deck)."""
    wires = adc_wires()
    return [f"Cw{node} {node} 0 {wires[net.upper()] * 1e15:.4g}f" for net, node in pairs]


def pwl(times, values, edge=50e-12):
    """A PWL source text holding values[i] from times[i] on, with short ramps between."""
    pts = [f"0 {values[0]:.6g}"]
    for t, v0, v in zip(times[1:], values[:-1], values[1:]):
        # times to 1 fs: at 10 MS/s the run passes 10 us, where 6 digits merge t and t + edge
        pts.append(f"{t:.9e} {v0:.6g} {t + edge:.9e} {v:.6g}")
    return "pwl(" + " ".join(pts) + ")"


def ramp_deck(b, vin, warmup, flush, raw, method="gear"):
    """The whole converter converting vin[n] for each sample n (warm-up and flush samples included)."""
    T = b.period
    n = len(vin)
    starts = [0.0] + [b.edge(k) - T / 4 for k in range(1, n)]
    lines = preamble(b, f"kudrel: whole converter, ramp of {n - warmup - flush} samples, speed {b.speed}", method)
    lines += [
        f"Vinps vinp_s 0 {pwl(starts, [b.vcm + v / 2 for v in vin])}",
        f"Vinns vinn_s 0 {pwl(starts, [b.vcm - v / 2 for v in vin])}",
        f"Rinp vinp_s vinp {R_INPUT}",
        f"Rinn vinn_s vinn {R_INPUT}",
        "Xadc vdd 0 clk speed vinp vinn vrefp vrefn vcm iref " + " ".join(DECISIONS) + " kudrel_adc",
        ".control",
        "save clk vdd#branch " + " ".join(DECISIONS),
        f"tran {T / 50:.4g} {b.edge(n - 1) + 3.5 * T + 1e-9:.6g} uic",
        f"write {raw} clk vdd#branch " + " ".join(DECISIONS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Forced-decision sweeps: each decision's input range widened by the comparator
# offset budget (60 mV past the +/-Vref/4 thresholds) and by 15 % past full scale.
SWEEP_POINTS = 12


def sweep(vref=0.4):
    """[(d, x)] of the block runs: for each decision, SWEEP_POINTS inputs across its range."""
    ranges = {-1: (-1.15 * vref, -vref / 4 + 0.06), 0: (-vref / 4 - 0.06, vref / 4 + 0.06),
              1: (vref / 4 - 0.06, 1.15 * vref)}
    return [(d, float(x)) for d in (-1, 0, 1) for x in np.linspace(*ranges[d], SWEEP_POINTS)]


def block_start(b, k, i):
    """When block k's input and forced decision move to point i: a quarter period into
    its sampling phase, after its previous amplify phase (which the decision drives) ended.
    Odd stages sample while CLK is high (from edge i), even stages while it is low."""
    return b.edge(i) + b.period / 4 + (0 if k % 2 else b.period / 2)


def stage_deck(b, points, warmup, raw, method="gear", sine=None):
    """Stages 1, 2 and 3 as blocks with forced decisions, each on its real next-stage load.

    Block k's input comes from an ideal source through R_INPUT, its decisions
    from bench sources, and its residue is read by the next stage (core and
    comparators) at that stage's sampling instant. The warm-up converts x = 0.
    The run stops after it, blocks 2 and 3 take the output common mode that
    blocks 1 and 2 deliver at that moment as their input common mode, and it
    resumes.

    With sine = (amplitude, hz, phase) a fourth block, a second stage 1 on its
    own stage-2 load, tracks that differential sine from the start, its
    decisions forced to those of an ideal stage at each sampling instant.
    """
    T = b.period
    pts = [(0, 0.0)] * warmup + list(points)
    n = len(pts)
    lines = preamble(b, f"kudrel: stage blocks 1-3 with forced decisions, speed {b.speed}", method)
    lines += [
        "Xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb kudrel_clkgen",
        "Xbias vdd 0 iref speed vcm vbp vbn vtcm kudrel_bias",
        "Xlad vrefp vrefn t040 t045 t050 t055 t060 0 kudrel_ladder",
        "* wire loads of kudrel_adc between the blocks that this deck joins",
    ]
    lines += wire_loads([(net, net.lower()) for net in (
        "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "VREFP", "VREFN", "VCM",
        "T045", "T055", "VBP", "VBN", "VTCM", "SPEED")])
    odd = "p1 p1b p1e p1eb p2 p2b"
    even = "p2 p2b p2e p2eb p1 p1b"
    for k, core, phases, load, lphases in ((1, "kudrel_core1", odd, "kudrel_stage2", even),
                                           (2, "kudrel_core2", even, "kudrel_stage3", odd),
                                           (3, "kudrel_core3", odd, "kudrel_stage3", even)):
        starts = [0.0] + [block_start(b, k, i) for i in range(1, n)]
        half = [x / 2 for _, x in pts]
        source = ("VINP", "VINN") if k == 1 else (f"O{k - 1}P", f"O{k - 1}N")
        lines += [
            f"Vb{k}cm b{k}cm 0 {b.vcm:.6g}",
            f"Vb{k}p b{k}inp_s b{k}cm {pwl(starts, half)}",
            f"Vb{k}n b{k}cm b{k}inn_s {pwl(starts, half)}",
            f"Rb{k}p b{k}inp_s b{k}inp {R_INPUT}",
            f"Rb{k}n b{k}inn_s b{k}inn {R_INPUT}",
            f"Vb{k}dp b{k}dp 0 {pwl(starts, [b.vdd * (d > 0) for d, _ in pts])}",
            f"Vb{k}dn b{k}dn 0 {pwl(starts, [b.vdd * (d < 0) for d, _ in pts])}",
            f"Xb{k} vdd 0 b{k}inp b{k}inn b{k}op b{k}on vrefp vrefn vcm {phases} b{k}dp b{k}dn "
            f"speed vbp vbn vtcm {core}",
            f"Xl{k} vdd 0 b{k}op b{k}on l{k}op l{k}on vrefp vrefn vcm {lphases} speed vbp vbn vtcm "
            f"t045 t055 l{k}dp l{k}dn {load}",
        ]
        lines += wire_loads([(source[0], f"b{k}inp"), (source[1], f"b{k}inn"),
                             (f"O{k}P", f"b{k}op"), (f"O{k}N", f"b{k}on")])
    # the loads' decisions too: the next stages' comparators on the swept residues
    saved = "clk p1e p2e " + " ".join(f"b{k}op b{k}on b{k}inp b{k}inn l{k}dp l{k}dn" for k in (1, 2, 3))
    if sine is not None:
        lines += sine_block(b, n, sine)
        saved += " sop son"
    half = b.vdd / 2
    lines += [
        ".control",
        f"save {saved}",
        f"stop when time > {cm_stop(b, warmup):.6g}",
        f"tran {T / 50:.4g} {b.edge(n) + T:.6g} uic",
        # block 1's residue as stage 2 samples it (P2E falls), block 2's as stage 3 does (P1E)
        f"meas tran tcm1 when v(p2e)={half:.6g} fall=last",
        f"meas tran tcm2 when v(p1e)={half:.6g} fall=last",
        "let cm1 = (v(b1op) + v(b1on)) / 2",
        "let cm2 = (v(b2op) + v(b2on)) / 2",
        "meas tran vcm1 find cm1 at=tcm1",
        "meas tran vcm2 find cm2 at=tcm2",
        "alter vb2cm dc = $&vcm1",
        "alter vb3cm dc = $&vcm2",
        "delete all",
        "resume",
        f"write {raw} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sine_value(sine, t):
    """The differential sine (amplitude, hz, phase) at times t."""
    amplitude, hz, phase = sine
    return amplitude * np.sin(2 * np.pi * hz * np.asarray(t) + phase)


def sine_decisions(b, n, sine):
    """An ideal stage's decisions on the sine at CLK falling of conversions 0..n-1."""
    x = sine_value(sine, [b.edge(i) + b.period / 2 for i in range(n)])
    return np.where(x > b.vref / 4, 1, np.where(x < -b.vref / 4, -1, 0))


def sine_block(b, n, sine):
    """Stage 1 tracking the sine through R_INPUT, decisions forced to an ideal
    stage's at each sampling instant (CLK falling), on its own stage-2 load."""
    amplitude, hz, phase = sine
    starts = [0.0] + [block_start(b, 1, i) for i in range(1, n)]
    d = sine_decisions(b, n, sine)
    deg = np.degrees(phase)
    lines = [
        "* stage 1 tracking the sine, decisions forced",
        f"Vscm scm 0 {b.vcm:.6g}",
        f"Vsp sinp_s scm sin(0 {amplitude / 2:.6g} {hz:.9g} 0 0 {deg:.6g})",
        f"Vsn scm sinn_s sin(0 {amplitude / 2:.6g} {hz:.9g} 0 0 {deg:.6g})",
        f"Rsp sinp_s sinp {R_INPUT}",
        f"Rsn sinn_s sinn {R_INPUT}",
        f"Vsdp sdp 0 {pwl(starts, [b.vdd * (v > 0) for v in d])}",
        f"Vsdn sdn 0 {pwl(starts, [b.vdd * (v < 0) for v in d])}",
        "Xs vdd 0 sinp sinn sop son vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b sdp sdn speed vbp vbn vtcm kudrel_core1",
        "Xls vdd 0 sop son lsop lson vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b speed vbp vbn vtcm "
        "t045 t055 lsdp lsdn kudrel_stage2",
    ]
    return lines + wire_loads([("VINP", "sinp"), ("VINN", "sinn"), ("O1P", "sop"), ("O1N", "son")])


def cm_stop(b, warmup):
    """Where the block run stops to carry the common modes: after block 1's last
    warm-up residue is read (CLK rising edge warmup) and before block 3's first
    point (a quarter period later)."""
    return b.edge(warmup) + b.period / 8
