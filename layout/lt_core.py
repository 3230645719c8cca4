#!/usr/bin/env python3
# =============================================================================
# lt_core.py   Layout of the lumtick integrator core
# =============================================================================

import argparse
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "lt_core.spice")
GDS = os.path.join(ROOT, "build", "gds", "lt_core.gds")

# =============================================================================
# Device sizes
# =============================================================================
# Total W and L in um as in the schematic, and the finger count. Every
# finger of a device has W / fingers.

MOS = {
    # OTA bias, pair, loads and bleeders
    "xmob":  (10.0,  2.0,  2),
    "xmot":  (40.0,  2.0,  8),
    "xmo1":  (20.0,  0.5,  4),
    "xmo2":  (20.0,  0.5,  4),
    "xmo3":  (22.0,  1.0,  4),
    "xmo4":  (22.0,  1.0,  4),
    "xmo9":  ( 2.0,  2.0,  2),
    "xmo10": ( 2.0,  2.0,  2),
    # OTA output stage
    "xmo5":  (60.0,  1.0,  8),
    "xmo6":  (60.0,  1.0,  8),
    "xmo7":  (60.0,  2.0,  8),
    "xmo8":  (60.0,  2.0,  8),
    # OTA power-down
    "xpob":  ( 0.42, 2.0,  1),
    "xpou1": ( 0.42, 2.0,  1),
    "xpou2": ( 0.42, 2.0,  1),
    # Wake-up pull-down
    "xms1":  ( 1.0,  1.0,  1),
    "xms2":  ( 0.42, 8.0,  1),
    "xms3":  ( 0.42, 1.0,  1),
    "xms4":  ( 1.0,  0.5,  1),
    "xms5":  ( 1.0,  0.5,  1),
    "xms6":  (10.0,  2.0,  2),
    "xms7":  (10.0,  2.0,  2),
    # CMFB error amplifier
    "xmcb":  (10.0,  2.0,  2),
    "xmct":  (20.0,  2.0,  4),
    "xmc1":  (10.0,  0.5,  4),
    "xmc2":  (10.0,  0.5,  4),
    # Diodes in 5 um fingers, the model bin of the 5.5 um OTA load fingers
    # that they mirror. In 2.5 um fingers the mirror ratio moved and the
    # output common mode sat 17 mV high.
    "xmc3":  (10.0,  1.0,  2),
    "xmc4":  (10.0,  1.0,  2),
    # Plate-level buffer
    "xmf1":  (10.0,  0.5,  4),
    "xmf2":  (10.0,  0.5,  4),
    "xmf3":  (10.0,  1.0,  2),
    "xmf4":  (10.0,  1.0,  2),
    "xmf5":  (30.0,  2.0,  6),
    # CMFB power-down
    "xpcb":  ( 0.42, 2.0,  1),
    "xpcu1": ( 0.42, 2.0,  1),
    "xpcu2": ( 0.42, 2.0,  1),
    "xpcu3": ( 0.42, 2.0,  1),
}

# Poly resistors: drawn length of one straight strip and the number of
# strips that make one schematic segment. The input strips take their width
# from the schematic and their length from input_strip() below. The others
# are 1 um wide.
RESISTOR_W   = 1.0
INPUT_SPLIT  = 4            # xrn*, xrp*
SENSE_STRIP  = 192.5        # xrsp*, xrsn*, 770 um in four strips
SENSE_SPLIT  = 4
RZ_STRIP     = 18.0
RESET_STRIP  = 12.0

# res_high_po model at tt, sizes in um
POLY_RSH     = 325.0        # body, Ohm per square of w + POLY_DW
POLY_DW      = -0.001
POLY_DL      = 0.247
POLY_HEAD    = 345.83       # one head per device, Ohm um over w + POLY_DW + POLY_HEAD_DW
POLY_HEAD_DW = 0.1558

# Bank unit, capm side in um. The other MIM capacitors take their size
# from the schematic.
UNIT_CAP     = 10.0

# =============================================================================
# Placement plan
# =============================================================================
# One MOS row, the NMOS and then the PMOS in one n-well, under a channel of
# met2 tracks, one track a net. Device terminals rise to the channel on met1.
# Above the channel sit the capacitor array with its top-plate buses, the
# input resistors, the sense resistors and the other passives, and they reach
# the channel on met3.
#
# MOS groups, left to right. A pair shares one diffusion as AABBBBAA repeated
# (AABB for two fingers each), every run of fingers around its own drain, so
# that both devices have one centroid. Pairs take an even finger count and
# get a shorted dummy finger at both ends.

NMOS_GROUPS = [
    ("xmob",), ("xmot",), ("xmo1", "xmo2"), ("xmo9", "xmo10"), ("xmo7", "xmo8"),
    ("xms6", "xms7"), ("xms4",), ("xms5",), ("xms1",), ("xms3",), ("xpob",),
    ("xmcb",), ("xmct",), ("xmc1", "xmc2"), ("xmf1", "xmf2"), ("xmf5",), ("xpcb",),
]

PMOS_GROUPS = [
    ("xmo3", "xmo4"), ("xmo5", "xmo6"), ("xpou1",), ("xpou2",), ("xms2",),
    ("xmc3", "xmc4"), ("xmf3", "xmf4"), ("xpcu1",), ("xpcu2",), ("xpcu3",),
]

# Channel tracks, bottom to top. Quiet bias and enable tracks stand between
# the outputs and the virtual grounds, because a track next to the wrong
# virtual ground acts as feedback capacitance of the wrong sign.
TRACKS = ["vss", "en", "enb", "otail", "ctail", "btail", "cmout", "dref",
          "bx", "d1", "d2", "z1", "z2", "oap", "oan", "sx", "kp", "kn",
          "scm", "vcmb", "vdda", "op", "ibota", "vgp", "ibcm", "vgn", "vcm",
          "on"]

# Capacitor array, 13 x 11 units inside a ring of dummies. The plan's centre
# is the array's centre. Fx is the fixed part Cf, 0x to 4x the bits b0 to b4,
# + the p side (bottom plate vgp) and - the n side (bottom plate vgn), -- a
# dummy. The p side holds quadrants I and III and the n side their mirror
# images, so every group except the single b0 units is point-symmetric about
# the centre. b0p and b0n sit one row above and below it.
ARRAY_PLAN = """
4- F- 3- F- 4- F- -- F+ 4+ F+ 3+ F+ 4+
F- 4- F- 2- F- 4- F- 4+ F+ 2+ F+ 4+ F+
3- F- 4- F- 3- F- -- F+ 3+ F+ 4+ F+ 3+
F- 3- F- 1- F- 4- -- 4+ F+ 1+ F+ 3+ F+
4- F- 2- F- 4- F- 0+ F+ 4+ F+ 2+ F+ 4+
-- -- F+ F- F+ F+ -- F- F- F+ F+ -- --
4+ F+ 2+ F+ 4+ F+ 0- F- 4- F- 2- F- 4-
F+ 3+ F+ 1+ F+ 4+ -- 4- F- 1- F- 3- F-
3+ F+ 4+ F+ 3+ F+ -- F- 3- F- 4- F- 3-
F+ 4+ F+ 2+ F+ 4+ F- 4- F- 2- F- 4- F-
4+ F+ 3+ F+ 4+ F+ -- F- 4- F- 3- F- 4-
"""

# Top-plate buses under the array, top to bottom
TOP_BUSES = ["b4p", "b3p", "b2p", "b1p", "b0p", "b4n", "b3n", "b2n", "b1n",
             "b0n", "op", "on"]

# Input resistors: an chain (n) and ap chain (p) in n p p n groups, so both
# chains share one centroid, dummies at both edges. Sense resistors likewise,
# op chain and on chain.
INPUT_ORDER = ["dummy"] + ["n", "p", "p", "n"] * (2 * INPUT_SPLIT) + ["dummy"]
SENSE_ORDER = ["dummy"] + ["p", "n", "n", "p"] * (2 * SENSE_SPLIT) + ["dummy"]

PORTS = ("an ap vgp vgn op on oap oan qp qn b4p b3p b2p b1p b0p b4n b3n b2n "
         "b1n b0n vcm vcmb ibota ibcm en enb vdda vss").split()

# =============================================================================
# Layers and rules
# =============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20),
    "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
}

# cut: size, lower layer and enclosure, upper layer and enclosure
CUTS = {
    "mcon": (0.17, "li",   0.08,  "met1", 0.07),
    "via1": (0.15, "met1", 0.085, "met2", 0.085),
    "via2": (0.20, "met2", 0.085, "met3", 0.15),
    "via3": (0.20, "met3", 0.15,  "met4", 0.15),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

SD         = 0.56       # source or drain strip between two gates
ENDCAP     = 0.13
BAR_GAP    = 0.40       # diffusion edge to gate bar
BAR        = 0.35
DUMMY_GAP  = 0.30       # diffusion edge to dummy poly
STRIPE     = 0.30       # met1 terminal stripe
TRACK      = 0.30       # met2 channel track
TRACK_SPACE = 0.30
SUPPLY_TRACK = 1.5      # vss and vdda
RISER      = 0.40       # met3 riser
HEAD       = 2.08       # resistor head beyond the polyres marker
STRIP_GAP  = 1.0        # poly between the strips of a block
SLOT       = 0.19       # head licon, 0.19 x 2.0 um
SLOT_PITCH = 0.71       # head licons across a wide strip, 0.52 apart as Magic draws them

UNIT_PITCH_X = 12.0
UNIT_PITCH_Y = 13.2
PLATE_MARGIN = 0.5      # met3 around capm, sides and top
PLATE_FOOT   = 1.8      # met3 tab below capm, carries the via to the row tracks
TAB_X        = 9.0      # tab centre, clear of the top-plate tracks


def grid(value):
    return round(value * 200) * 5


# =============================================================================
# Drawing primitives
# =============================================================================

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("lt_core")
        self.index = {name: self.layout.layer(*gds) for name, gds in LAYERS.items()}
        self.verticals = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.square(layer + ".pin", x, y, 0.3)
        trans = db.Trans(grid(x), grid(y))
        self.cell.shapes(self.index[layer + ".pin"]).insert(db.Text(text, trans))

    def vertical(self, layer, x, y1, y2, width, net):
        """Straight vertical wire, kept for the crossing check"""
        self.box(layer, x - width / 2, y1, x + width / 2, y2)
        self.verticals.append((layer, x, min(y1, y2), max(y1, y2), width, net))

    def horizontal(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def check_verticals(self):
        spacing = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
        wires = sorted(self.verticals, key=lambda wire: wire[1])
        for i, a in enumerate(wires):
            for b in wires[i + 1:]:
                if b[1] - a[1] > 5:
                    break
                if a[0] != b[0] or a[5] == b[5]:
                    continue
                apart = abs(a[1] - b[1]) - (a[4] + b[4]) / 2
                if apart < spacing[a[0]] and a[2] < b[3] + 0.3 and b[2] < a[3] + 0.3:
                    raise RuntimeError("crossing %s wires %s and %s at x = %.3f"
                                       % (a[0], a[5], b[5], a[1]))


def via(c, cut, x, y):
    size, lower, lower_enclosure, upper, upper_enclosure = CUTS[cut]
    c.square(cut, x, y, size)
    c.square(lower, x, y, size + 2 * lower_enclosure)
    c.square(upper, x, y, size + 2 * upper_enclosure)


def stack(c, x, y, bottom, top):
    for level in METALS[METALS.index(bottom):METALS.index(top)]:
        via(c, CUT_ABOVE[level], x, y)


def poly_contact(c, x, y):
    c.square("licon", x, y, 0.17)
    c.square("npc", x, y, 0.37)
    via(c, "mcon", x, y)


# =============================================================================
# Schematic
# =============================================================================

class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params


def read_schematic():
    devices = {}
    lines = []
    for raw in open(SCHEMATIC):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = Device(words[0].lower(), plain[:-1], plain[-1],
                                           {k: float(v) for k, v in params.items()})
    return devices


# =============================================================================
# MOS
# =============================================================================

class Mos:
    def __init__(self, device):
        self.name = device.name
        self.drain, self.gate, self.source, self.body = device.nets
        self.kind = "p" if "pfet" in device.model else "n"
        self.lvt = device.model.endswith("_lvt")
        self.w, self.l, self.fingers = MOS[device.name]
        assert abs(device.params["w"] - self.w) < 1e-6, device.name + ": W differs from the schematic"
        assert abs(device.params["l"] - self.l) < 1e-6, device.name + ": L differs from the schematic"
        self.finger_w = self.w / self.fingers


def contact_column(c, x, y1, y2):
    """Licons, li, mcons and the foot of a met1 stripe on one diffusion strip"""
    count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = 0.17 + (count - 1) * 0.34
    start = y1 + (y2 - y1 - span) / 2
    for k in range(count):
        c.square("licon", x, start + 0.085 + k * 0.34, 0.17)
    li_low, li_high = start - 0.08, start + span + 0.08
    if li_high - li_low < 0.42:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - 0.21, middle + 0.21
    c.box("li", x - 0.085, li_low, x + 0.085, li_high)
    count = max(1, int((span - 0.17) / 0.36 + 1e-9) + 1)
    mspan = 0.17 + (count - 1) * 0.36
    mstart = start + (span - mspan) / 2
    for k in range(count):
        c.square("mcon", x, mstart + 0.085 + k * 0.36, 0.17)
    return mstart - 0.07


def finger_pattern(group, devices):
    fingers = devices[group[0]].fingers
    if len(group) == 1:
        return "A" * fingers
    assert fingers % 2 == 0 and devices[group[1]].fingers == fingers, group
    return "AABBBBAA" * (fingers // 4) + "AABB" * (fingers % 4 // 2)


def mos_group(c, x0, group, devices):
    """Fingers of one or two devices on one diffusion. A pair gets a dummy
    finger at each end with its gate and both sides on the end strip's net,
    so that LVS drops it as shorted. Other groups get dummy poly one gap
    outside the diffusion."""
    mos = [devices[group["AB".index(ch)]] for ch in finger_pattern(group, devices)]
    first = mos[0]
    for m in mos:
        assert (m.kind, m.lvt, m.l, m.finger_w) == (first.kind, first.lvt, first.l, first.finger_w)
    wf, l = first.finger_w, first.l
    pitch = SD + l

    # source and drain sequence
    strips = [first.source]
    for m in mos:
        if strips[-1] == m.source:
            strips.append(m.drain)
        elif strips[-1] == m.drain:
            strips.append(m.source)
        else:
            raise RuntimeError("%s shares no diffusion with its neighbour" % m.name)
    paired = len(group) > 1
    if paired:
        mos = [None] + mos + [None]
        strips = [strips[0]] + strips + [strips[-1]]

    x1 = x0 + len(mos) * pitch + SD
    c.box("diff", x0, 0, x1, wf)
    c.box("nsdm" if first.kind == "n" else "psdm", x0 - 0.125, -0.125, x1 + 0.125, wf + 0.125)
    if first.lvt:
        c.box("lvtn", x0 - 0.18, -0.18, x1 + 0.18, wf + 0.18)

    terminals = []
    for k, net in enumerate(strips):
        x = x0 + k * pitch + SD / 2
        terminals.append((x, contact_column(c, x, 0, wf), net))

    # gates: the first device's gate net on the top bar, another below
    top_net = first.gate
    bars = {}
    for k, m in enumerate(mos):
        gx = x0 + SD + k * pitch
        if m is None:
            y = -(BAR_GAP + BAR / 2)
            c.box("poly", gx, y - BAR / 2, gx + l, wf + ENDCAP)
            poly_contact(c, gx + l / 2, y)
            if strips[0] in ("vss", "vdda"):
                c.box("met1", gx + l / 2 - 0.155, -1.5, gx + l / 2 + 0.155, y)
            else:
                terminals.append((gx + l / 2, y - 0.155, strips[0]))
            continue
        top = m.gate == top_net
        low = -ENDCAP if top else -(BAR_GAP + BAR)
        high = wf + BAR_GAP + BAR if top else wf + ENDCAP
        c.box("poly", gx, low, gx + l, high)
        bars.setdefault((m.gate, top), []).append(gx)
    for (net, top), gates in bars.items():
        y = wf + BAR_GAP + BAR / 2 if top else -(BAR_GAP + BAR / 2)
        c.box("poly", gates[0], y - BAR / 2, gates[-1] + l, y + BAR / 2)
        x = gates[len(gates) // 2] + l / 2
        poly_contact(c, x, y)
        terminals.append((x, y - 0.155, net))

    if not paired:
        for x in (x0 - DUMMY_GAP - l, x1 + DUMMY_GAP):
            c.box("poly", x, -ENDCAP, x + l, wf + ENDCAP)
    return x1, terminals, wf + BAR_GAP + BAR


def tap_strip(c, x1, x2, kind, net):
    """Substrate or well tap under a section, with its met1 rail"""
    y1, y2 = -1.75, -1.30
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    x = x1 + 0.255
    while x + 0.085 <= x2 - 0.17:
        c.square("licon", x, (y1 + y2) / 2, 0.17)
        x += 0.34
    c.box("li", x1 + 0.09, -1.69, x2 - 0.09, -1.36)
    x = x1 + 0.35
    while x + 0.085 <= x2 - 0.3:
        c.square("mcon", x, (y1 + y2) / 2, 0.17)
        x += 0.38
    c.box("met1", x1 + 0.2, -1.72, x2 - 0.2, -1.33)
    return (x1 + 0.4, -1.6, net)


def mos_row(c, devices):
    terminals = []
    x = 0.0
    tops = []
    previous_l = 0.0

    def place(groups, x, previous_l):
        start = None
        for group in groups:
            l = devices[group[0]].l
            x += previous_l + l + 1.6
            if start is None:
                start = x
            x, found, top = mos_group(c, x, group, devices)
            terminals.extend(found)
            tops.append(top)
            previous_l = l
        return start, x, previous_l

    n_start, n_end, previous_l = place(NMOS_GROUPS, x, previous_l)
    terminals.append(tap_strip(c, n_start - 2.0, n_end + 1.5, "p", "vss"))
    p_start, p_end, _ = place(PMOS_GROUPS, n_end + 4.0, previous_l)
    well_top = max(devices[group[0]].finger_w for group in PMOS_GROUPS) + 0.6
    c.box("nwell", p_start - 2.5, -2.4, p_end + 3.0, well_top)
    terminals.append(tap_strip(c, p_start - 2.0, p_end + 2.0, "n", "vdda"))
    return terminals, max(tops)


# =============================================================================
# Resistors
# =============================================================================

def resistor_strip(c, x, y, length, width=RESISTOR_W):
    """Straight res_high_po strip, polyres from y to y + length, heads on met1"""
    half = width / 2
    c.box("poly", x - half, y - HEAD, x + half, y + length + HEAD)
    c.box("polyres", x - half, y, x + half, y + length)
    slots = int((width - 2 * 0.08 - SLOT) / SLOT_PITCH + 1e-9) + 1
    edge = (slots - 1) * SLOT_PITCH / 2
    for low in (y - 2.0, y + length):
        for k in range(slots):
            sx = x - edge + k * SLOT_PITCH
            c.box("licon", sx - SLOT / 2, low, sx + SLOT / 2, low + 2.0)
            for j in range(5):
                c.square("mcon", sx, low + 0.2 + j * 0.4, 0.17)
        c.box("li", x - edge - 0.175, low - 0.08, x + edge + 0.175, low + 2.08)
        c.box("met1", x - edge - 0.25, low - 0.08, x + edge + 0.25, low + 2.08)
    return (y - 1.0, y + length + 1.0)


def input_strip(device):
    """Strip length of one input segment in INPUT_SPLIT strips. Each drawn
    strip brings its own head and the model's length correction, so the
    strips are shortened until their sum matches the schematic segment at
    the kit's nominal sheet resistance."""
    weff = device.params["w"] + POLY_DW
    head = POLY_HEAD / (weff + POLY_HEAD_DW)
    segment = head + POLY_RSH * (device.params["l"] + POLY_DL) / weff
    body = (segment - INPUT_SPLIT * head) * weff / POLY_RSH
    return round((body / INPUT_SPLIT - POLY_DL) * 200) / 200


def resistor_implants(c, x1, x2, y1, y2):
    """Implants of a group of strips, x and y span the poly"""
    c.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    c.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    c.box("rpm", x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)


def resistor_block(c, x0, y0, length, width, order, chains):
    """Interleaved strips. chains: {key: (nodes, jumper metal)}, strip k of a
    chain runs from nodes[k] to nodes[k + 1]. Returns the end heads."""
    ends = []
    heads = {key: [] for key in chains}
    pitch = width + STRIP_GAP
    for k, key in enumerate(order):
        x = x0 + k * pitch
        bottom, top = resistor_strip(c, x, y0, length, width)
        if key == "dummy":
            c.box("met1", x - 0.25, bottom, x + 0.25, top)
            ends.append((x, bottom, "vss"))
            continue
        heads[key].append(x)
    resistor_implants(c, x0 - width / 2, x0 + (len(order) - 1) * pitch + width / 2,
                      y0 - HEAD, y0 + length + HEAD)

    for key, (nodes, metal) in chains.items():
        xs = heads[key]
        assert len(xs) == len(nodes) - 1
        for k in range(len(xs) - 1):
            at_top = k % 2 == 0
            y = y0 + length + 1.0 if at_top else y0 - 1.0
            if metal == "met1":
                jumper = y + 1.7 if at_top else y - 1.7
                for x in (xs[k], xs[k + 1]):
                    c.box("met1", x - 0.25, y, x + 0.25, jumper)
                c.box("met1", xs[k] - 0.25, jumper - 0.2, xs[k + 1] + 0.25, jumper + 0.2)
            else:
                for x in (xs[k], xs[k + 1]):
                    via(c, "via1", x, y)
                c.box("met2", xs[k], y - 0.2, xs[k + 1], y + 0.2)
        assert len(xs) % 2 == 0, "a chain ends at the bottom heads"
        ends.append((xs[0], y0 - 1.0, nodes[0]))
        ends.append((xs[-1], y0 - 1.0, nodes[-1]))
    return ends


# =============================================================================
# MIM capacitors
# =============================================================================

def via3_grid(c, x1, y1, x2, y2, pitch=1.0):
    nx = int((x2 - x1 - 0.68) / pitch) + 1
    ny = int((y2 - y1 - 0.68) / pitch) + 1
    ox = x1 + (x2 - x1 - (nx - 1) * pitch) / 2
    oy = y1 + (y2 - y1 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            c.square("via3", ox + i * pitch, oy + j * pitch, 0.2)


def mim_cap(c, x, y, side):
    """One MIM capacitor, capm from (x, y). Returns a point on the bottom
    plate and the top plate's met3 landing, both at the cap's lower side."""
    c.box("capm", x, y, x + side, y + side)
    c.box("met3", x - PLATE_MARGIN, y - PLATE_MARGIN, x + side + PLATE_MARGIN, y + side + PLATE_MARGIN)
    via3_grid(c, x, y, x + side, y + side)
    c.box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    landing = (x + side + 2.2, y + 0.5)
    c.box("met4", x + side - 1.0, landing[1] - 0.3, landing[0] + 0.25, landing[1] + 0.3)
    via(c, "via3", *landing)
    return (x + 1.0, y - 0.2), landing


# =============================================================================
# Capacitor array
# =============================================================================

def mim_unit(c, x, y):
    """One bank unit: capm from (x, y), met3 plate with a tab for its via"""
    c.box("capm", x, y, x + UNIT_CAP, y + UNIT_CAP)
    c.box("met3", x - PLATE_MARGIN, y - PLATE_MARGIN, x + UNIT_CAP + PLATE_MARGIN, y + UNIT_CAP + PLATE_MARGIN)
    c.box("met3", x + TAB_X - 0.5, y - PLATE_FOOT, x + TAB_X + 0.5, y)


def read_plan():
    rows = [line.split() for line in ARRAY_PLAN.strip().splitlines()]
    plan = {}
    height, width = len(rows), len(rows[0])
    for r, row in enumerate(rows):
        assert len(row) == width
        for col, code in enumerate(row):
            plan[(col - width // 2, height // 2 - r)] = code
    return plan, width, height


def plan_net(code):
    if code == "--":
        return None, "vss"
    side = "p" if code[1] == "+" else "n"
    top = ("o" + side) if code[0] == "F" else ("b%s%s" % (code[0], side))
    return top, "vg" + side


def check_plan(plan, devices):
    groups = {}
    for place, code in plan.items():
        groups.setdefault(code, []).append(place)
    for code, places in groups.items():
        top, bottom = plan_net(code)
        if top is None:
            continue
        units = [d for d in devices.values() if d.model.endswith("cap_mim_m3_1")
                 and d.nets == [top, bottom] and d.params["w"] == UNIT_CAP]
        assert len(units) == len(places), (code, len(units), len(places))
        if code[0] != "0":
            assert sum(p[0] for p in places) == 0 and sum(p[1] for p in places) == 0, code


def cap_array(c, x0, y0, devices):
    """Array with its dummy ring, capm of the lower left ring unit at (x0, y0).
    Returns the vertical connections that leave it downwards."""
    plan, width, height = read_plan()
    check_plan(plan, devices)
    cols, rows = width + 2, height + 2

    def origin(col, row):
        return x0 + col * UNIT_PITCH_X, y0 + row * UNIT_PITCH_Y

    def code_at(col, row):
        return plan.get((col - cols // 2, row - rows // 2), "--")

    left = x0 - PLATE_MARGIN
    right = x0 + (cols - 1) * UNIT_PITCH_X + UNIT_CAP + PLATE_MARGIN
    bottom = y0 - PLATE_FOOT
    row_track = {"vgp": -0.45, "vgn": -0.95, "vss": -1.45}
    vgp_bus, vgn_bus = left - 2.5, right + 2.5

    # units and bottom plates
    column_nets = {col: {} for col in range(cols)}
    for col in range(cols):
        for row in range(rows):
            ux, uy = origin(col, row)
            ring = col in (0, cols - 1) or row in (0, rows - 1)
            top, plate = plan_net(code_at(col, row))
            mim_unit(c, ux, uy)
            if top is None:
                # dummy: top plate tied to its own bottom plate
                via(c, "via3", ux + TAB_X, uy + 0.6)
                via(c, "via3", ux + TAB_X, uy - 0.75)
                c.box("met4", ux + TAB_X - 0.25, uy - 1.0, ux + TAB_X + 0.25, uy + 0.85)
            else:
                column_nets[col].setdefault(top, []).append(row)
            if not ring:
                c.square("via2", ux + TAB_X, uy + row_track[plate], 0.2)
    # merged ring
    for col in range(cols - 1):
        for row in (0, rows - 1):
            ux, uy = origin(col, row)
            c.box("met3", ux + UNIT_CAP, uy - PLATE_MARGIN, ux + UNIT_PITCH_X, uy + UNIT_CAP + PLATE_MARGIN)
    for row in range(rows - 1):
        for col in (0, cols - 1):
            ux, uy = origin(col, row)
            c.box("met3", ux - PLATE_MARGIN, uy + UNIT_CAP, ux + UNIT_CAP + PLATE_MARGIN,
                  uy + UNIT_PITCH_Y)

    # bottom-plate row tracks on met2
    for row in range(1, rows - 1):
        uy = origin(0, row)[1]
        vias = {"vgp": [], "vgn": [], "vss": []}
        for col in range(1, cols - 1):
            vias[plan_net(code_at(col, row))[1]].append(origin(col, row)[0] + TAB_X)
        y = uy + row_track["vgp"]
        c.horizontal("met2", y, vgp_bus, max(vias["vgp"]) + 0.3, TRACK)
        y = uy + row_track["vgn"]
        c.horizontal("met2", y, min(vias["vgn"]) - 0.3, vgn_bus, TRACK)
        # inner dummies reach the ring on the nearer side
        y = uy + row_track["vss"]
        middle = origin(cols // 2, row)[0] + TAB_X
        ring_left = x0 + TAB_X
        ring_right = origin(cols - 1, row)[0] + TAB_X
        left_dummies = [x for x in vias["vss"] if x <= middle]
        right_dummies = [x for x in vias["vss"] if x > middle]
        if left_dummies:
            c.horizontal("met2", y, ring_left - 0.3, max(left_dummies) + 0.3, TRACK)
            c.square("via2", ring_left, y, 0.2)
        if right_dummies:
            c.horizontal("met2", y, min(right_dummies) - 0.3, ring_right + 0.3, TRACK)
            c.square("via2", ring_right, y, 0.2)

    # top-plate buses on met3 and column tracks on met4
    bus_y = {}
    for k, net in enumerate(TOP_BUSES):
        bus_y[net] = bottom - 2.7 - k * 1.5
        c.horizontal("met3", bus_y[net], left, right, 0.8)
        if net in PORTS:
            c.label("met3", left + 0.5, bus_y[net], net)
    # Every track runs the full height of the active rows, so that it passes
    # over as many p-side as n-side plate edges and each bit couples alike to
    # both virtual grounds. The outputs take the outer tracks of a column,
    # away from each other.
    order = {net: k for k, net in enumerate(["op"] + TOP_BUSES[:-2] + ["on"])}
    track_top = origin(0, rows - 2)[1] + 6.0
    for col in range(cols):
        ux = origin(col, 0)[0]
        nets = sorted(column_nets[col], key=order.get)
        pitch = min(1.3, 6.5 / max(1, len(nets) - 1))
        for k, net in enumerate(nets):
            x = ux + 1.7 + k * pitch
            c.vertical("met4", x, bus_y[net] - 0.25, track_top, 0.4, net)
            c.square("via3", x, bus_y[net], 0.2)
            for row in column_nets[col][net]:
                uy = origin(col, row)[1]
                for dy in (4.4, 5.0, 5.6):
                    c.square("via3", x, uy + dy, 0.2)

    # ways down to the channel, on met2 under the buses
    lowest = bus_y[TOP_BUSES[-1]] - 1.5
    top_y = origin(0, rows - 1)[1] + UNIT_CAP / 2
    c.vertical("met2", vgp_bus, lowest, top_y, 1.0, "vgp")
    c.vertical("met2", vgn_bus, lowest, top_y, 1.0, "vgn")
    down = [(vgp_bus, "vgp"), (vgn_bus, "vgn")]
    ring_via = (x0 + TAB_X, y0 + row_track["vss"])
    c.square("via2", *ring_via, 0.2)
    c.vertical("met2", ring_via[0], lowest, ring_via[1] + 0.2, TRACK + 0.2, "vss")
    down.append((ring_via[0], "vss"))
    for k, net in enumerate(("op", "on")):
        x = origin(1 + k, 0)[0] + UNIT_CAP / 2
        via(c, "via2", x, bus_y[net])
        c.vertical("met2", x, lowest, bus_y[net], TRACK + 0.1, net)
        down.append((x, net))
    for x, net in down:
        via(c, "via2", x, lowest)
    return down, lowest, right + 3.5


# =============================================================================
# Core
# =============================================================================

def build():
    devices = read_schematic()
    mos = {name: Mos(devices[name]) for name in MOS}
    c = Canvas()

    # MOS row and its terminals
    terminals, row_top = mos_row(c, mos)
    track_y, width = {}, {}
    y = row_top + 1.2
    for net in TRACKS:
        width[net] = SUPPLY_TRACK if net in ("vss", "vdda") else TRACK
        track_y[net] = y + width[net] / 2
        y += width[net] + TRACK_SPACE
    channel_top = y
    down = []       # met3 risers from above: (x, y, net)

    # capacitor array above the channel
    array_x, array_y = 4.0, channel_top + 5.0 + PLATE_FOOT + 2.7 + len(TOP_BUSES) * 1.5
    found, lowest, array_right = cap_array(c, array_x, array_y, devices)
    for x, net in found:
        down.append((x, lowest, net))

    # input and sense resistors, right of the array
    base = channel_top + 6.0 + HEAD
    input_x = array_right + 4.0
    segments = 4 * INPUT_SPLIT
    segment = devices["xrn1"]
    for name in ("xrn2", "xrn3", "xrn4", "xrp1", "xrp2", "xrp3", "xrp4"):
        assert devices[name].params == segment.params, name + ": input segments differ"
    input_w = segment.params["w"]
    # The chains start at the virtual grounds, on the block's left edge, so
    # that the vgp and vgn tracks stop short of the outputs' tracks. Every um
    # that they run beside op and on adds feedback capacitance.
    ends = resistor_block(c, input_x, base, input_strip(segment), input_w, INPUT_ORDER, {
        "n": (["vgp"] + [None] * (segments - 1) + ["an"], "met1"),
        "p": (["vgn"] + [None] * (segments - 1) + ["ap"], "met2")})
    sense_x = input_x + len(INPUT_ORDER) * (input_w + STRIP_GAP) + 4.0
    segments = 4 * SENSE_SPLIT
    ends += resistor_block(c, sense_x, base, SENSE_STRIP, RESISTOR_W, SENSE_ORDER, {
        "p": (["op"] + [None] * (segments - 1) + ["scm"], "met1"),
        "n": (["on"] + [None] * (segments - 1) + ["scm"], "met2")})
    for x, y, net in ends:
        if net in ("an", "ap"):
            c.label("met1", x, y, net)
        else:
            stack(c, x, y, "met1", "met3")
            down.append((x, y, net))

    # compensation, sense, buffer and reset passives, right of the resistors
    x = sense_x + len(SENSE_ORDER) * (RESISTOR_W + STRIP_GAP) + 4.0
    for name in ("xrz1", "xrz2"):
        high, low = devices[name].nets[:2]
        y = base
        resistor_strip(c, x, y, RZ_STRIP)
        resistor_implants(c, x - 0.5, x + 0.5, y - HEAD, y + RZ_STRIP + HEAD)
        stack(c, x, y - 1.0, "met1", "met3")
        down.append((x, y - 1.0, low))
        head = y + RZ_STRIP + 1.0
        c.box("met1", x - 0.25, head - 0.2, x + 1.8, head + 0.2)
        stack(c, x + 1.6, head, "met1", "met3")
        down.append((x + 1.6, head, high))
        x += 5.0
    for name in ("xcc1", "xcc2", "xcsp", "xcsn", "xcb"):
        side = devices[name].params["w"]
        top_net, bottom_net = devices[name].nets
        plate, landing = mim_cap(c, x, base - HEAD + PLATE_MARGIN, side)
        down.append((plate[0], plate[1], bottom_net))
        down.append((landing[0], landing[1], top_net))
        x += side + 6.0
    for name in ("xrrp", "xrrn"):
        port, high = devices[name].nets[:2]
        resistor_strip(c, x, base, RESET_STRIP)
        resistor_implants(c, x - 0.5, x + 0.5, base - HEAD, base + RESET_STRIP + HEAD)
        stack(c, x, base - 1.0, "met1", "met3")
        down.append((x, base - 1.0, high))
        c.label("met1", x, base + RESET_STRIP + 1.0, port)
        x += 4.0

    # channel, each track as long as its connections reach
    reach = {}
    for x, _, net in terminals + down:
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for net, y in track_y.items():
        low, high = reach[net]
        c.horizontal("met2", y, low - 1.0, high + 0.5, width[net])
        if net in PORTS:
            c.label("met2", low - 0.6, y, net)
    for x, y, net in terminals:
        c.vertical("met1", x, y, track_y[net] + 0.16, STRIPE, net)
        c.square("via1", x, track_y[net], 0.15)
    for x, y, net in down:
        c.vertical("met3", x, track_y[net] - 0.25, y, RISER, net)
        c.square("via2", x, track_y[net], 0.2)
    c.check_verticals()
    return c


def picture(gds, png, width, height):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    pixels = 1600
    view.save_image(png, pixels, int(pixels * height / width) + 60)


def main():
    parser = argparse.ArgumentParser(description="Draw the integrator core")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    c = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    c.layout.write(args.gds)
    box = c.cell.dbbox()
    if args.png:
        picture(args.gds, args.png, box.width(), box.height())
    print("lt_core: %.1f x %.1f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    main()
