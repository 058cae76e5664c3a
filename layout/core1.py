# ============================================================================
# core1.py  kudrel_core1 layout, drawn with klayout.db
# ============================================================================
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH", f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [f"{KLAYOUT_PATH}/python",
                f"{KLAYOUT_PATH}/python/pycell4klayout-api/source/python", ROOT]

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers SG13_dev

from kudrel.spice import logical_lines  # noqa: E402


# ============================================================================
# Layers and rules
# ============================================================================
LAYER = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "pSD":       (14, 0),  "NWell":     (31, 0),  "Metal1":    (8, 0),
    "Via1":      (19, 0),  "Metal2":    (10, 0),  "Via2":      (29, 0),
    "Metal3":    (30, 0),  "Via3":      (49, 0),  "Metal4":    (50, 0),
    "Via4":      (66, 0),  "Metal5":    (67, 0),  "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
PIN_LAYER = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

VIA = 0.19           # Via1..Via4 edge
PAD = 0.29           # metal around a via, 0.05 on every side
PAD_MID = 0.40       # a metal passed through in a stack (min. area 0.144)
TRACK = 0.30         # Metal3 track and Metal4 spine width
PITCH = 0.60         # track and spine pitch
DROP = PAD           # Metal2 drop width


def nm(value):
    return int(round(value * 1000))


# ============================================================================
# Drawing
# ============================================================================
class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {}
        self.drops = []

    def layer(self, spec):
        if spec not in self.index:
            self.index[spec] = self.layout.layer(*spec)
        return self.index[spec]

    def box(self, layer, x0, y0, x1, y1):
        spec = LAYER[layer] if isinstance(layer, str) else layer
        self.top.shapes(self.layer(spec)).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        first, last = METAL.index(lower), METAL.index(upper)
        for i in range(first, last):
            self.square(CUT[METAL[i]], x, y, VIA)
        for i in range(first, last + 1):
            self.square(METAL[i], x, y, PAD if i in (first, last) else PAD_MID)

    def contacts(self, x0, y0, x1, y1):
        """Cont array filling a box with 0.07 um margin."""
        pitch = 0.36
        nx = max(1, int((x1 - x0 - 0.14 - 0.16) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 0.14 - 0.16) / pitch + 1e-6) + 1)
        cx0 = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy0 = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.square("Cont", cx0 + i * pitch, cy0 + j * pitch, 0.16)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layer(PIN_LAYER[layer])).insert(
            db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
        self.top.shapes(self.layer(PIN_LAYER[layer])).insert(
            db.Text(text, db.Trans(nm(x), nm(y))))

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(cell.cell_index(),
                                         db.Trans(rotation, False, nm(x), nm(y))))
        return cell

    def claim(self, net, x0, y0, x1, y1):
        """Record a Metal2 drop; one of another net within the layer's
        spacing would short or break a rule."""
        for other, (u0, v0, u1, v1) in self.drops:
            if other != net and x0 < u1 + 0.21 and u0 < x1 + 0.21 and y0 < v1 + 0.21 and v0 < y1 + 0.21:
                raise ValueError(f"{net} drop at ({(x0 + x1) / 2:.3f}, {y0:.3f}) meets one of {other}")
        self.drops.append((net, (x0, y0, x1, y1)))

    def write(self, path):
        self.layout.write(path)


class Pin:
    """A Metal2 landing at (x, y) that may be extended up or down."""
    def __init__(self, x, y, up=True, down=True):
        self.x, self.y, self.up, self.down = x, y, up, down


# ============================================================================
# Devices
# ============================================================================
def um(value):
    return f"{value:g}u"


class Mos:
    """One nmos or pmos PCell at the lower left corner of its active area.

    The gate fingers are joined by a poly strap with a Metal1 bar above the
    active area (below it when flipped). Multi-finger devices join their
    even strips (source) and their odd strips (drain) with Metal2 bars, the
    source bar on the strap's far side. Single fingers get one via a strip."""

    def __init__(self, sheet, kind, w, l, ng, x, y, flip=False, gate_x=None,
                 tied=False, gate_via=True, sd_vias=True):
        self.sheet, self.kind = sheet, kind
        self.w, self.l, self.ng, self.x, self.y, self.flip = w, l, ng, x, y, flip
        self.fw = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        sheet.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y)
        self.strips = [x + k * self.pitch + 0.15 for k in range(ng + 1)]
        self.gates = [x + k * self.pitch + 0.34 + l / 2 for k in range(ng)]
        self.gate_bar(gate_x, gate_via)
        low, mid, high = y + 0.35, y + self.fw / 2, y + self.fw - 0.35
        if ng == 1:
            for k in (0, 1):
                if sd_vias:
                    self.strip_via(k, mid)
            self.s = [Pin(self.strips[0], mid)]
            self.d = [Pin(self.strips[1], mid)]
        elif tied:
            self.sd_bar(range(ng + 1), mid)
            self.s = self.d = self.bar_pins(range(ng + 1), mid, True, True)
        else:
            s_y, d_y = (high, low) if flip else (low, high)
            sources, drains = range(0, ng + 1, 2), range(1, ng + 1, 2)
            self.sd_bar(sources, s_y)
            self.sd_bar(drains, d_y)
            # a drain drops toward the gate side, a source away from it; an
            # end strip beyond the other bar drops either way
            self.s = self.bar_pins(sources, s_y, flip, not flip)
            self.d = self.bar_pins(drains, d_y, not flip, flip)
            for pin in self.s + self.d:
                if pin.x in (self.strips[0], self.strips[ng]):
                    pin.up = pin.down = True

    def gate_bar(self, gate_x, gate_via):
        s, l, fw = self.sheet, self.l, self.fw
        g0, g1 = self.gates[0] - l / 2, self.gates[-1] + l / 2
        if g1 - g0 < 0.30:
            c = (g0 + g1) / 2
            g0, g1 = c - 0.15, c + 0.15
        if self.flip:
            p0, p1 = self.y - 0.48, self.y - 0.18
        else:
            p0, p1 = self.y + fw + 0.18, self.y + fw + 0.48
        s.box("GatPoly", g0, p0, g1, p1)
        cy = (p0 + p1) / 2
        n = int((g1 - g0 - 0.30) / 0.36 + 1e-6) + 1
        xs = [(g0 + g1) / 2 + (i - (n - 1) / 2) * 0.36 for i in range(n)]
        for cx in xs:
            s.square("Cont", cx, cy, 0.16)
        b0, b1 = xs[0] - 0.13, xs[-1] + 0.13
        if gate_x is None:
            gate_x = self.x - 0.45
        b0, b1 = min(b0, gate_x - 0.145), max(b1, gate_x + 0.145)
        s.box("Metal1", b0, cy - 0.145, b1, cy + 0.145)
        if gate_via:
            s.via(gate_x, cy, "Metal1", "Metal2")
        self.bar = (b0, b1, cy)
        self.g = Pin(gate_x, cy, up=not self.flip, down=self.flip)

    def strip_via(self, k, y):
        self.sheet.via(self.strips[k], y, "Metal1", "Metal2")

    def sd_bar(self, ks, y):
        ks = list(ks)
        for k in ks:
            self.strip_via(k, y)
        self.sheet.box("Metal2", self.strips[ks[0]] - PAD / 2, y - PAD / 2,
                       self.strips[ks[-1]] + PAD / 2, y + PAD / 2)

    def bar_pins(self, ks, y, up, down):
        return [Pin(self.strips[k], y, up, down) for k in ks]


class Res:
    """One resistor PCell (rppd), upright with its body's lower left corner at (x, y), or
    lying (rotated 90 degrees) with its body's lower right corner there."""

    def __init__(self, sheet, kind, w, l, x, y, lying=False):
        self.w, self.l = w, l
        sheet.pcell(kind, {"w": um(w), "l": um(l), "b": "0"}, x, y, 1 if lying else 0)
        if lying:
            self.a = Pin(x + 0.28, y + w / 2)            # right head
            self.b = Pin(x - l - 0.28, y + w / 2)        # left head
        else:
            self.a = Pin(x + w / 2, y - 0.28)            # lower head
            self.b = Pin(x + w / 2, y + l + 0.28)        # upper head
        for pin in (self.a, self.b):
            sheet.via(pin.x, pin.y, "Metal1", "Metal2")


def dummies(sheet, dev):
    """A dummy finger sharing each end strip of `dev`, gate and outer strip
    tied to that strip: shorted, so LVS drops them."""
    p, fw = dev.pitch, dev.fw
    for k, x, outer in ((0, dev.x - p, dev.x - p + 0.15),
                        (dev.ng, dev.x + dev.ng * p, dev.x + (dev.ng + 1) * p + 0.15)):
        dummy = Mos(sheet, dev.kind, fw, dev.l, 1, x, dev.y, flip=dev.flip,
                    gate_x=outer, gate_via=False, sd_vias=False)
        _, _, cy = dummy.bar
        sheet.box("Metal1", outer - 0.08, min(cy, dev.y), outer + 0.08, max(cy, dev.y + fw))
        pin = [q for q in dev.s + dev.d if q.x == dev.strips[k]][0]
        sheet.via(outer, pin.y, "Metal1", "Metal2")
        sheet.box("Metal2", min(outer, pin.x) - PAD / 2, pin.y - PAD / 2,
                  max(outer, pin.x) + PAD / 2, pin.y + PAD / 2)


def tap(sheet, kind, x0, y0, x1, y1, pin_x=None):
    """Substrate (p) or well (n) tie; returns a pin at its centre, or at
    pin_x."""
    sheet.box("Activ", x0, y0, x1, y1)
    if kind == "p":
        sheet.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    else:
        sheet.box("NWell", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    sheet.contacts(x0, y0, x1, y1)
    sheet.box("Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    pin = Pin((x0 + x1) / 2 if pin_x is None else pin_x, (y0 + y1) / 2)
    sheet.via(pin.x, pin.y, "Metal1", "Metal2")
    return pin


# ============================================================================
# Wiring
# ============================================================================
class Channel:
    """Metal3 tracks, one a net, top down from y = top; pins reach them with
    Metal2 drops."""

    def __init__(self, sheet, top, nets):
        self.sheet, self.top, self.nets = sheet, top, list(nets)
        self.y = {net: top - PITCH / 2 - i * PITCH for i, net in enumerate(self.nets)}
        self.bottom = top - len(self.nets) * PITCH
        self.span = {}

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, pin):
        y = self.y[net]
        if not (pin.up if y > pin.y else pin.down):
            raise ValueError(f"{net}: pin at ({pin.x:.3f}, {pin.y:.3f}) cannot reach y = {y:.3f}")
        y0, y1 = min(y, pin.y), max(y, pin.y)
        if y1 - y0 < 0.3:
            y1 = y0 + 0.3
        self.sheet.claim(net, pin.x - DROP / 2, y0 - PAD / 2, pin.x + DROP / 2, y1 + PAD / 2)
        self.sheet.box("Metal2", pin.x - DROP / 2, y0 - PAD / 2, pin.x + DROP / 2, y1 + PAD / 2)
        self.sheet.via(pin.x, y, "Metal2", "Metal3")
        self.extend(net, pin.x)

    def top_drop(self, net, x):
        """A TopMetal1 line that ends over the net's track at x comes down
        onto it through TopVia1 and a via stack."""
        y = self.y[net]
        self.sheet.square("TopVia1", x, y, 0.42)
        self.sheet.square("Metal5", x, y, 0.62)
        self.sheet.via(x, y, "Metal3", "Metal5")
        self.extend(net, x)

    def draw(self):
        for net, (x0, x1) in self.span.items():
            y = self.y[net]
            self.sheet.box("Metal3", x0 - PAD / 2, y - TRACK / 2, x1 + PAD / 2, y + TRACK / 2)


class Strap(Channel):
    """A supply strap over a row of taps: Metal1 to Metal3 stacked, which
    drops join on Metal2."""

    def __init__(self, sheet, net, kind, x0, x1, y0, height=1.0):
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y0 + height
        super().__init__(sheet, y0 + height / 2 + PITCH / 2, [net])
        self.net = net
        self.bottom, self.top = y0, y0 + height
        sheet.box("Activ", x0, y0, x1, y0 + height)
        if kind == "p":
            sheet.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + height + 0.1)
        sheet.contacts(x0, y0, x1, y0 + height)
        for layer in ("Metal1", "Metal2", "Metal3"):
            sheet.box(layer, x0 + 0.02, y0 + 0.02, x1 - 0.02, y0 + height - 0.02)
        cy = y0 + height / 2
        n = int((x1 - x0 - 1.0) / 1.0) + 1
        for i in range(n):
            x = x0 + 0.5 + i * 1.0
            for cut in ("Via1", "Via2"):
                sheet.square(cut, x, cy, VIA)

    def drop(self, net, pin):
        assert net == self.net, net
        y = self.y0 + 0.15 if pin.y < self.y0 else self.y1 - 0.15
        if not (pin.up if y > pin.y else pin.down):
            raise ValueError(f"{net}: pin at ({pin.x:.3f}, {pin.y:.3f}) cannot reach the strap")
        box = (pin.x - DROP / 2, min(y, pin.y) - PAD / 2, pin.x + DROP / 2, max(y, pin.y) + PAD / 2)
        self.sheet.claim(net, *box)
        self.sheet.box("Metal2", *box)

    def draw(self):
        for net, (x0, x1) in self.span.items():
            y = self.y[net]
            if x0 < self.x0:
                self.sheet.box("Metal3", x0 - PAD / 2, y - TRACK / 2, self.x0 + 0.1, y + TRACK / 2)
            if x1 > self.x1:
                self.sheet.box("Metal3", self.x1 - 0.1, y - TRACK / 2, x1 + PAD / 2, y + TRACK / 2)


class Spine:
    """Metal4 lines, one a net, from x = left; each links tracks of its net."""

    def __init__(self, sheet, left, nets, pitch=PITCH):
        self.sheet = sheet
        self.x = {net: left + i * pitch for i, net in enumerate(nets)}
        self.right = left + (len(nets) - 1) * pitch
        self.span = {}

    def link(self, channel, net, via=True):
        x, y = self.x[net], channel.y[net]
        channel.extend(net, x)
        if via:
            self.sheet.via(x, y, "Metal3", "Metal4")
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (y0, y1) in self.span.items():
            x = self.x[net]
            y1 = max(y1, y0 + 0.3)
            self.sheet.box("Metal4", x - TRACK / 2, y0 - PAD / 2, x + TRACK / 2, y1 + PAD / 2)


def well(sheet, x0, y0, x1, y1):
    sheet.box("NWell", x0, y0, x1, y1)


# ============================================================================
# Mode logic and DAC drivers
# ============================================================================
# One column a gate input: pmos above, nmos below, both l = 0.13u, one finger.
LOGIC = [
    # pmos     w    d       g       s        nmos     w    d       g       s
    (("XMSI2", 1.0, "SPEEDB", "SPEED", "VDD"), ("XMSI1", 0.5, "SPEEDB", "SPEED", "VSS")),
    (("XDI2",  1.0, "DPB",    "DP",    "VDD"), ("XDI1",  0.5, "DPB",    "DP",    "VSS")),
    (("XDI4",  1.0, "DNB",    "DN",    "VDD"), ("XDI3",  0.5, "DNB",    "DN",    "VSS")),
    (("XEA3",  1.0, "EAB",    "A",     "VDD"), ("XEA1",  1.0, "EAB",    "A",     "nea")),
    (("XEA4",  1.0, "EAB",    "DP",    "VDD"), ("XEA2",  1.0, "nea",    "DP",    "VSS")),
    (("XEA6",  2.0, "EA",     "EAB",   "VDD"), ("XEA5",  1.0, "EA",     "EAB",   "VSS")),
    (("XEC3",  1.0, "ECB",    "A",     "VDD"), ("XEC1",  1.0, "ECB",    "A",     "nec")),
    (("XEC4",  1.0, "ECB",    "DPB",   "VDD"), ("XEC2",  1.0, "nec",    "DPB",   "VSS")),
    (("XEC6",  2.0, "EC",     "ECB",   "VDD"), ("XEC5",  1.0, "EC",     "ECB",   "VSS")),
    (("XFA3",  1.0, "FAB",    "A",     "VDD"), ("XFA1",  1.0, "FAB",    "A",     "nfa")),
    (("XFA4",  1.0, "FAB",    "DN",    "VDD"), ("XFA2",  1.0, "nfa",    "DN",    "VSS")),
    (("XFA6",  2.0, "FA",     "FAB",   "VDD"), ("XFA5",  1.0, "FA",     "FAB",   "VSS")),
    (("XFC3",  1.0, "FCB",    "A",     "VDD"), ("XFC1",  1.0, "FCB",    "A",     "nfc")),
    (("XFC4",  1.0, "FCB",    "DNB",   "VDD"), ("XFC2",  1.0, "nfc",    "DNB",   "VSS")),
    (("XFC6",  2.0, "FC",     "FCB",   "VDD"), ("XFC5",  1.0, "FC",     "FCB",   "VSS")),
]
# middle channel, top down: gates and outputs, then the NAND stacks' inner
# nodes, which only nmos reach (a pmos drain above one must take a higher track)
LOGIC_TRACKS = ["SPEED", "SPEEDB", "DP", "DPB", "DN", "DNB", "A", "EAB", "EA",
                "ECB", "EC", "FAB", "FA", "FCB", "FC", "nea", "nec", "nfa", "nfc"]
LOGIC_PITCH = 2.0


def draw_logic(sheet, x0, vss):
    """Rows above the VSS strap `vss`; returns the middle channel, the VDD
    strap and the block's top."""
    n_y = vss.top + 0.6
    mid = Channel(sheet, n_y + 1.0 + 0.48 + 0.6 + len(LOGIC_TRACKS) * PITCH, LOGIC_TRACKS)
    p_y = mid.top + 0.6 + 0.48
    x_end = x0 + len(LOGIC) * LOGIC_PITCH
    p_top = p_y + max(p[1] for p, _ in LOGIC)
    vdd = Strap(sheet, "VDD", "n", x0 - 0.6, x_end, p_top + 0.6)
    well(sheet, x0 - 1.0, p_y - 0.6, x_end + 0.4, vdd.y1 + 0.4)
    for i, (p, n) in enumerate(LOGIC):
        x = x0 + i * LOGIC_PITCH
        for (name, w, d, g, s), y, flip, rail in ((p, p_y, True, vdd), (n, n_y, False, vss)):
            dev = Mos(sheet, "pmos" if flip else "nmos", w, 0.13, 1, x, y, flip=flip)
            mid.drop(g, dev.g)
            mid.drop(d, dev.d[0])
            (rail if s in ("VDD", "VSS") else mid).drop(s, dev.s[0])
    return mid, vdd


# ============================================================================
# Sampler and DAC switches
# ============================================================================
# One column a transmission gate: pmos above, nmos below, l = 0.3u, one finger.
SWITCHES = [
    # nmos     w    pmos     w    a        b      nmos g  pmos g
    ("XSPA1", 3.0, "XSPA2", 6.0, "VINP",  "BPA", "S",  "SB"),
    ("XDPA1", 4.0, "XDPA2", 8.0, "VREFP", "BPA", "EA", "EAB"),
    ("XDSA1", 4.0, "XDSA2", 8.0, "BNA",   "BPA", "EC", "ECB"),
    ("XSNA1", 3.0, "XSNA2", 6.0, "VINN",  "BNA", "S",  "SB"),
    ("XDNA1", 4.0, "XDNA2", 8.0, "VREFN", "BNA", "EA", "EAB"),
    ("XSNB1", 3.0, "XSNB2", 6.0, "VINN",  "BNB", "S",  "SB"),
    ("XDNB1", 4.0, "XDNB2", 8.0, "VREFP", "BNB", "FA", "FAB"),
    ("XDSB1", 4.0, "XDSB2", 8.0, "BPB",   "BNB", "FC", "FCB"),
    ("XSPB1", 3.0, "XSPB2", 6.0, "VINP",  "BPB", "S",  "SB"),
    ("XDPB1", 4.0, "XDPB2", 8.0, "VREFN", "BPB", "FA", "FAB"),
]
# middle channel, top down: pmos gates, inputs and references, bottom
# plates, nmos gates
SWITCH_TRACKS = ["SB", "EAB", "ECB", "FAB", "FCB",
                 "VINP", "VINN", "VREFP", "VREFN",
                 "BPA", "BNB", "BPB", "BNA",
                 "S", "EA", "EC", "FA", "FC"]
SWITCH_PITCH = 2.0


def draw_switches(sheet, x0, bottom):
    """Transmission gates above a VSS strap at y = bottom."""
    x_end = x0 + len(SWITCHES) * SWITCH_PITCH
    vss = Strap(sheet, "VSS", "p", x0 - 0.8, x_end, bottom)
    n_y = vss.top + 0.6
    n_top = n_y + max(t[1] for t in SWITCHES)
    mid = Channel(sheet, n_top + 0.48 + 0.6 + len(SWITCH_TRACKS) * PITCH, SWITCH_TRACKS)
    p_y = mid.top + 0.6 + 0.48
    p_top = p_y + max(t[3] for t in SWITCHES)
    vdd = Strap(sheet, "VDD", "n", x0 - 0.8, x_end, p_top + 0.6)
    well(sheet, x0 - 1.1, p_y - 0.6, x_end + 0.4, vdd.y1 + 0.4)
    for i, (nname, nw, pname, pw, a, b, ng, pg) in enumerate(SWITCHES):
        x = x0 + i * SWITCH_PITCH
        n = Mos(sheet, "nmos", nw, 0.3, 1, x, n_y)
        p = Mos(sheet, "pmos", pw, 0.3, 1, x, p_y, flip=True)
        for dev, gate in ((n, ng), (p, pg)):
            mid.drop(gate, dev.g)
            mid.drop(a, dev.s[0])
            mid.drop(b, dev.d[0])
    return vss, mid, vdd


# ============================================================================
# Sampling capacitors
# ============================================================================
# 4 x 4 unit cmim: the four 100 fF halves in the middle, common-centroid
# (PA PB over NB NA), and a ring of dummies with both plates on VSS.
CAP_W = 8.1
CAP_PITCH = 12.7            # Metal5 plate 9.3 um; the gap passes a TopMetal1 line
CAPS = {
    # name   col row  top   bottom
    "XCPA": (1, 2, "TP", "BPA"),
    "XCPB": (2, 2, "TP", "BPB"),
    "XCNB": (1, 1, "TN", "BNB"),
    "XCNA": (2, 1, "TN", "BNA"),
}
BAND = 2.0                  # Metal5 band joining the dummies' plates


def draw_caps(sheet, x0, y0):
    """Array with its first unit's MIM at (x0, y0). Returns the TopMetal1
    exits of the top plates (net -> (x, y)), the Metal4 drops of the bottom
    plates (net -> x) and the bounding box."""
    p = CAP_PITCH
    lo, hi = -0.6 - BAND, 3 * p + CAP_W + 0.6 + BAND
    inner = {(c, r): name for name, (c, r, _, _) in CAPS.items()}
    for col in range(4):
        for row in range(4):
            sheet.pcell("cmim", {"w": um(CAP_W), "l": um(CAP_W)}, x0 + col * p, y0 + row * p)
            if (col, row) in inner:
                continue
            # dummy: top plate tab onto the band, through TopVia1
            cx, cy = x0 + col * p + CAP_W / 2, y0 + row * p + CAP_W / 2
            if col in (0, 3):
                side = -1 if col == 0 else 1
                vx = cx + side * (CAP_W / 2 + 1.6)
                sheet.box("TopMetal1", cx, cy - 0.82, vx + side * 0.63, cy + 0.82)
                sheet.square("TopVia1", vx, cy, 0.42)
            else:
                side = -1 if row == 0 else 1
                vy = cy + side * (CAP_W / 2 + 1.6)
                sheet.box("TopMetal1", cx - 0.82, cy, cx + 0.82, vy + side * 0.63)
                sheet.square("TopVia1", cx, vy, 0.42)
    # band
    x_lo, x_hi, y_lo, y_hi = x0 + lo, x0 + hi, y0 + lo, y0 + hi
    sheet.box("Metal5", x_lo, y_lo, x_hi, y_lo + BAND)
    sheet.box("Metal5", x_lo, y_hi - BAND, x_hi, y_hi)
    sheet.box("Metal5", x_lo, y_lo, x_lo + BAND, y_hi)
    sheet.box("Metal5", x_hi - BAND, y_lo, x_hi, y_hi)
    # top plates: bridge the two halves of a side, then out along the gap on
    # TopMetal1, clear of every other wire
    gap = p - CAP_W - 1.2
    x_mid = x0 + p + CAP_W + 0.6 + gap / 2
    exits = {}
    for net, row, side in (("TP", 2, 1), ("TN", 1, -1)):
        cy = y0 + row * p + CAP_W / 2
        # the bridge fills the gap over the plates' whole height, so the tab
        # leaves no notch
        sheet.box("TopMetal1", x0 + p + CAP_W - 0.5, cy - CAP_W / 2 + 0.27,
                  x0 + 2 * p + 0.5, cy + CAP_W / 2 - 0.27)
        vy = cy + side * (CAP_W / 2 + 0.6 + gap / 2)
        sheet.box("TopMetal1", x_mid - 0.82, cy, x_mid + 0.82, vy + side * 0.82)
        sheet.box("TopMetal1", x_mid - 0.82, vy - 0.82, x0 + hi + 1.0, vy + 0.82)
        exits[net] = (x0 + hi + 1.0, vy)
    # bottom plates: Via4 on the plate's border, Metal4 out to the side gap,
    # then down; the upper half's line runs outside the lower half's
    drops = {}
    for name, (col, row, _, net) in CAPS.items():
        side = -1 if col == 1 else 1
        cy = y0 + row * p + CAP_W / 2
        bx = x0 + col * p + (-0.3 if side < 0 else CAP_W + 0.3)
        gx = x0 + col * p + (-0.6 - gap / 2 if side < 0 else CAP_W + 0.6 + gap / 2)
        gx += side * (0.6 if row == 2 else -0.6)
        sheet.square("Via4", bx, cy, VIA)
        sheet.box("Metal4", min(bx, gx) - PAD / 2, cy - PAD / 2, max(bx, gx) + PAD / 2, cy + PAD / 2)
        sheet.box("Metal4", gx - TRACK / 2, y_lo - 1.0, gx + TRACK / 2, cy + PAD / 2)
        drops[net] = gx
    return exits, drops, (x_lo, y_lo, x_hi, y_hi)


# ============================================================================
# Residue amplifier
# ============================================================================
# Placements are the left edge of the active area from the differential axis.
# A group's dummies add one finger pitch on either side.

# tails and sinks: each device in four parts over two pairs of rows, A B / B A
# / B A / A B; the first row of a pair is flipped
TAILS = [
    # name   pcell   w      l    ng  row  x        d     g
    ("XMT1", "pmos", 160.0, 2.0, 16, 1,  -39.38,  "SP", "VBP"),
    ("XMT2", "pmos", 160.0, 2.0, 16, 1,    1.0,   "SN", "VBP"),
    ("XMT2", "pmos", 160.0, 2.0, 16, 2,  -39.38,  "SN", "VBP"),
    ("XMT1", "pmos", 160.0, 2.0, 16, 2,    1.0,   "SP", "VBP"),
    ("XMT2", "pmos", 160.0, 2.0, 16, 3,  -39.38,  "SN", "VBP"),
    ("XMT1", "pmos", 160.0, 2.0, 16, 3,    1.0,   "SP", "VBP"),
    ("XMT1", "pmos", 160.0, 2.0, 16, 4,  -39.38,  "SP", "VBP"),
    ("XMT2", "pmos", 160.0, 2.0, 16, 4,    1.0,   "SN", "VBP"),
]
SINKS = [
    # name   pcell   w     l    ng  row  x        d        g
    ("XMS1", "nmos", 28.0, 8.0, 4,  1,  -34.82,  "VOUTP", "VCTRL"),
    ("XMS2", "nmos", 28.0, 8.0, 4,  1,    1.0,   "VOUTN", "VCTRL"),
    ("XMS2", "nmos", 28.0, 8.0, 4,  2,  -34.82,  "VOUTN", "VCTRL"),
    ("XMS1", "nmos", 28.0, 8.0, 4,  2,    1.0,   "VOUTP", "VCTRL"),
    ("XMS2", "nmos", 28.0, 8.0, 4,  3,  -34.82,  "VOUTN", "VCTRL"),
    ("XMS1", "nmos", 28.0, 8.0, 4,  3,    1.0,   "VOUTP", "VCTRL"),
    ("XMS1", "nmos", 28.0, 8.0, 4,  4,  -34.82,  "VOUTP", "VCTRL"),
    ("XMS2", "nmos", 28.0, 8.0, 4,  4,    1.0,   "VOUTN", "VCTRL"),
]
# pair, ABBA by finger groups, each group in its own well tied to its source
PAIR = [
    # name   pcell   w     l     ng  x       d        g     s = bulk
    ("XM1",  "pmos", 20.0, 0.15, 4,  -8.75,  "VOUTP", "TP", "SP"),
    ("XM2",  "pmos", 40.0, 0.15, 8,  -2.27,  "VOUTN", "TN", "SN"),
    ("XM1",  "pmos", 20.0, 0.15, 4,   6.33,  "VOUTP", "TP", "SP"),
]
# neutralisation, the same groups in one VDD well; source and drain tied
NEUTRAL = [
    # name   pcell   w     l     ng  x       d = s    g
    ("XMNP", "pmos", 20.0, 0.15, 4,  -8.75,  "VOUTN", "TP"),
    ("XMNN", "pmos", 40.0, 0.15, 8,  -2.27,  "VOUTP", "TN"),
    ("XMNP", "pmos", 20.0, 0.15, 4,   6.33,  "VOUTN", "TP"),
]
# loads and degeneration in series pieces, one a stripe, hung from one line;
# a device's pieces alternate ends, its first piece's top on `top`
RESISTORS = {
    # name    pcell   w    l       pieces  top      far end
    "XRLP1": ("rppd", 2.0, 34.36,  2,      "VOUTP", "GLP"),
    "XRLP2": ("rppd", 2.0, 140.00, 4,      "GLP",   "VSS"),
    "XRLN1": ("rppd", 2.0, 34.36,  2,      "VOUTN", "GLN"),
    "XRLN2": ("rppd", 2.0, 140.00, 4,      "GLN",   "VSS"),
    "XRS1":  ("rppd", 1.0, 4.06,   1,      "SP",    "RSM1"),
    "XRSX":  ("rppd", 1.0, 39.54,  1,      "RSM2",  "RSM1"),
    "XRS2":  ("rppd", 1.0, 4.06,   1,      "SN",    "RSM2"),
}
# left to right, every device centred on the axis; dummies as long as the
# longest load piece
RESISTOR_SLOTS = ["dummy",
                  "XRLP2", "XRLN2", "XRLP2", "XRLN2", "XRLP1", "XRLN1",
                  "XRS1", "XRSX", "XRS2",
                  "XRLN1", "XRLP1", "XRLN2", "XRLP2", "XRLN2", "XRLP2",
                  "dummy"]
RESISTOR_SPACE = 1.0
# top-plate resets beside the pair, mirrored; strip 0 and strip 1 nets
TOP_PLATE = [
    # name     kind    w    l    x       strip 0  strip 1  g
    ("XSTP1", "nmos", 4.0, 0.3, -20.0,  "VTCM",  "TP",    "SE"),
    ("XSTP2", "pmos", 4.0, 0.3, -16.5,  "VTCM",  "TP",    "SEB"),
    ("XSTN2", "pmos", 4.0, 0.3,  15.52, "TN",    "VTCM",  "SEB"),
    ("XSTN1", "nmos", 4.0, 0.3,  19.02, "TN",    "VTCM",  "SE"),
]
# where the top plates' TopMetal1 lines come down onto their tracks
TOP_PLATE_DROPS = {"TP": -12.0, "TN": -4.0}
LOAD_SWITCHES = [
    # name     kind    w     l     ng  x       d      g        s
    ("XSWLP", "nmos", 20.0, 0.13, 4,  -27.5,  "GLP", "SPEED", "VSS"),
    ("XSWLN", "nmos", 20.0, 0.13, 4,   25.16, "GLN", "SPEED", "VSS"),
]
DEGEN_SWITCH = ("XSWS", "pmos", 20.0, 0.13, 4, -1.17, "RSM2", "SPEEDB", "RSM1")


def resistor_pieces():
    """The stripes left to right: (pcell, w, l, top net, bottom net)."""
    longest = max(row[2] / row[3] for name, row in RESISTORS.items() if name.startswith("XRL"))
    placed = {}
    pieces = []
    for name in RESISTOR_SLOTS:
        if name == "dummy":
            pieces.append(("rppd", 2.0, round(longest, 2), "VSS", "VSS"))
            continue
        pcell, w, l, n, top, end = RESISTORS[name]
        j = placed[name] = placed.get(name, -1) + 1
        nodes = [top] + [f"{name}_{k}" for k in range(1, n)] + [end]
        upper, lower = (nodes[j], nodes[j + 1]) if j % 2 == 0 else (nodes[j + 1], nodes[j])
        pieces.append((pcell, w, round(l / n, 2), upper, lower))
    for name, row in RESISTORS.items():
        assert placed.get(name, -1) + 1 == row[3], f"{name}: {row[3]} pieces, slots for {placed.get(name, -1) + 1}"
    return pieces


def resistor_tracks():
    """Channels above and below the stripes: fixed nets about the inner
    nodes of the pieces."""
    above, below = [], []
    for _, _, _, upper, lower in resistor_pieces():
        for net, side in ((upper, above), (lower, below)):
            if "_" in net and net not in side:
                side.append(net)
    return (["VOUTP", None, "VDD", "SPEED", "GLP", "GLN"] + above + ["SP", "SN", "RSM2", "VSS", None, "VOUTN"],
            ["RSM2", "RSM1"] + below + ["VSS", "SPEEDB"])


# The outputs keep empty tracks (None) from their neighbours: on adjacent
# tracks they took 73 fF of wiring each, half of it to VCTRL, and the drawn
# core missed its settling.
AMP_TRACKS = {
    "tails": ["SP", "VBP", "SN"],
    "c1": ["SP", "VDD", "SN", "VTCM", "SE", "SEB", "VSS"],
    "c2": ["TP", None, "VOUTN", None, "VOUTP", None, "TN"],
    "c3": resistor_tracks()[0],
    "c4": resistor_tracks()[1],
    "c5": ["VDD"],
    "sinks": ["VOUTP", None, None, "VCTRL", None, None, "VOUTN"],
}


def stack_span(xc, table):
    return (xc + min(r[6] for r in table) - 0.8,
            xc + max(r[6] + r[4] * (r[3] + 0.38) + 0.3 for r in table) + 0.8)


def draw_stack(sheet, xc, upper, table, tracks):
    """Rows of `table` in pairs below the strap `upper`: the first of a pair
    flipped, its sources up into the strap above, the second upright, its
    sources down into a new strap; gates and drains meet in the channel
    between. The two rows drop alternate drains, so that drains of
    different nets never share a column. Returns the channels and straps."""
    kind = table[0][1]
    tie, net = ("n", "VDD") if kind == "pmos" else ("p", "VSS")
    fw = table[0][2] / table[0][4]
    x0, x1 = stack_span(xc, table)
    channels, straps, strap = [], [], upper
    for first in range(1, max(r[5] for r in table) + 1, 2):
        y_up = strap.bottom - 0.6 - fw
        channel = Channel(sheet, y_up - 0.48 - 0.6, tracks)
        y_down = channel.bottom - 0.6 - 0.48 - fw
        below = Strap(sheet, net, tie, x0, x1, y_down - 0.6 - 1.0)
        for name, kind, w, l, ng, row, x, d, g in table:
            if row not in (first, first + 1):
                continue
            flip = row == first
            x = xc + x
            outer = x - 0.45 if x < xc else x + ng * (l + 0.38) + 0.75
            dev = Mos(sheet, kind, w, l, ng, x, y_up if flip else y_down, flip=flip, gate_x=outer)
            channel.drop(g, dev.g)
            for pin in dev.d[0 if flip else 1::2]:
                channel.drop(d, pin)
            for pin in dev.s:
                (strap if flip else below).drop(net, pin)
        channels.append(channel)
        straps.append(below)
        strap = below
    if tie == "n":
        well(sheet, x0 - 0.4, strap.bottom - 0.4, x1 + 0.4, upper.bottom)
    return channels, straps


def draw_amplifier(sheet, xc, vdd):
    """Rows down from the VDD rail `vdd`. Returns the channels and straps by
    name; "bottom" is the last strap."""
    ch = {}

    # tails under the rail
    channels, straps = draw_stack(sheet, xc, vdd, TAILS, AMP_TRACKS["tails"])
    for i, (channel, strap) in enumerate(zip(channels, straps)):
        ch[f"t{i + 1}"], ch[f"ts{i + 1}"] = channel, strap

    # pair: a well a group, tied to its source by a tap above it
    c1 = ch["c1"] = Channel(sheet, straps[-1].bottom - 0.6, AMP_TRACKS["c1"])
    fw = PAIR[0][2] / PAIR[0][4]
    y = c1.bottom - 0.6 - 1.7 - fw
    c2 = ch["c2"] = Channel(sheet, y - 0.48 - 0.6, AMP_TRACKS["c2"])
    for name, kind, w, l, ng, x, d, g, s in PAIR:
        x = xc + x
        dev = Mos(sheet, kind, w, l, ng, x, y, flip=True, gate_x=x + 0.34 + l / 2)
        dummies(sheet, dev)
        x0, x1 = x - dev.pitch, x + dev.width + dev.pitch
        well(sheet, x0 - 0.4, y - 0.4, x1 + 0.4, y + fw + 2.0)
        pin = tap(sheet, "n", x0 + 0.3, y + fw + 0.7, x1 - 0.3, y + fw + 1.7)
        c1.drop(s, pin)
        for pin in dev.s:
            c1.drop(s, pin)
        for pin in dev.d[1:]:
            c2.drop(d, pin)
        c2.drop(g, dev.g)
    for name, kind, w, l, x, s, d, g in TOP_PLATE:
        x = xc + x
        left = x < xc
        y_top = c1.bottom - 0.6 - 0.48 - w
        outer = x - 0.45 if left else x + l + 0.38 + 0.3 + 0.45
        dev = Mos(sheet, kind, w, l, 1, x, y_top, gate_x=outer)
        c1.drop(g, dev.g)
        for pin, net in ((dev.s[0], s), (dev.d[0], d)):
            (c1 if net == "VTCM" else c2).drop(net, pin)
        if kind == "pmos":
            t0 = x + dev.width + 0.6 if left else x - 1.6
            well(sheet, min(x, t0) - 0.8 if left else t0 - 0.3, y_top - 0.4,
                 t0 + 1.3 if left else x + dev.width + 0.8, y_top + w + 0.4)
            c1.drop("VDD", tap(sheet, "n", t0, y_top, t0 + 1.0, y_top + w))
        else:
            t0 = x - 2.2 if left else x + dev.width + 1.2
            c1.drop("VSS", tap(sheet, "p", t0, y_top, t0 + 1.0, y_top + w))

    # neutralisation, gates up, its well's tap below
    fw = NEUTRAL[0][2] / NEUTRAL[0][4]
    y = c2.bottom - 0.6 - 0.48 - fw
    c3 = ch["c3"] = Channel(sheet, y - 1.7 - 0.6, AMP_TRACKS["c3"])
    x0, x1 = xc + NEUTRAL[0][5] - 0.53, xc - NEUTRAL[0][5] + 0.53
    well(sheet, x0 - 0.4, y - 2.0, x1 + 0.4, y + fw + 0.4)
    c3.drop("VDD", tap(sheet, "n", x0 + 0.3, y - 1.7, x1 - 0.3, y - 0.7))
    for name, kind, w, l, ng, x, sd, g in NEUTRAL:
        x = xc + x
        dev = Mos(sheet, kind, w, l, ng, x, y, gate_x=x + 0.34 + l / 2, tied=True)
        dummies(sheet, dev)
        for pin in dev.s[2:-2:2]:
            c2.drop(sd, pin)
        c2.drop(g, dev.g)

    # loads and degeneration hang from one line; load switches beside them
    r_top = c3.bottom - 1.2
    pieces = resistor_pieces()
    longest = max(p[2] for p in pieces)
    c4 = ch["c4"] = Channel(sheet, r_top - longest - 0.61 - 0.6, AMP_TRACKS["c4"])
    x = xc - (sum(p[1] for p in pieces) + RESISTOR_SPACE * (len(pieces) - 1)) / 2
    for kind, w, l, upper, lower in pieces:
        res = Res(sheet, kind, w, l, x, r_top - l)
        c3.drop(upper, res.b)
        c4.drop(lower, res.a)
        x += w + RESISTOR_SPACE
    for name, kind, w, l, ng, x, d, g, s in LOAD_SWITCHES:
        x = xc + x
        y = r_top - w / ng
        outer = x - 0.45 if x < xc else x + ng * (l + 0.38) + 0.75
        dev = Mos(sheet, kind, w, l, ng, x, y, gate_x=outer)
        c3.drop(g, dev.g)
        for pin in dev.d:
            c3.drop(d, pin)
        for pin in dev.s:
            c4.drop(s, pin)
        c4.drop("VSS", tap(sheet, "p", x, y - 1.7, x + dev.width, y - 0.7))

    # degeneration switch in its own well, everything up
    name, kind, w, l, ng, x, d, g, s = DEGEN_SWITCH
    fw = w / ng
    y = c4.bottom - 0.6 - 0.48 - fw
    c5 = ch["c5"] = Channel(sheet, y - 1.7 - 0.6, AMP_TRACKS["c5"])
    x = xc + x
    dev = Mos(sheet, kind, w, l, ng, x, y)
    well(sheet, x - 0.8, y - 2.0, x + dev.width + 0.8, y + fw + 0.4)
    c5.drop("VDD", tap(sheet, "n", x - 0.5, y - 1.7, x + dev.width + 0.5, y - 0.7))
    c4.drop(g, dev.g)
    for pin in dev.d:
        c4.drop(d, pin)
    for pin in (dev.s[0], dev.s[-1]):
        c4.drop(s, pin)

    # sinks under a substrate strap
    x0, x1 = stack_span(xc, SINKS)
    top = ch["ks0"] = Strap(sheet, "VSS", "p", x0, x1, c5.bottom - 0.6 - 1.0)
    channels, straps = draw_stack(sheet, xc, top, SINKS, AMP_TRACKS["sinks"])
    for i, (channel, strap) in enumerate(zip(channels, straps)):
        ch[f"k{i + 1}"], ch[f"ks{i + 1}"] = channel, strap
    ch["bottom"] = straps[-1]
    return ch


# ============================================================================
# Replica bias
# ============================================================================
# Devices under the sinks, x from the block's left edge; every pin reaches
# the channel between the rows or the one below. The two resistor strings
# lie to the left, under the sampler.
REPLICA_PMOS = [
    # name    pcell   w      l     ng  x      well   d        g         s
    ("XMTR",  "pmos", 160.0, 2.0,  16, 0.0,   "VDD", "SR",    "VBP",    "VDD"),
    ("XMET",  "pmos", 20.0,  1.3,  2,  39.5,  "VDD", "EAT",   "VBP",    "VDD"),
    ("XSWR2", "pmos", 8.0,   0.13, 1,  45.6,  "VDD", "RRA",   "SPEEDB", "RRM"),
    ("XSWC2", "pmos", 8.0,   0.13, 1,  47.6,  "VDD", "RCA",   "SPEEDB", "RCM"),
    ("XMPR",  "pmos", 10.0,  0.15, 2,  51.8,  "SR",  "VR",    "VTCM",   "SR"),
    ("XMEA",  "pmos", 8.0,   2.0,  2,  58.0,  "EAT", "EAD",   "RRM",    "EAT"),
    ("XMEB",  "pmos", 8.0,   2.0,  2,  64.3,  "EAT", "VCTRL", "RCM",    "EAT"),
]
REPLICA_NMOS = [
    # name    pcell   w     l     ng  x      d        g        s
    ("XMSR",  "nmos", 28.0, 8.0,  4,  0.0,   "VR",    "VCTRL", "VSS"),
    ("XMEC",  "nmos", 2.0,  4.0,  1,  35.0,  "EAD",   "EAD",   "VSS"),
    ("XMED",  "nmos", 2.0,  4.0,  1,  40.9,  "VCTRL", "EAD",   "VSS"),
    ("XMSU",  "nmos", 8.0,  0.5,  2,  49.6,  "VDD",   "RRM",   "VCTRL"),
    ("XSWR1", "nmos", 16.0, 0.13, 4,  53.2,  "RRA",   "SPEED", "RRM"),
    ("XSWR3", "nmos", 6.0,  0.13, 1,  56.75, "RRB",   "SPEED", "VSS"),
    ("XSWC1", "nmos", 16.0, 0.13, 4,  61.3,  "RCA",   "SPEED", "RCM"),
    ("XSWC3", "nmos", 6.0,  0.13, 1,  64.8,  "RCB",   "SPEED", "VSS"),
]
# one chain top down: the string from VR, then the one from VCM upside down,
# the two meeting on VSS in the middle; a resistor longer than a stripe is
# drawn in series pieces
REPLICA_STRINGS = [
    # name    pcell   l        pieces  from    to
    ("XRR1",  "rppd", 19.60,   1,      "VR",   "RRA"),
    ("XRR2",  "rppd", 79.52,   2,      "RRA",  "RRM"),
    ("XRR3",  "rppd", 49.14,   2,      "RRM",  "RRB"),
    ("XRR4",  "rppd", 198.80,  5,      "RRB",  "VSS"),
    ("XRC4",  "rppd", 179.44,  4,      "VSS",  "RCB"),
    ("XRC3",  "rppd", 64.44,   2,      "RCB",  "RCM"),
    ("XRC2",  "rppd", 76.70,   2,      "RCM",  "RCA"),
    ("XRC1",  "rppd", 27.46,   1,      "RCA",  "VCM"),
]
STRING_W = 1.0
STRING_PITCH = 2.0
REPLICA_TRACKS = {
    "c8": ["VBP", "SPEEDB", "VTCM", "SR", "EAT", "RRM", "RCM", "RRA", "RCA",
           "VR", "EAD", "VCTRL", "SPEED", "VDD"],
    "c9": ["VSS", "RRB", "RCB", "RRA", "RRM", "RCA", "RCM", "VR", "VCM"],
}


def draw_replica(sheet, x0, top_y):
    """Device rows from x0 below y = top_y, then channel c9; the strings sit
    on c9 with their right heads at x = STRINGS_RIGHT. Returns the channels
    and the strings' top."""
    ch = {}

    # pmos row under a VDD strap over the VDD well, gates down
    vdd_rows = [r for r in REPLICA_PMOS if r[6] == "VDD"]
    x_lo = x0 + min(r[5] for r in vdd_rows)
    x_hi = x0 + max(r[5] + r[4] * (r[3] + 0.38) + 0.3 for r in vdd_rows)
    strap = ch["rs"] = Strap(sheet, "VDD", "n", x_lo - 0.6, x_hi, top_y - 1.0)
    top = strap.bottom - 0.6
    low = min(top - r[2] / r[4] for r in REPLICA_PMOS)
    c8 = ch["c8"] = Channel(sheet, low - 0.48 - 0.6, REPLICA_TRACKS["c8"])
    wells = {}
    for name, kind, w, l, ng, x, bulk, d, g, s in REPLICA_PMOS:
        x = x0 + x
        y = top - w / ng
        dev = Mos(sheet, kind, w, l, ng, x, y, flip=True)
        c8.drop(g, dev.g)
        for pin in dev.d:
            c8.drop(d, pin)
        for pin in dev.s:
            (strap if s == "VDD" else c8).drop(s, pin)
        x_lo, x_hi, y_lo = wells.get(bulk, (x, x + dev.width, y))
        wells[bulk] = (min(x_lo, x), max(x_hi, x + dev.width), min(y_lo, y))
    for bulk, (x_lo, x_hi, y_lo) in wells.items():
        if bulk == "VDD":
            well(sheet, x_lo - 1.0, y_lo - 0.4, x_hi + 0.4, strap.top + 0.4)
        else:
            well(sheet, x_lo - 1.0, y_lo - 0.4, x_hi + 1.9, top + 0.4)
            c8.drop(bulk, tap(sheet, "n", x_hi + 0.6, y_lo, x_hi + 1.6, top))

    # nmos row, tops aligned, gates up, a substrate tap below
    tallest = max(r[2] / r[4] for r in REPLICA_NMOS)
    y = c8.bottom - 0.6 - 0.48 - tallest
    low = []
    for name, kind, w, l, ng, x, d, g, s in REPLICA_NMOS:
        x = x0 + x
        dev = Mos(sheet, kind, w, l, ng, x, y + tallest - w / ng)
        c8.drop(g, dev.g)
        for pins, net in ((dev.d, d), (dev.s, s)):
            for pin in pins:
                # a multi-finger drain bar lies on the gate side: up to c8
                if net in REPLICA_TRACKS["c9"] and net != "VR" and pin.down:
                    low.append((net, pin))
                else:
                    c8.drop(net, pin)
    x_end = x0 + max(r[5] + r[4] * (r[3] + 0.38) + 0.3 for r in REPLICA_NMOS)
    c9 = ch["c9"] = Channel(sheet, y - 1.7 - 0.6, REPLICA_TRACKS["c9"])
    c9.drop("VSS", tap(sheet, "p", x0 - 1.5, y - 1.7, x_end, y - 0.7, pin_x=x0 - 1.0))
    for net, pin in low:
        c9.drop(net, pin)

    # strings: stripe i joins node i (on the right for even i) and node
    # i + 1; a node's two heads share a side. Inner nodes join on the first
    # vertical of their side, the others drop to c9 on one vertical each,
    # the innermost for the lowest.
    nodes, stripes = [REPLICA_STRINGS[0][4]], []
    for name, kind, l, n, first, last in REPLICA_STRINGS:
        assert nodes[-1] == first, f"{name} does not continue the chain"
        nodes += [f"{name}_{k}" for k in range(1, n)] + [last]
        stripes += [(kind, round(l / n, 2))] * n
    y_top = c9.top + 0.6 + 0.7 + (len(stripes) - 1) * STRING_PITCH
    heads = {}
    for i, (kind, l) in enumerate(stripes):
        res = Res(sheet, kind, STRING_W, l, STRINGS_RIGHT, y_top - i * STRING_PITCH, lying=True)
        right, left = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
        heads.setdefault(("right", right), []).append(res.a)
        heads.setdefault(("left", left), []).append(res.b)
    longest = max(l for _, l in stripes)
    edge = {"right": STRINGS_RIGHT + 0.28, "left": STRINGS_RIGHT - longest - 0.28 - 0.64}
    step = {"right": 0.7, "left": -0.7}
    order = {"right": [], "left": []}
    outer = len(set(net for side, net in heads if side == "left") & set(REPLICA_TRACKS["c9"]))
    assert edge["left"] - outer * 0.7 > 1.0, f"a {longest} um stripe leaves no room: draw more pieces"

    def join(side, group, x):
        for pin in group:
            sheet.box("Metal2", min(x, pin.x) - PAD / 2, pin.y - PAD / 2,
                      max(x, pin.x) + PAD / 2, pin.y + PAD / 2)

    for (side, net), group in sorted(heads.items(), key=lambda item: min(p.y for p in item[1])):
        if net in REPLICA_TRACKS["c9"]:
            order[side].append(net)
            continue
        x = edge[side]
        join(side, group, x)
        sheet.box("Metal2", x - PAD / 2, min(p.y for p in group) - PAD / 2,
                  x + PAD / 2, max(p.y for p in group) + PAD / 2)
    for side, nets in order.items():
        for k, net in enumerate(nets, 1):
            x = edge[side] + k * step[side]
            group = heads[(side, net)]
            join(side, group, x)
            c9.drop(net, Pin(x, max(p.y for p in group)))
    return ch, y_top + STRING_W + 0.6


CFF_W = 24.0      # XCFF, 0.88 pF


def draw_feedforward(sheet, c9, top):
    """XCFF over the strings, centred where the two strings meet, so that its
    plate covers as much of the replica string as of the VCM string; bottom
    plate on VR, top plate on RRM, each down onto its track of c9."""
    replica = sum(n for name, _, _, n, _, _ in REPLICA_STRINGS if name.startswith("XRR"))
    y_top = top - STRING_W - 0.6
    y_mid = y_top - (replica - 0.5) * STRING_PITCH + STRING_W / 2
    x0, y0 = STRINGS_RIGHT - CFF_W - 3.0, y_mid - CFF_W / 2
    assert y0 - 0.6 > c9.top + 1.0 and y0 + CFF_W + 0.6 < top, "XCFF leaves the strings"
    sheet.pcell("cmim", {"w": um(CFF_W), "l": um(CFF_W)}, x0, y0)

    # bottom plate: a Metal5 tab at the left
    xb, yb = x0 + 2.0, c9.y["VR"]
    sheet.box("Metal5", xb - 0.5, yb - PAD / 2, xb + 0.5, y0 - 0.3)
    sheet.via(xb, yb, "Metal3", "Metal5")
    c9.extend("VR", xb)

    # top plate: TopMetal1 from the plate's middle, down at the right
    xt, yt = x0 + CFF_W - 2.0, c9.y["RRM"]
    sheet.box("TopMetal1", xt - 0.82, yt - 0.82, xt + 0.82, y0 + CFF_W / 2)
    c9.top_drop("RRM", xt)


CCTRL_W = 36.0    # XCCTRL, 1.97 pF


def draw_control_cap(sheet, sinks, vss, top, bottom):
    """XCCTRL in the free space between the strings and the left column:
    bottom plate up onto the column's VSS strap, top plate across to the
    VCTRL track of the sink channel level with it."""
    x0, y0 = CAPS_X + 3.0, (top + bottom) / 2 - CCTRL_W / 2
    assert y0 - 0.6 > bottom + 0.6 and y0 + CCTRL_W + 0.6 < top - 0.6, "no room for XCCTRL"
    sheet.pcell("cmim", {"w": um(CCTRL_W), "l": um(CCTRL_W)}, x0, y0)

    # bottom plate: a Metal5 tab up to the strap
    xb, yb = x0 + 2.0, vss.y0 + 0.5
    sheet.box("Metal5", xb - 0.5, y0 + CCTRL_W + 0.3, xb + 0.5, yb + PAD / 2)
    sheet.via(xb, yb, "Metal3", "Metal5")

    # top plate: TopMetal1 to the right, down onto VCTRL
    inside = [c for c in sinks if y0 + 2.0 < c.y["VCTRL"] < y0 + CCTRL_W - 2.0]
    channel = min(inside, key=lambda c: abs(c.y["VCTRL"] - (y0 + CCTRL_W / 2)))
    xt, yt = x0 + CCTRL_W + 2.5, channel.y["VCTRL"]
    sheet.box("TopMetal1", x0 + CCTRL_W / 2, yt - 0.82, xt + 0.82, yt + 0.82)
    channel.top_drop("VCTRL", xt)


# ============================================================================
# Core
# ============================================================================
# Metal4 spines between the blocks, one line a net; every channel that
# carries a spine's net is linked to its line.
LEFT_SPINE = ["EA", "EAB", "EC", "ECB", "FA", "FAB", "FC", "FCB"]
MIDDLE_SPINE = ["VTCM", "SPEED", "SPEEDB", "VCM", "VDD", "VSS"]
RIGHT_SPINE = ["VCTRL", "SP", "VBP", "SN", "RSM2",
               "VR", "RRA", "RRM", "RCA", "RCM"]
# the outputs come down over the amplifier, inside every channel's own span
# of their drops, 6 um apart
OUTPUT_SPINE = ["VOUTP"] + [None] * 9 + ["VOUTN"]
# ports: on a spine, on a left-column track stretched to the edge, on a
# track's end, or on a stub of their own
PORTS = ["VDD", "VSS", "VINP", "VINN", "VOUTP", "VOUTN", "VREFP", "VREFN", "VCM",
         "S", "SB", "SE", "SEB", "A", "AB", "DP", "DN", "SPEED", "VBP", "VBN", "VTCM"]
UNUSED_PORTS = ["AB", "VBN"]

LEFT_X = 7.5                # logic and switch columns
CAPS_X = 7.0                # capacitor band's left edge
MIDDLE_X = 58.6
AXIS_X = 108.0              # amplifier's differential axis
RIGHT_X = 149.5
OUTPUT_X = 110.0
REPLICA_X = 68.62
STRINGS_RIGHT = 55.5
RAIL = 2.0
CAP_SPAN = 3 * CAP_PITCH + CAP_W + 1.2 + 2 * BAND


def left_column(sheet, base):
    vss = Strap(sheet, "VSS", "p", LEFT_X - 0.8, LEFT_X + len(LOGIC) * LOGIC_PITCH, base)
    logic, logic_vdd = draw_logic(sheet, LEFT_X, vss)
    sw_vss, switches, sw_vdd = draw_switches(sheet, LEFT_X, logic_vdd.y1 + 1.0)
    return [vss, logic, logic_vdd, sw_vss, switches, sw_vdd]


def draw_core():
    # The amplifier hangs from the VDD rail and the replica from the
    # amplifier. The capacitor array is centred on the pair's channel, so
    # that the top plates come down short, and the switches and the logic
    # hang under it.
    sheet = Sheet("kudrel_core1")
    width = RIGHT_X + (len(RIGHT_SPINE) - 1) * PITCH + 1.0
    vdd = Strap(sheet, "VDD", "n", 0.0, width, 0.0, RAIL)
    well(sheet, -0.3, -0.3, width + 0.3, RAIL + 0.3)
    amp = draw_amplifier(sheet, AXIS_X, vdd)
    rep, strings_top = draw_replica(sheet, REPLICA_X, amp["bottom"].bottom - 1.2)
    draw_feedforward(sheet, rep["c9"], strings_top)
    vss = Strap(sheet, "VSS", "p", 0.0, width, rep["c9"].bottom - 0.6 - RAIL, RAIL)
    c2 = amp["c2"]
    caps_y = min((c2.top + c2.bottom) / 2 - CAP_SPAN / 2, -0.6 - CAP_SPAN)
    base = caps_y - 1.6 - left_column(Sheet("scratch"), 0.0)[-1].y1
    assert base > strings_top, "left column over the replica strings"
    left = left_column(sheet, base)
    logic_vss, logic, logic_vdd, sw_vss, switches, sw_vdd = left
    sinks = [amp[k] for k in amp if k[0] == "k" and k[1:].isdigit()]
    draw_control_cap(sheet, sinks, logic_vss, base, strings_top)

    # capacitors above the switches, bottom plates down into their channel
    exits, plates, box = draw_caps(sheet, CAPS_X + BAND + 0.6, caps_y + BAND + 0.6)
    for net, x in plates.items():
        y = switches.y[net]
        sheet.box("Metal4", x - TRACK / 2, y - PAD / 2, x + TRACK / 2, box[1] - 1.0 + PAD / 2)
        sheet.via(x, y, "Metal3", "Metal4")
        switches.extend(net, x)
    # top plates: TopMetal1 over the amplifier, down onto the pair's tracks
    for net, (x, y) in exits.items():
        x_drop, y_drop = AXIS_X + TOP_PLATE_DROPS[net], c2.y[net]
        sheet.box("TopMetal1", x - 1.0, y - 0.82, x_drop + 0.82, y + 0.82)
        sheet.box("TopMetal1", x_drop - 0.82, min(y, y_drop) - 0.82,
                  x_drop + 0.82, max(y, y_drop) + 0.82)
        c2.top_drop(net, x_drop)
    band = Channel(sheet, box[1] + BAND / 2 + PITCH / 2, ["VSS"])
    sheet.via(box[2] - BAND / 2, band.y["VSS"], "Metal3", "Metal5")
    band.extend("VSS", box[2] - BAND / 2)

    # spines; between the columns each net has a line for either side, so
    # that tracks coming from the two sides never meet, joined on Metal5
    left_side = left + [band]
    right_side = list(amp.values()) + list(rep.values())
    channels = [vdd, vss] + left_side + right_side
    middle_left = Spine(sheet, MIDDLE_X, MIDDLE_SPINE)
    middle_right = Spine(sheet, middle_left.right + 2 * PITCH, MIDDLE_SPINE)
    spines = [Spine(sheet, 0.6, LEFT_SPINE), middle_left, middle_right,
              Spine(sheet, RIGHT_X, RIGHT_SPINE), Spine(sheet, OUTPUT_X, OUTPUT_SPINE)]
    for spine in spines:
        side = {id(middle_left): [vdd, vss] + left_side,
                id(middle_right): [vdd, vss] + right_side}.get(id(spine), channels)
        for channel in side:
            for net in channel.nets:
                if net in spine.x and (net in channel.span or isinstance(channel, Strap)):
                    spine.link(channel, net)
    for net in MIDDLE_SPINE:
        if net in ("VDD", "VSS") or net not in middle_left.span or net not in middle_right.span:
            continue
        (lo_l, hi_l), (lo_r, hi_r) = middle_left.span[net], middle_right.span[net]
        y = min(max(min(hi_l, hi_r), lo_l), hi_l)
        y = min(max(y, lo_r), hi_r) if lo_r <= hi_l and lo_l <= hi_r else (hi_r if hi_r < lo_l else lo_r)
        x_l, x_r = middle_left.x[net], middle_right.x[net]
        middle_left.reach(net, y)
        middle_right.reach(net, y)
        sheet.via(x_l, y, "Metal4", "Metal5")
        sheet.via(x_r, y, "Metal4", "Metal5")
        sheet.box("Metal5", x_l - PAD / 2, y - PAD / 2, x_r + PAD / 2, y + PAD / 2)

    reached = {}
    for channel in channels:
        for net in channel.nets:
            if net in PORTS and net in channel.span and net not in reached:
                reached[net] = channel
    for net in PORTS:
        if net in ("VDD", "VSS"):
            rail = vdd if net == "VDD" else vss
            sheet.label("Metal3", 1.0, rail.y[net], net)
        elif net in UNUSED_PORTS:
            y = -4.0 - 2.0 * UNUSED_PORTS.index(net)
            sheet.box("Metal3", 0.0, y - TRACK / 2, 2.0, y + TRACK / 2)
            sheet.label("Metal3", 1.0, y, net)
        else:
            for spine in spines:
                if net in spine.x and net in spine.span:
                    sheet.label("Metal4", spine.x[net], spine.span[net][0], net)
                    break
            else:
                channel = reached[net]
                if channel in left_side:
                    channel.extend(net, 0.0)
                x = channel.span[net][0]
                sheet.label("Metal3", x, channel.y[net], net)

    for item in channels + spines:
        item.draw()
    return sheet, channels, spines


# ============================================================================
# Sizes against the schematic
# ============================================================================
# LVS passes a length within 1 %. A 1 % slip moves the output common mode by
# up to 5 mV in a load resistor and about 1 mV in a string resistor
# (estimates), so every drawn size must equal the schematic's exactly.
SCHEMATIC = os.path.join(ROOT, "design", "kudrel_core1.spice")
SIZE_TOLERANCE = 0.001       # um


def schematic_sizes():
    """{instance: (model, w, l, ng)} of the schematic, in um."""
    sizes = {}
    with open(SCHEMATIC) as text:
        lines = logical_lines(text.read())
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        assert all(params[k].endswith("u") for k in ("w", "l")), f"{words[0]}: w and l in um"
        value = {k: float(params[k][:-1]) for k in ("w", "l")}
        sizes[words[0]] = (model, value["w"], value["l"], int(params.get("ng", 1)))
    return sizes


def drawn_sizes():
    """{instance: (model, w, l, ng)} summed over the drawn parts of every table."""
    drawn = {}

    def add(name, model, w, l, ng=1):
        old = drawn.get(name)
        if old:
            assert (old[0], old[2]) == (model, l), f"{name}: parts of unlike devices"
            drawn[name] = (model, old[1] + w, l, old[3] + ng)
        else:
            drawn[name] = (model, w, l, ng)

    mos = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
    for (pn, pw, *_), (nn, nw, *_) in LOGIC:
        add(pn, mos["pmos"], pw, 0.13)
        add(nn, mos["nmos"], nw, 0.13)
    for nn, nw, pn, pw, *_ in SWITCHES:
        add(nn, mos["nmos"], nw, 0.3)
        add(pn, mos["pmos"], pw, 0.3)
    for name, kind, w, l, *_ in TOP_PLATE:
        add(name, mos[kind], w, l)
    for table in (TAILS, SINKS, PAIR, NEUTRAL, LOAD_SWITCHES, [DEGEN_SWITCH],
                  REPLICA_PMOS, REPLICA_NMOS):
        for name, kind, w, l, ng, *_ in table:
            add(name, mos[kind], w, l, ng)
    for name, (model, w, l, *_) in RESISTORS.items():
        add(name, model, w, l)
    for name, model, l, *_ in REPLICA_STRINGS:
        add(name, model, STRING_W, l)
    for name in CAPS:
        add(name, "cap_cmim", CAP_W, CAP_W)
    add("XCFF", "cap_cmim", CFF_W, CFF_W)
    add("XCCTRL", "cap_cmim", CCTRL_W, CCTRL_W)
    return drawn


def check_sizes():
    """Stops the drawing where a drawn device differs from the schematic."""
    want, have = schematic_sizes(), drawn_sizes()
    assert set(want) == set(have), f"drawn and schematic devices differ: {sorted(set(want) ^ set(have))}"
    for name, (model, w, l, ng) in want.items():
        got = have[name]
        assert got[0] == model and got[3] == ng, f"{name}: drawn {got}, schematic {want[name]}"
        assert abs(got[1] - w) < SIZE_TOLERANCE and abs(got[2] - l) < SIZE_TOLERANCE, \
            f"{name}: drawn w={got[1]} l={got[2]}, schematic w={w} l={l}"


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kudrel_core1.gds"
    check_sizes()
    sheet, _, _ = draw_core()
    box = sheet.top.bbox()
    sheet.top.transform(db.Trans(-box.left, -box.bottom))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    sheet.write(path)
    print(f"{path}: kudrel_core1, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
