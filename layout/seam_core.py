# ----------------------------------------------------------------------------
# seam_core.py    seam_core drawn from the kit's PCells
# ----------------------------------------------------------------------------

import re
from collections import defaultdict

import klayout.db as db

SCHEMATIC = globals().get("schematic", "circuits/seam_core.spice")
OUTPUT    = globals().get("out", "build/layout/seam_core.gds")

LAYERS = {
    "Activ":  (1, 0),   "GatPoly": (5, 0),   "Cont":   (6, 0),   "pSD":     (14, 0),  "NWell":     (31, 0),
    "Metal1": (8, 0),   "Via1":    (19, 0),  "Metal2": (10, 0),  "Via2":    (29, 0),  "Metal3":    (30, 0),
    "Via3":   (49, 0),  "Metal4":  (50, 0),  "Via4":   (66, 0),  "Metal5":  (67, 0),  "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut above each metal: layer, size, space, then end and side enclosures below and above
VIAS = {
    "Metal1": ("Via1",    0.19, 0.29, 0.05, 0.05, 0.01,  0.005),
    "Metal2": ("Via2",    0.19, 0.29, 0.05, 0.05, 0.005, 0.005),
    "Metal3": ("Via3",    0.19, 0.29, 0.05, 0.05, 0.005, 0.005),
    "Metal4": ("Via4",    0.19, 0.29, 0.05, 0.05, 0.005, 0.005),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42, 0.10,  0.42),
}

TIE   = 0.6     # tie stripe width
TRUNK = 0.6     # vertical Metal3 width
GAP   = 0.7     # active to active between finger groups; keeps pSD 0.34 apart


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_schematic(path):
    text = open(path).read()
    head = re.search(r"^\.subckt\s+seam_core\s+(.*)((?:\n\+.*)*)", text, re.M)
    devices = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = dict((word.split("=") for word in words if "=" in word), nets=nets[:-1], model=nets[-1])
    return (head[1] + head[2].replace("\n+", " ")).split(), devices


PORTS, DEVICES = read_schematic(SCHEMATIC)


def um(text):
    return float(text.rstrip("u"))


def mos(name):
    """Finger width, length and finger count of a transistor."""
    device = DEVICES[name]
    return um(device["w"]) / int(device["ng"]), um(device["l"]), int(device["ng"])


def rows_for(name, width):
    """An even row count whose four ABBA finger groups come nearest to a row width."""
    finger, length, fingers = mos(name)
    pitch = length + 0.38
    splits = [rows for rows in range(2, fingers // 2 + 1, 2) if fingers % (2 * rows) == 0]
    if not splits:
        raise RuntimeError(f"{name} has {fingers} fingers, which do not split into ABBA rows")
    row_width = lambda rows: 4 * (fingers // (2 * rows) * pitch + 0.3) + 2 * (pitch + 0.3) + 5 * GAP
    rows = min(splits, key=lambda rows: abs(row_width(rows) - width))
    return rows, fingers // (2 * rows)


def halves(name):
    fingers = mos(name)[2]
    if fingers % 2:
        raise RuntimeError(f"{name} has {fingers} fingers, which do not split into two halves")
    return fingers // 2


# ----------------------------------------------------------------------------
# Shapes, wires and vias
# ----------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("seam_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
wires = defaultdict(list)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    return box


def wire(net, metal, x1, y1, x2, y2):
    wires[net, metal].append(rect(metal, x1, y1, x2, y2))


def pad(net, metals, x, y, half=0.3):
    for metal in metals:
        wire(net, metal, x - half, y - half, x + half, y + half)


def trunk(net, x, y1, y2):
    wire(net, "Metal3", x - TRUNK / 2, y1, x + TRUNK / 2, y2)


def array(name, box, size, space):
    pitch = size + space
    columns = max(1, int((box.width() - size) / pitch + 1e-6) + 1)
    rows = max(1, int((box.height() - size) / pitch + 1e-6) + 1)
    x0 = box.center().x - (columns - 1) * pitch / 2 - size / 2
    y0 = box.center().y - (rows - 1) * pitch / 2 - size / 2
    return [rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for i in range(columns) for j in range(rows)]


def contacts(x1, y1, x2, y2, space=0.34):
    array("Cont", db.DBox(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07), 0.16, space)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def merged(boxes):
    return db.Region([box.to_itype(layout.dbu) for box in boxes]).merged()


def landing(cut, boxes, end, side):
    """The cut enlarged by end along the wire that it sits on and by side across it."""
    wire = next(box for box in boxes if box.overlaps(cut))
    if wire.height() > wire.width():
        return cut.enlarged(side, end)
    return cut.enlarged(end, side)


def join_vias():
    """Drop a via array wherever wires of one net overlap on neighbouring metals."""
    for (net, metal), lower in list(wires.items()):
        upper = METALS[METALS.index(metal) + 1] if metal in VIAS else None
        if (net, upper) not in wires:
            continue
        cut, size, space, below, above, side_below, side_above = VIAS[metal]
        for polygon in (merged(lower) & merged(wires[net, upper])).each():
            zone = max((piece.bbox() for piece in polygon.decompose_trapezoids()), key=lambda box: box.area())
            zone = zone.to_dtype(layout.dbu)
            inner = zone.enlarged(-max(below, above), -max(below, above))
            if not inner.empty() and min(inner.width(), inner.height()) >= size:
                array(cut, inner, size, space)
                continue

            # a cut on a narrow wire gets a landing on each metal that reaches
            # past it along that metal's wire only, so that it fits between tracks
            box = array(cut, db.DBox(zone.center(), zone.center()).enlarged(size / 2, size / 2), size, space)[0]
            for name, end, side in ((metal, below, side_below), (upper, above, side_above)):
                top.shapes(layer[name]).insert(landing(box, wires[net, name], end, side))


def label(net, metal, x, y):
    text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(text)


# ----------------------------------------------------------------------------
# Ties, rows and rings
# ----------------------------------------------------------------------------

def tie(net, x1, y1, x2, y2, cut):
    rect("Activ", x1, y1, x2, y2)
    wire(net, "Metal1", x1, y1, x2, y2)
    contacts(*cut)
    if net == "VSS":
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


class MosRow:
    """Finger groups of one row, each a PCell, joined by Metal2 straps over the channel."""

    def __init__(self, items, straps, top_gates=(), x=0.0, span=None, alternate=False):
        self.items, self.straps, self.top_gates, self.alternate = items, straps, set(top_gates), alternate
        named = next(name for name, _ in items if name)
        self.kind = DEVICES[named]["model"].split("_")[-1]
        self.finger, self.length, _ = mos(named)
        self.pitch = self.length + 0.38
        total = sum(self.width(fingers) for _, fingers in items) + GAP * (len(items) - 1)
        self.left, self.right = x - total / 2, x + total / 2
        self.span, self.wide_bus = span or (self.left, self.right), span is not None
        self.height = 1.2 + self.finger + (1.2 if self.top_gates else 0.8 if self.kind == "pmos" else 0.5)
        self.bus_y = {}

    def width(self, fingers):
        return fingers * self.pitch + 0.3

    def gap(self, index):
        """Middle of the gap after item index."""
        return self.left + sum(self.width(fingers) + GAP for _, fingers in self.items[:index + 1]) - GAP / 2

    def nets(self, name):
        if not name:
            return ("VSS" if self.kind == "nmos" else "VDD",) * 3
        return DEVICES[name]["nets"][:3]

    def draw(self, base):
        ya, finger = base + 1.2, self.finger
        x, buses, groups = self.left, defaultdict(list), 0
        for name, fingers in self.items:
            drain, gate, source = self.nets(name)
            pcell(self.kind, x, ya, w=f"{snap(finger * fingers):g}u", l=f"{self.length:g}u", ng=fingers)

            # alternate groups start on the drain, so that groups meet drain to drain or source to source
            odd, even = (source, drain) if self.alternate and name and groups % 2 == 0 else (drain, source)
            groups += bool(name)
            for k in range(fingers + 1):
                column = x + 0.07 + k * self.pitch
                wire(odd if k % 2 else even, "Metal1", column, ya, column + 0.16, ya + finger)

            # gate bar, at least wide enough for one contact
            middle = x + self.width(fingers) / 2
            reach = max(self.width(fingers) / 2 - 0.34, 0.25)
            upper = gate in self.top_gates
            y1, y2 = (ya + finger + 0.18, ya + finger + 0.78) if upper else (ya - 0.78, ya - 0.18)
            rect("GatPoly", middle - reach, y1, middle + reach, y2)
            contacts(middle - reach, y1, middle + reach, y2)
            if name:
                buses[gate, upper] += [middle - reach, middle + reach]
            else:
                wire(gate, "Metal1", x + 0.07, base, x + self.width(fingers) - 0.07, ya)
            x += self.width(fingers) + GAP

        # with alternate groups every gate bus runs past all groups, so that each passes the same columns
        bars = [end for ends in buses.values() for end in ends]
        for (gate, upper), ends in buses.items():
            y = ya + finger + 0.48 if upper else ya - 0.48
            ends += list(self.span) * self.wide_bus + bars * self.alternate
            wire(gate, "Metal1", min(ends), y - 0.13, max(ends), y + 0.13)
            self.bus_y[gate] = y
        for net, y1, y2, *span in self.straps:
            x1, x2 = span or self.span
            wire(net, "Metal2", x1, ya + y1, x2, ya + y2)
        self.ya = ya


class ResistorRow:
    """Standing rppd strips with their supply heads on one tie stripe and the others on Metal2 straps."""

    def __init__(self, items, supply, straps, above):
        self.supply, self.straps, self.above = supply, straps, above
        sizes = [(um(DEVICES[name]["w"]), um(DEVICES[name]["l"])) if name else None for name in items]
        # a dummy takes the size of its inner neighbour
        self.items = [(name, size or sizes[k + 1 if k == 0 else k - 1]) for k, (name, size) in enumerate(zip(items, sizes))]
        self.widest = max(w for _, (w, _) in self.items)
        self.longest = max(l for _, (_, l) in self.items)
        self.pitch = self.widest + 1.0
        self.x2 = (len(items) - 1) * self.pitch / 2 + self.widest / 2
        self.x1 = -self.x2
        room = 0.9 * len(straps) + 0.83
        self.below, self.over = (1.2, room) if above else (room, 1.2)
        self.height = self.below + self.longest + self.over
        self.strap_y = {}

    def draw(self, base):
        ceiling = base + self.height
        for k, (name, (w, l)) in enumerate(self.items):
            middle = self.x1 + self.widest / 2 + k * self.pitch
            y0 = base + self.below + (self.longest - l if self.above else 0)
            pcell("rppd", middle - w / 2, y0, w=f"{w:g}u", l=f"{l:g}u", b=0)
            if not name:
                # dummy shorted end to end, so LVS drops it
                wire(self.supply, "Metal1", middle - 1, base, middle + 1, ceiling)
                continue
            first, second = DEVICES[name]["nets"][:2]
            signal = second if first == self.supply else first
            reach = 0.9 * len(self.straps) + 0.1
            if self.above:
                wire(signal, "Metal1", middle - 1, y0 + l + 0.13, middle + 1, y0 + l + 0.13 + reach)
                wire(self.supply, "Metal1", middle - 1, base, middle + 1, y0 - 0.13)
            else:
                wire(signal, "Metal1", middle - 1, y0 - 0.13 - reach, middle + 1, y0 - 0.13)
                wire(self.supply, "Metal1", middle - 1, y0 + l + 0.13, middle + 1, ceiling)
        for k, net in enumerate(self.straps):
            if self.above:
                y = base + self.below + self.longest + 0.88 + 0.9 * k
            else:
                y = base + self.below - 0.88 - 0.9 * k
            self.strap_y[net] = y
            wire(net, "Metal2", self.x1, y - 0.25, self.x2, y + 0.25)


def ring(net, x1, x2, y, rows):
    """Rows stacked between tie stripes inside one tie ring; returns the ring's top."""
    stripes = [y]
    for row in rows:
        row.draw(y + TIE)
        y += TIE + row.height
        stripes.append(y)

    # contacts stop short of the corners, where stripes and sides overlap
    for y in stripes:
        tie(net, x1, y, x2, y + TIE, (x1 + TIE + 0.2, y, x2 - TIE - 0.2, y + TIE))
    for low, high in zip(stripes, stripes[1:]):
        for x in (x1, x2 - TIE):
            tie(net, x, low, x + TIE, high + TIE, (x, low + TIE + 0.2, x + TIE, high - 0.2))
    if net == "VDD":
        rect("NWell", x1 - 0.4, stripes[0] - 0.4, x2 + 0.4, y + TIE + 0.4)
    return y + TIE


def gate_taps(net, rows, x):
    for row in rows:
        pad(net, ["Metal2", "Metal3"], x, row.bus_y[net], 0.2)


# ----------------------------------------------------------------------------
# DAC resistors and capacitors
# ----------------------------------------------------------------------------

def loop_resistor(name, x, y):
    """A DAC resistor standing on its switch-side head; returns the middle of its top head."""
    device = DEVICES[name]
    w, l = um(device["w"]), um(device["l"])
    plate, switch = device["nets"][:2]
    pcell("rppd", x - w / 2, y, w=f"{w:g}u", l=f"{l:g}u", b=0)
    wire(switch, "Metal1", x - w / 2 + 0.02, y - 0.43, x + w / 2 - 0.02, y - 0.13)
    pad(switch, ["Metal2"], x, y - 0.28)
    wire(plate, "Metal1", x - w / 2 + 0.02, y + l + 0.13, x + w / 2 - 0.02, y + l + 1.3)
    return y + l + 0.28


def capacitor(name, y, top_x, bottom_x):
    """A MIM capacitor centred on the axis at y, its plates taken off level from either side."""
    device = DEVICES[name]
    w, l = um(device["w"]), um(device["l"])
    top_plate, bottom_plate = device["nets"][:2]
    pcell("cmim", -w / 2, y - l / 2, w=f"{w:g}u", l=f"{l:g}u")
    pad(top_plate, ["Metal2", "Metal3", "Metal4"], top_x, y)
    pad(top_plate, ["Metal5"], top_x, y, 0.4)
    wire(top_plate, "TopMetal1", top_x - 0.82, y - 0.82, -w / 2 + 1.0, y + 0.82)
    pad(bottom_plate, ["Metal2", "Metal3", "Metal4"], bottom_x, y)
    wire(bottom_plate, "Metal5", w / 2, y - 0.4, bottom_x + 0.4, y + 0.4)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def abba(a, b, rows, fingers):
    """Rows of ABBA and BAAB finger groups with a dummy at each end."""
    order = [(a, b, b, a), (b, a, a, b)]
    return [[(None, 1)] + [(name, fingers) for name in order[r % 2]] + [(None, 1)] for r in range(rows)]


def straps(nets, finger, width=0.2):
    """Straps spread evenly across the width of a finger."""
    pitch = (finger - 0.6 - width) / (len(nets) - 1)
    return [(net, 0.3 + pitch * k, 0.3 + pitch * k + width) for k, net in enumerate(nets)]


R2 = 13.5               # DAC2 resistor columns either side of the axis
PRECHARGE = 28.0        # precharge switch groups either side of the axis, clear of the DAC1 resistors
ROW_WIDTH = 140.0       # wanted width of the source rows

# integrator 1 loads
rows, fingers = rows_for("XMP1P", ROW_WIDTH)
load_rows = [MosRow(items, straps(["SP1P", "L1P", "L1N", "SP1N"][::1 - 2 * (r % 2)], mos("XMP1P")[0]))
             for r, items in enumerate(abba("XMP1P", "XMP1N", rows, fingers))]

# integrator 1 sinks; the strap order flips on every other row, so that
# D1P and D1N have the same neighbours over the block
rows, fingers = rows_for("XMN1P", ROW_WIDTH)
sink_rows = [MosRow(items, straps(["SN1P", "D1P", "D1N", "SN1N"][::1 - 2 * (r % 2)], mos("XMN1P")[0]))
             for r, items in enumerate(abba("XMN1P", "XMN1N", rows, fingers))]

# source resistors, each pair in common centroid in its own ring
load_resistors = ResistorRow([None, "XRP1PA", "XRP1NA", "XRP1NB", "XRP1PB", None], "VDD", ["SP1P", "SP1N"], above=False)
sink_resistors = ResistorRow([None, "XRN1PA", "XRN1NA", "XRN1NB", "XRN1PB", None], "VSS", ["SN1P", "SN1N"], above=True)

# DAC1 switches in common centroid. A positive and a negative pulse must see
# the same wiring with X1P and FB1S exchanged for X1N and FB1C, so the straps
# run TR1 X1P BR1 X1N TR1 between FB1S below and FB1C above.
DAC1_SWITCHES = ["XMS1TP", "XMS1TN", "XMS1BP", "XMS1BN", "XMS1BN", "XMS1BP", "XMS1TN", "XMS1TP"]
dac1_row = MosRow([(None, 1)] + [(name, halves(name)) for name in DAC1_SWITCHES] + [(None, 1)],
                  [(net, 0.08 + 0.41 * k, 0.28 + 0.41 * k) for k, net in enumerate(["TR1", "X1P", "BR1", "X1N", "TR1"])],
                  top_gates=["FB1C"], alternate=True)

# The DAC1 loop and X1 trunks cross the row where a group gated from below
# meets one gated from above, so that FB1S and FB1C bars flank them alike.
R1 = -dac1_row.gap(1)   # DAC1 resistor columns, between XMS1TP and XMS1TN
X1 = -dac1_row.gap(3)   # X1 trunks, between XMS1BP and XMS1BN

# DAC2 switches mirrored, X2P and X2N straps outermost
DAC2_SWITCHES = ["XMS2TP", "XMS2TN", "XMS2BP", "XMS2BN"]
dac2_row = MosRow([(None, 1)] + [(name, mos(name)[2]) for name in DAC2_SWITCHES] + [(None, 1)],
                  [("X2P", 0.09, 0.38), ("TR2", 0.6, 0.89, -R2 - 0.3, -0.35), ("BR2", 0.6, 0.89, 0.35, R2 + 0.3),
                   ("X2N", 1.11, 1.4)],
                  top_gates=["FB2C"])

def precharge_row(name, sign):
    finger, _, fingers = mos(name)
    plate, _, supply = DEVICES[name]["nets"][:3]
    return MosRow([(name, fingers)], [(supply, 0.09, 0.38), (plate, finger - 0.38, finger - 0.09)],
                  x=sign * PRECHARGE, span=(sign * PRECHARGE - 7, sign * PRECHARGE + 7))


# precharge switches, PMOS on the top-plate side and NMOS on the bottom-plate side
precharge = {"VREFP": [precharge_row("XMP1T", -1), precharge_row("XMP2T", -1)],
             "VREFN": [precharge_row("XMP1B", 1), precharge_row("XMP2B", 1)]}

# ----------------------------------------------------------------------------
# Floorplan, from the loads up
# ----------------------------------------------------------------------------

load_half = max(row.right for row in load_rows) + 1.0 + TIE
sink_half = max(row.right for row in sink_rows + [dac1_row, dac2_row]) + 1.0 + TIE
y_load_top = ring("VDD", -load_half, load_half, 0.0, load_rows + [load_resistors])
y_sink = y_load_top + 2.0
y_dac = ring("VSS", -sink_half, sink_half, y_sink, [sink_resistors] + sink_rows + [dac1_row, dac2_row]) + 1.5
ring("VDD", -PRECHARGE - 8.5, -PRECHARGE + 8.5, y_dac, precharge["VREFP"])
ring("VSS", PRECHARGE - 8.5, PRECHARGE + 8.5, y_dac, precharge["VREFN"])

# Metal2 on the tie stripes either side of the DAC1 row screens its outer TR1
# straps from the SN1P strap of the last sink row and the X2P strap of DAC2
for y in (dac1_row.ya - 1.2 - TIE, dac1_row.ya + dac1_row.finger + 1.2):
    wire("VSS", "Metal2", -sink_half, y, sink_half, y + TIE)

# DAC resistors either side, capacitors on the axis
top1 = loop_resistor("XRD1T", -R1, y_dac + 1.0)
loop_resistor("XRD1B", R1, y_dac + 1.0)
top2 = loop_resistor("XRD2T", -R2, y_dac + 1.0)
loop_resistor("XRD2B", R2, y_dac + 1.0)
capacitor("XCD1", top1 + 0.9, -R1, R1)
capacitor("XCD2", top2 + 0.9, -R2, R2)

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

# integrator 1 sources, mirrored about the axis
for sign, leg, plate in ((-1, "P", "T"), (1, "N", "B")):
    trunk(f"L1{leg}", 9 * sign, -1.0, load_rows[-1].ya + load_rows[-1].finger)
    trunk(f"SP1{leg}", 7 * sign, 0.0, max(load_resistors.strap_y.values()) + 0.5)
    trunk(f"SN1{leg}", 4 * sign, min(sink_resistors.strap_y.values()) - 0.5, sink_rows[-1].ya + sink_rows[-1].finger)
    trunk(f"{plate}R2", R2 * sign, dac2_row.ya, y_dac + 1.0)

    # sink drains to the chopper, in line with the X1 trunks above them
    trunk(f"D1{leg}", X1 * sign, sink_rows[0].ya, sink_rows[-1].ya + sink_rows[-1].finger)

    # X1 and DAC1 loop trunks reach over both DAC1 gate buses onto the tie stripes
    trunk(f"X1{leg}", X1 * sign, dac1_row.ya - 1.5, dac1_row.ya + dac1_row.finger + 1.5)
    trunk(f"{plate}R1", R1 * sign, dac1_row.ya - 1.5, y_dac + 1.0)

# gates
trunk("VPL1", 0, -1.0, load_rows[-1].ya)
gate_taps("VPL1", load_rows, 0)
trunk("VSN1", 0, sink_rows[0].ya - 1, sink_rows[-1].ya + sink_rows[-1].finger)
gate_taps("VSN1", sink_rows, 0)
for gate in ("FB1S", "FB1C"):
    gate_taps(gate, [dac1_row], 0)
for gate in ("FB2S", "FB2C"):
    gate_taps(gate, [dac2_row], 0)

# precharge switches to the plates, mirrored
for sign, supply, enable, plates in ((-1, "VREFP", "PREB", "T"), (1, "VREFN", "PRE", "B")):
    low, high = precharge[supply]
    inner = sign * (PRECHARGE - 5)
    trunk(supply, sign * (PRECHARGE + 5), low.ya, high.ya + 2)
    trunk(enable, sign * PRECHARGE, low.ya - 1, high.ya)
    gate_taps(enable, [low, high], sign * PRECHARGE)
    trunk(f"{plates}1", inner, low.ya, top1 + 0.9)
    trunk(f"{plates}2", inner - 1.5 * sign, high.ya, top2 + 0.9)
    wire(f"{plates}1", "Metal4", inner + 0.3 * sign, top1 + 0.6, R1 * sign, top1 + 1.2)
    wire(f"{plates}2", "Metal4", inner - 1.2 * sign, top2 + 0.6, R2 * sign, top2 + 1.2)

# precharge rings to the supplies
edge = PRECHARGE + 7.9
trunk("VDD", -edge, y_load_top - TIE, y_dac + 0.6)
pad("VDD", ["Metal2"], -edge, y_load_top - TIE / 2)
pad("VDD", ["Metal2"], -edge, y_dac + 0.3)
trunk("VSS", edge, y_dac - 1.5 - TIE, y_dac + 0.6)
pad("VSS", ["Metal2"], edge, y_dac - 1.5 - TIE / 2)
pad("VSS", ["Metal2"], edge, y_dac + 0.3)

join_vias()

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

ports = {
    "VDD":   ("Metal1", -load_half + 0.3, 1.0),
    "VSS":   ("Metal1", -sink_half + 0.3, y_sink + 1.0),
    "VREFP": ("Metal3", -PRECHARGE - 5, precharge["VREFP"][1].ya + 1.5),
    "VREFN": ("Metal3", PRECHARGE + 5, precharge["VREFN"][1].ya + 1.5),
    "X1P":   ("Metal3", -X1, dac1_row.ya + 1.5),
    "X1N":   ("Metal3", X1, dac1_row.ya + 1.5),
    "D1P":   ("Metal3", -X1, sink_rows[0].ya + 1),
    "D1N":   ("Metal3", X1, sink_rows[0].ya + 1),
    "L1P":   ("Metal3", -9, -0.5),
    "L1N":   ("Metal3", 9, -0.5),
    "X2P":   ("Metal2", dac2_row.left + 0.5, dac2_row.ya + 0.24),
    "X2N":   ("Metal2", dac2_row.left + 0.5, dac2_row.ya + 1.26),
    "PRE":   ("Metal3", PRECHARGE, precharge["VREFN"][0].ya - 0.8),
    "PREB":  ("Metal3", -PRECHARGE, precharge["VREFP"][0].ya - 0.8),
    "FB1S":  ("Metal3", 0, dac1_row.bus_y["FB1S"]),
    "FB1C":  ("Metal3", 0, dac1_row.bus_y["FB1C"]),
    "FB2S":  ("Metal3", 0, dac2_row.bus_y["FB2S"]),
    "FB2C":  ("Metal3", 0, dac2_row.bus_y["FB2C"]),
    "VSN1":  ("Metal3", 0, sink_rows[-1].ya + 1),
    "VPL1":  ("Metal3", 0, -0.5),
}
if sorted(ports) != sorted(PORTS):
    raise RuntimeError(f"the labels {sorted(ports)} differ from the schematic's ports {sorted(PORTS)}")
for net, (metal, x, y) in ports.items():
    label(net, metal, x, y)

layout.write(OUTPUT)
