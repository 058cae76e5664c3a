# ============================================================================
# core1.py  kudrel_core1 layout, drawn with klayout.db
# ============================================================================
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH", f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [f"{KLAYOUT_PATH}/python",
                f"{KLAYOUT_PATH}/python/pycell4klayout-api/source/python"]

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers SG13_dev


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
        self.sheet.box("Metal2", pin.x - DROP / 2, y0 - PAD / 2, pin.x + DROP / 2, y1 + PAD / 2)
        self.sheet.via(pin.x, y, "Metal2", "Metal3")
        self.extend(net, pin.x)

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
        self.sheet.box("Metal2", pin.x - DROP / 2, min(y, pin.y) - PAD / 2,
                       pin.x + DROP / 2, max(y, pin.y) + PAD / 2)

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
    ("XDPA3", 4.0, "XDPA4", 8.0, "VCM",   "BPA", "EC", "ECB"),
    ("XSNB1", 3.0, "XSNB2", 6.0, "VINN",  "BNB", "S",  "SB"),
    ("XDNB1", 4.0, "XDNB2", 8.0, "VREFP", "BNB", "FA", "FAB"),
    ("XDNB3", 4.0, "XDNB4", 8.0, "VCM",   "BNB", "FC", "FCB"),
    ("XSPB1", 3.0, "XSPB2", 6.0, "VINP",  "BPB", "S",  "SB"),
    ("XDPB1", 4.0, "XDPB2", 8.0, "VREFN", "BPB", "FA", "FAB"),
    ("XDPB3", 4.0, "XDPB4", 8.0, "VCM",   "BPB", "FC", "FCB"),
    ("XSNA1", 3.0, "XSNA2", 6.0, "VINN",  "BNA", "S",  "SB"),
    ("XDNA1", 4.0, "XDNA2", 8.0, "VREFN", "BNA", "EA", "EAB"),
    ("XDNA3", 4.0, "XDNA4", 8.0, "VCM",   "BNA", "EC", "ECB"),
]
# middle channel, top down: pmos gates, shared sources and drains, nmos gates
SWITCH_TRACKS = ["SB", "EAB", "ECB", "FAB", "FCB",
                 "VINP", "VINN", "VREFP", "VREFN", "VCM",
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
TAILS = [
    # name   pcell   w      l    ng  x       d     g      s
    ("XMT1", "pmos", 300.0, 1.0, 20, -28.9,  "SP", "VBP", "VDD"),
    ("XMT2", "pmos", 300.0, 1.0, 20,   1.0,  "SN", "VBP", "VDD"),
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
# loads split in series halves, interdigitated P N P N about the
# degeneration string; every stripe hangs from one line
RESISTORS = [
    # name     pcell   w    l       x       top      bottom
    ("dummy",  "rppd", 2.0, 23.585, -22.0,  "VSS",   "VSS"),
    ("XRLP2",  "rppd", 2.0, 22.395, -19.0,  "GLP",   "m2p"),
    ("XRLN2",  "rppd", 2.0, 22.395, -16.0,  "VSS",   "m2n"),
    ("XRLP1",  "rppd", 2.0, 23.585, -13.0,  "VOUTP", "m1p"),
    ("XRLN1",  "rppd", 2.0, 23.585, -10.0,  "GLN",   "m1n"),
    ("XRS1",   "rppd", 1.0, 7.32,   -6.5,   "SP",    "RSM1"),
    ("XRSX",   "rppd", 1.0, 12.48,  -0.5,   "RSM2",  "RSM1"),
    ("XRS2",   "rppd", 1.0, 7.32,    5.5,   "SN",    "RSM2"),
    ("XRLN1",  "rppd", 2.0, 23.585,  8.0,   "VOUTN", "m1n"),
    ("XRLP1",  "rppd", 2.0, 23.585, 11.0,   "GLP",   "m1p"),
    ("XRLN2",  "rppd", 2.0, 22.395, 14.0,   "GLN",   "m2n"),
    ("XRLP2",  "rppd", 2.0, 22.395, 17.0,   "VSS",   "m2p"),
    ("dummy",  "rppd", 2.0, 23.585, 20.0,   "VSS",   "VSS"),
]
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
    ("XSWLP", "nmos", 20.0, 0.13, 4,  -27.0,  "GLP", "SPEED", "VSS"),
    ("XSWLN", "nmos", 20.0, 0.13, 4,   24.66, "GLN", "SPEED", "VSS"),
]
DEGEN_SWITCH = ("XSWS", "pmos", 20.0, 0.13, 4, -1.17, "RSM2", "SPEEDB", "RSM1")
# output sinks in two rows, cross-coupled: row 1 holds XMS1 left, row 2 right
SINKS = [
    # name   pcell   w     l    ng  x       row  d        g
    ("XMS1", "nmos", 26.0, 4.0, 5, -23.2,  1,   "VOUTP", "VCTRL"),
    ("XMS2", "nmos", 26.0, 4.0, 5,   1.0,  1,   "VOUTN", "VCTRL"),
    ("XMS2", "nmos", 26.0, 4.0, 5, -23.2,  2,   "VOUTN", "VCTRL"),
    ("XMS1", "nmos", 26.0, 4.0, 5,   1.0,  2,   "VOUTP", "VCTRL"),
]
# the outputs keep quiet tracks between them
AMP_TRACKS = {
    "c1": ["SP", "VBP", "SN", "VTCM", "SE", "SEB", "VDD", "VSS"],
    "c2": ["TP", "VOUTN", "VOUTP", "TN"],
    "c3": ["VOUTP", "VDD", "SPEED", "GLP", "GLN", "SP", "SN", "RSM2", "VSS", "VOUTN"],
    "c4": ["SPEEDB", "RSM2", "RSM1", "m1p", "m1n", "m2p", "m2n", "VSS"],
    "c5": ["VOUTP", "VDD", "VCTRL", "VOUTN"],
    "c6": ["VSS", "VOUTP", "VCTRL", "VOUTN"],
    "c7": ["VSS", "VDD"],
}


def draw_amplifier(sheet, xc, top, vdd):
    """Rows down from the VDD rail `vdd`, whose lower edge is `top`. Returns
    the channels by name; the last one's bottom is the block's."""
    ch = {}

    # tails, gates down, sources straight up into the rail
    fw = TAILS[0][2] / TAILS[0][4]
    y = top - 0.6 - fw
    c1 = ch["c1"] = Channel(sheet, y - 0.48 - 0.6, AMP_TRACKS["c1"])
    well(sheet, xc - 30.5, y - 0.6, xc + 30.5, top)
    for name, kind, w, l, ng, x, d, g, s in TAILS:
        x = xc + x
        outer = x - 0.45 if x < xc else x + ng * (l + 0.38) + 0.75
        dev = Mos(sheet, kind, w, l, ng, x, y, flip=True, gate_x=outer)
        for pin in dev.s:
            vdd.drop(s, pin)
        for pin in dev.d:
            if abs(pin.x - xc) > 11:
                c1.drop(d, pin)
        c1.drop(g, dev.g)

    # pair: a well a group, tied to its source by a tap above it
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
    longest = max(r[3] for r in RESISTORS)
    c4 = ch["c4"] = Channel(sheet, r_top - longest - 0.61 - 0.6, AMP_TRACKS["c4"])
    for name, kind, w, l, x, a, b in RESISTORS:
        res = Res(sheet, kind, w, l, xc + x, r_top - l)
        c3.drop(a, res.b)
        c4.drop(b, res.a)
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

    # sinks, two rows, a substrate tap under each
    fw = SINKS[0][2] / SINKS[0][4]
    above = c5
    for row, name in ((1, "c6"), (2, "c7")):
        y = above.bottom - 0.6 - 0.48 - fw
        below = ch[name] = Channel(sheet, y - 1.7 - 0.6, AMP_TRACKS[name])
        for dev_name, kind, w, l, ng, x, r, d, g in SINKS:
            if r != row:
                continue
            x = xc + x
            dev = Mos(sheet, kind, w, l, ng, x, y)
            above.drop(g, dev.g)
            for pin in dev.d:
                above.drop(d, pin)
            for pin in dev.s:
                below.drop("VSS", pin)
        below.drop("VSS", tap(sheet, "p", xc - 23.2, y - 1.7, xc + 23.2, y - 0.7))
        above = below
    return ch


# ============================================================================
# Replica bias
# ============================================================================
# Devices to the right under the sinks, the two resistor strings lying to
# the left; every pin reaches the channel between the rows or the one below.
REPLICA_PMOS = [
    # name    pcell   w     l     ng  x      well    d        g         s
    ("XMTR",  "pmos", 30.0, 1.0,  2,  0.0,   "VDD",  "SR",    "VBP",    "VDD"),
    ("XMET",  "pmos", 10.0, 1.0,  1,  4.5,   "VDD",  "EAT",   "VBP",    "VDD"),
    ("XSWR2", "pmos",  8.0, 0.13, 1,  7.7,   "VDD",  "RRM",   "SPEEDB", "RRA"),
    ("XSWC2", "pmos",  8.0, 0.13, 1,  9.9,   "VDD",  "RCM",   "SPEEDB", "RCA"),
    ("XMPR",  "pmos",  4.0, 0.15, 1,  14.0,  "SR",   "VR",    "VTCM",   "SR"),
    ("XMEA",  "pmos",  4.0, 1.0,  1,  19.8,  "EAT",  "EAD",   "RRM",    "EAT"),
    ("XMEB",  "pmos",  4.0, 1.0,  1,  22.8,  "EAT",  "VCTRL", "RCM",    "EAT"),
]
REPLICA_NMOS = [
    # name    pcell   w    l     x      d        g        s
    ("XMSR",  "nmos", 5.2, 4.0,  0.0,   "VR",    "VCTRL", "VSS"),
    ("XMEC",  "nmos", 1.2, 4.0,  5.8,   "EAD",   "EAD",   "VSS"),
    ("XMED",  "nmos", 1.2, 4.0,  11.6,  "VCTRL", "EAD",   "VSS"),
    ("XSWR1", "nmos", 4.0, 0.13, 17.4,  "RRM",   "SPEED", "RRA"),
    ("XSWR3", "nmos", 4.0, 0.13, 19.4,  "RRB",   "SPEED", "VSS"),
    ("XSWC1", "nmos", 4.0, 0.13, 21.4,  "RCM",   "SPEED", "RCA"),
    ("XSWC3", "nmos", 4.0, 0.13, 23.4,  "RCB",   "SPEED", "VSS"),
]
# top down; each string's junctions alternate ends
REPLICA_STRINGS = [
    # name    pcell   l       right    left
    ("XRR1",  "rppd", 60.08, "RRA",   "VR"),
    ("XRR2",  "rppd", 57.06, "RRA",   "RRM"),
    ("XRR3",  "rppd", 60.08, "RRB",   "RRM"),
    ("XRR4",  "rppd", 57.06, "RRB",   "VSS"),
    ("XRC4",  "rppd", 57.06, "RCB",   "VSS"),
    ("XRC3",  "rppd", 60.08, "RCB",   "RCM"),
    ("XRC2",  "rppd", 57.06, "RCA",   "RCM"),
    ("XRC1",  "rppd", 60.08, "RCA",   "VCM"),
]
STRING_W = 0.5
STRING_PITCH = 1.5
REPLICA_TRACKS = {
    "c8": ["VBP", "SPEEDB", "VTCM", "SR", "EAT", "RRM", "RCM", "RRA", "RCA",
           "VR", "EAD", "VCTRL", "SPEED"],
    "c9": ["VSS", "RRB", "RCB", "RRA", "RRM", "RCA", "RCM", "VR", "VCM"],
}


def draw_replica(sheet, x0, above, strings_right):
    """Device rows from x0 below channel `above` (which carries VDD), then
    channel c9; the strings sit on c9 with their right heads at
    x = strings_right."""
    ch = {}

    # pmos row, tops aligned under their well tap, gates down
    top = above.bottom - 0.6 - 1.7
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
            (above if s == "VDD" else c8).drop(s, pin)
        x_lo, x_hi, y_lo = wells.get(bulk, (x, x + dev.width, y))
        wells[bulk] = (min(x_lo, x), max(x_hi, x + dev.width), min(y_lo, y))
    for bulk, (x_lo, x_hi, y_lo) in wells.items():
        if bulk == "VDD":
            well(sheet, x_lo - 1.0, y_lo - 0.4, x_hi + 0.4, top + 2.0)
            above.drop("VDD", tap(sheet, "n", x_lo, top + 0.7, x_hi, top + 1.7))
        else:
            well(sheet, x_lo - 1.0, y_lo - 0.4, x_hi + 1.9, top + 0.4)
            c8.drop(bulk, tap(sheet, "n", x_hi + 0.6, y_lo, x_hi + 1.6, top))

    # nmos row, gates up, a substrate tap below
    tallest = max(r[2] for r in REPLICA_NMOS)
    y = c8.bottom - 0.6 - 0.48 - tallest
    low = []
    for name, kind, w, l, x, d, g, s in REPLICA_NMOS:
        x = x0 + x
        dev = Mos(sheet, kind, w, l, 1, x, y + tallest - w)
        c8.drop(g, dev.g)
        for pin, net in ((dev.d[0], d), (dev.s[0], s)):
            if net in REPLICA_TRACKS["c9"] and net != "VR":
                low.append((net, pin))
            else:
                c8.drop(net, pin)
    x_end = x0 + REPLICA_NMOS[-1][4] + 0.81
    c9 = ch["c9"] = Channel(sheet, y - 1.7 - 0.6, REPLICA_TRACKS["c9"])
    c9.drop("VSS", tap(sheet, "p", x0 - 1.5, y - 1.7, x_end, y - 0.7, pin_x=x0 - 1.0))
    for net, pin in low:
        c9.drop(net, pin)

    # strings: a stripe's heads join its neighbours' through Metal2 jogs to
    # one vertical a net each side, innermost for the lowest stripe
    rows = len(REPLICA_STRINGS)
    y_top = c9.top + 0.6 + 0.7 + (rows - 1) * STRING_PITCH
    strings_top = y_top + STRING_W + 0.6
    pins = {}
    for i, (name, kind, l, right, left) in enumerate(REPLICA_STRINGS):
        res = Res(sheet, kind, STRING_W, l, strings_right, y_top - i * STRING_PITCH, lying=True)
        pins.setdefault(("right", right), []).append(res.a)
        pins.setdefault(("left", left), []).append(res.b)
    longest = max(r[2] for r in REPLICA_STRINGS)
    order = {"right": [], "left": []}
    for side, net in sorted(pins, key=lambda key: pins[key][-1].y):
        order[side].append(net)
    for side, nets in order.items():
        for k, net in enumerate(nets):
            if side == "right":
                x = strings_right + 0.28 + k * 0.7
            else:
                x = strings_right - longest - 0.28 - 0.64 - k * 0.7
            group = pins[(side, net)]
            for pin in group:
                sheet.box("Metal2", min(x, pin.x) - PAD / 2, pin.y - PAD / 2,
                          max(x, pin.x) + PAD / 2, pin.y + PAD / 2)
            c9.drop(net, Pin(x, max(p.y for p in group)))
    return ch, strings_top


# ============================================================================
# Core
# ============================================================================
# Metal4 spines between the blocks, one line a net; every channel that
# carries a spine's net is linked to its line.
LEFT_SPINE = ["EA", "EAB", "EC", "ECB", "FA", "FAB", "FC", "FCB"]
MIDDLE_SPINE = ["VTCM", "SPEED", "SPEEDB", "VCM", "VDD", "VSS"]
RIGHT_SPINE = ["VOUTP", "SP", "SN", "RSM2", "VCTRL", "VBP",
               "VR", "RRA", "RRM", "RCA", "RCM", "VOUTN"]
# ports: on a spine, on a left-column track stretched to the edge, on a
# track's end, or on a stub of their own
PORTS = ["VDD", "VSS", "VINP", "VINN", "VOUTP", "VOUTN", "VREFP", "VREFN", "VCM",
         "S", "SB", "SE", "SEB", "A", "AB", "DP", "DN", "SPEED", "VBP", "VBN", "VTCM"]
UNUSED_PORTS = ["AB", "VBN"]

LEFT_X = 7.5                # logic and switch columns
CAPS_X = 7.0                # capacitor band's left edge
MIDDLE_X = 58.6
AXIS_X = 97.0               # amplifier's differential axis
RIGHT_X = 129.0
REPLICA_X = 78.0
STRINGS_RIGHT = 72.0
RAIL = 2.0
CAP_SPAN = 3 * CAP_PITCH + CAP_W + 1.2 + 2 * BAND


def left_column(sheet, base):
    vss = Strap(sheet, "VSS", "p", LEFT_X - 0.8, LEFT_X + len(LOGIC) * LOGIC_PITCH, base)
    logic, logic_vdd = draw_logic(sheet, LEFT_X, vss)
    sw_vss, switches, sw_vdd = draw_switches(sheet, LEFT_X, logic_vdd.y1 + 1.0)
    return [vss, logic, logic_vdd, sw_vss, switches, sw_vdd]


def draw_core():
    # The amplifier hangs from the VDD rail and the replica from the
    # amplifier; the left column stands on the replica's level. A dry run
    # finds whether the left column needs the amplifier lowered.
    scratch = Sheet("scratch")
    left_height = left_column(scratch, 0.0)[-1].y1 + 0.4 + 1.2 + CAP_SPAN + 0.6
    probe = draw_amplifier(scratch, AXIS_X, 0.0, Strap(scratch, "VDD", "n", 0.0, 1.0, 0.0))
    slack = max(0.0, left_height - (-probe["c7"].top - 0.6))

    sheet = Sheet("kudrel_core1")
    width = RIGHT_X + (len(RIGHT_SPINE) - 1) * PITCH + 1.0
    vdd = Strap(sheet, "VDD", "n", 0.0, width, 0.0, RAIL)
    well(sheet, -0.3, -0.3, width + 0.3, RAIL + 0.3)
    if slack:
        well(sheet, AXIS_X - 30.5, -slack - 0.6, AXIS_X + 30.5, 0.0)
    amp = draw_amplifier(sheet, AXIS_X, -slack, vdd)
    rep, strings_top = draw_replica(sheet, REPLICA_X, amp["c7"], STRINGS_RIGHT)
    vss = Strap(sheet, "VSS", "p", 0.0, width, rep["c9"].bottom - 0.6 - RAIL, RAIL)
    base = amp["c7"].top + 0.6
    assert base > strings_top, "left column over the replica strings"
    left = left_column(sheet, base)
    logic_vss, logic, logic_vdd, sw_vss, switches, sw_vdd = left

    # capacitors under the VDD rail, bottom plates down into the switches' channel
    caps_y = -0.6 - CAP_SPAN
    exits, plates, box = draw_caps(sheet, CAPS_X + BAND + 0.6, caps_y + BAND + 0.6)
    for net, x in plates.items():
        y = switches.y[net]
        sheet.box("Metal4", x - TRACK / 2, y - PAD / 2, x + TRACK / 2, box[1] - 1.0 + PAD / 2)
        sheet.via(x, y, "Metal3", "Metal4")
        switches.extend(net, x)
    # top plates: TopMetal1 over the amplifier, down onto the pair's tracks
    c2 = amp["c2"]
    for net, (x, y) in exits.items():
        x_drop, y_drop = AXIS_X + TOP_PLATE_DROPS[net], c2.y[net]
        sheet.box("TopMetal1", x - 1.0, y - 0.82, x_drop + 0.82, y + 0.82)
        sheet.box("TopMetal1", x_drop - 0.82, min(y, y_drop) - 0.82,
                  x_drop + 0.82, max(y, y_drop) + 0.82)
        sheet.square("TopVia1", x_drop, y_drop, 0.42)
        sheet.square("Metal5", x_drop, y_drop, 0.62)
        sheet.via(x_drop, y_drop, "Metal3", "Metal5")
        c2.extend(net, x_drop)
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
              Spine(sheet, RIGHT_X, RIGHT_SPINE)]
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


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kudrel_core1.gds"
    sheet, _, _ = draw_core()
    box = sheet.top.bbox()
    sheet.top.transform(db.Trans(-box.left, -box.bottom))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    sheet.write(path)
    print(f"{path}: kudrel_core1, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
