# ============================================================================
# pga_core.py  OTA and common-mode loop layouts, IHP SG13G2
# ============================================================================

import os
import sys
from collections import defaultdict

# no bytecode may land in the kit's folders
sys.dont_write_bytecode = True

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db

# The kit's PCell code imports pya, which exists only inside the KLayout
# application, so klayout.db stands in for it under a plain Python.
sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout")

# ---- layers ----------------------------------------------------------------
LAYERS = {
    "activ": (1, 0),  "poly": (5, 0),   "cont": (6, 0),   "nwell": (31, 0),
    "m1": (8, 0),     "via1": (19, 0),  "m2": (10, 0),    "via2": (29, 0),
    "m3": (30, 0),    "via3": (49, 0),  "m4": (50, 0),    "via4": (66, 0),
    "m5": (67, 0),    "topvia1": (125, 0), "tm1": (126, 0),
    "m4pin": (50, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS   = ["via1", "via2", "via3", "via4"]

# ---- geometry --------------------------------------------------------------
GRID      = 0.005
VIA       = 0.19
PAD       = 0.40
WIRE      = 0.30
PITCH     = 0.80   # stub and track pitch
APART     = 1.60   # extra space each side of a compensation net
GAP       = 2.60   # active to active between transistor units
SHIELD    = "vss"

# The local common-mode sense and gate nets run in the middle of the quiet
# tracks, as far from both halves as the channel allows. Beside the last
# track of one half they coupled 11 fF to one output against 3 fF to the
# other, which turned each output step into a common-mode kick.
SENSE     = {"cm1s", "cm1", "cm2s", "cm2"}

# lead capacitor sides, as in the schematic
LEAD1     = 18.2
LEAD2     = 25.8


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias and landing pads from metal level low up to high (1 = Metal1)."""
        for level in range(low, high + 1):
            self.square(METALS[level - 1], x, y, PAD)
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, VIA)

    def place(self, pcell, x, y):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(snap(x), snap(y))))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, snap(x), snap(y)))


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def shapes_of(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()), key=lambda b: (b.left, b.bottom))


def microns(value):
    return f"{value:g}u"


# ============================================================================
# Devices
# ============================================================================
# Each item draws itself at an origin and returns its pins as (net, x, y),
# each pin a pad stack up to Metal3. Pins of one row keep distinct columns,
# so every pin drops straight down to its channel on Metal3.

class Mos:
    """One PCell transistor: sources strapped below on Metal1, drains on
    Metal2 across the middle, gates by a poly bar above."""

    def __init__(self, kind, finger, length, fingers, source, gate, drain):
        self.kind, self.finger, self.length, self.fingers = kind, finger, length, fingers
        self.nets = {"s": source, "g": gate, "d": drain}

    def prepare(self, layout):
        self.cell = pcell(layout, self.kind, w=microns(snap(self.finger * self.fingers)), l=microns(self.length), ng=self.fingers)
        self.stripes = shapes_of(layout, self.cell, "m1")
        self.gates = shapes_of(layout, self.cell, "poly")
        self.width = max(box.right for box in shapes_of(layout, self.cell, "activ"))
        self.low, self.high = -0.90, self.finger + 1.00
        self.left, self.right = -1.20, self.width + 1.20

    def draw(self, canvas, x0, y0):
        canvas.place(self.cell, x0, y0)
        top = self.finger
        pins = []

        # source strap
        sources, drains = self.stripes[0::2], self.stripes[1::2]
        for stripe in sources:
            canvas.box("m1", x0 + stripe.left, y0 - 0.35, x0 + stripe.right, y0 + 0.10)
        canvas.box("m1", x0 - 1.00, y0 - 0.70, x0 + sources[-1].right, y0 - 0.30)
        canvas.stack(x0 - 0.80, y0 - 0.50, 1, 3)
        pins.append((self.nets["s"], x0 - 0.80, y0 - 0.50))

        # drain strap
        middle = top / 2
        for stripe in drains:
            centre = (stripe.left + stripe.right) / 2
            canvas.stack(x0 + centre, y0 + middle, 1, 2)
        centres = [(stripe.left + stripe.right) / 2 for stripe in drains]
        canvas.box("m2", x0 + centres[0], y0 + middle - WIRE / 2, x0 + centres[-1], y0 + middle + WIRE / 2)
        tap = centres[len(centres) // 2]
        canvas.stack(x0 + tap, y0 + middle, 2, 3)
        pins.append((self.nets["d"], x0 + tap, y0 + middle))

        # gate bar
        bar = top + 0.65
        for gate in self.gates:
            canvas.box("poly", x0 + gate.left, y0 + top, x0 + gate.right, y0 + bar + 0.20)
            contacts = max(1, int((gate.width() - 0.14) / 0.36))
            span = (contacts - 1) * 0.36
            for n in range(contacts):
                canvas.square("cont", x0 + gate.center().x - span / 2 + n * 0.36, y0 + bar, 0.16)
        canvas.box("poly", x0 + self.gates[0].left, y0 + bar - 0.20, x0 + self.gates[-1].right, y0 + bar + 0.20)
        canvas.box("m1", x0 + self.gates[0].left, y0 + bar - 0.20, x0 + self.width + 1.00, y0 + bar + 0.20)
        canvas.stack(x0 + self.width + 0.80, y0 + bar, 1, 3)
        pins.append((self.nets["g"], x0 + self.width + 0.80, y0 + bar))
        return pins


class Chain:
    """A resistor as straight PCell segments in series, joined head to head
    on Metal1; an even count leaves both ends at the bottom."""

    def __init__(self, kind, width, length, segments, first, second):
        assert segments == 1 or segments % 2 == 0
        self.kind, self.wide, self.length, self.segments = kind, width, length, segments
        self.first, self.second = first, second

    def prepare(self, layout):
        self.piece = snap(self.length / self.segments)
        self.cell = pcell(layout, self.kind, w=microns(self.wide), l=microns(self.piece), b=0)
        self.heads = shapes_of(layout, self.cell, "m1")
        self.pitch = self.wide + 1.00
        self.width = (self.segments - 1) * self.pitch + self.wide
        self.low, self.high = -0.90, self.piece + 0.70
        self.left, self.right = -0.40, self.width + (1.20 if self.segments == 1 else 0.40)

    def draw(self, canvas, x0, y0):
        low, high = self.heads[0], self.heads[-1]
        for n in range(self.segments):
            canvas.place(self.cell, x0 + n * self.pitch, y0)
        for n in range(self.segments - 1):
            head = high if n % 2 == 0 else low
            canvas.box("m1", x0 + n * self.pitch + head.left, y0 + head.bottom,
                       x0 + (n + 1) * self.pitch + head.right, y0 + head.top)
        centre = self.wide / 2
        canvas.box("m1", x0 + centre - PAD / 2, y0 + low.top, x0 + centre + PAD / 2, y0 - 0.70)
        canvas.stack(x0 + centre, y0 - 0.50, 1, 3)
        pins = [(self.first, x0 + centre, y0 - 0.50)]
        if self.segments == 1:
            # the top head jogs right so that its pin clears the body
            column = self.width + 0.80
            canvas.box("m1", x0 + high.left, y0 + high.bottom, x0 + column + PAD / 2, y0 + high.top)
            canvas.stack(x0 + column, y0 + high.center().y, 1, 3)
            pins.append((self.second, x0 + column, y0 + high.center().y))
        else:
            last = x0 + (self.segments - 1) * self.pitch + centre
            canvas.box("m1", last - PAD / 2, y0 + low.top, last + PAD / 2, y0 - 0.70)
            canvas.stack(last, y0 - 0.50, 1, 3)
            pins.append((self.second, last, y0 - 0.50))
        return pins


class Mim:
    """One cap_cmim unit, w across and l up. The bottom plate is taken down
    through Via4 at its lower margin; the top plate leaves on TopMetal1 to a
    Metal5 island."""

    def __init__(self, width, length, top, bottom):
        self.wide, self.length, self.top, self.bottom = width, length, top, bottom

    def prepare(self, layout):
        self.cell = pcell(layout, "cmim", w=microns(self.wide), l=microns(self.length))
        self.width = self.wide
        self.low, self.high = -4.10, self.length + 0.70
        self.left, self.right = -0.70, self.wide + 0.70

    def draw(self, canvas, x0, y0):
        canvas.place(self.cell, x0, y0)
        feed = x0 + self.wide / 2
        canvas.box("tm1", feed - 1.00, y0 + 1.00, feed + 1.00, y0 - 3.90)
        canvas.box("m5", feed - 1.00, y0 - 4.00, feed + 1.00, y0 - 2.00)
        canvas.square("topvia1", feed, y0 - 2.70, 0.42)
        canvas.stack(feed, y0 - 3.50, 3, 5)
        lower = x0 + min(1.00, self.wide / 2 - 1.60)
        canvas.stack(lower, y0 - 0.30, 3, 5)
        return [(self.top, feed, y0 - 3.50), (self.bottom, lower, y0 - 0.30)]


class MimBank:
    """cap_cmim units side by side on one merged bottom plate, top plates
    bridged on TopMetal1, both pins at the left end."""

    def __init__(self, width, length, count, top, bottom):
        self.wide, self.length, self.count, self.top, self.bottom = width, length, count, top, bottom

    def prepare(self, layout):
        self.cell = pcell(layout, "cmim", w=microns(self.wide), l=microns(self.length))
        self.plates = shapes_of(layout, self.cell, "tm1")
        self.pitch = self.wide + 1.20
        self.width = (self.count - 1) * self.pitch + self.wide
        self.low, self.high = -4.10, self.length + 0.70
        self.left, self.right = -0.70, self.width + 0.70

    def draw(self, canvas, x0, y0):
        plate = self.plates[0]
        for n in range(self.count):
            canvas.place(self.cell, x0 + n * self.pitch, y0)
        for n in range(self.count - 1):
            canvas.box("tm1", x0 + n * self.pitch + plate.right - 0.50, y0 + plate.bottom,
                       x0 + (n + 1) * self.pitch + plate.left + 0.50, y0 + plate.top)
        feed = x0 + 4.00
        canvas.box("tm1", feed - 1.00, y0 + 1.00, feed + 1.00, y0 - 3.90)
        canvas.box("m5", feed - 1.00, y0 - 4.00, feed + 1.00, y0 - 2.00)
        canvas.square("topvia1", feed, y0 - 2.70, 0.42)
        canvas.stack(feed, y0 - 3.50, 3, 5)
        lower = x0 + 1.00
        canvas.stack(lower, y0 - 0.30, 3, 5)
        return [(self.top, feed, y0 - 3.50), (self.bottom, lower, y0 - 0.30)]


class Space:
    """Empty room in a row, to keep neighbouring plates apart."""

    def __init__(self, width):
        self.width = width

    def prepare(self, layout):
        self.low, self.high, self.left, self.right = 0.0, 0.0, 0.0, self.width

    def draw(self, canvas, x0, y0):
        return []


# ============================================================================
# Rows, channels and spines
# ============================================================================

class Row:
    def __init__(self, kind, items, tie=None, under=False):
        self.kind, self.items, self.tie, self.under = kind, items, tie, under


def spaced(order, apart, origin):
    """Positions at PITCH, with room beside each net listed in apart."""
    places, position, previous = {}, origin, None
    for net in order:
        if previous is not None:
            position += PITCH + (APART if net in apart or previous in apart else 0.0)
        places[net] = position
        previous = net
    return places


def build(layout, name, rows, ports, halves, apart=()):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    for row in rows:
        for item in row.items:
            item.prepare(layout)

    # nets by channel, to size the spine field at the left
    row_nets = [{net for item in row.items for net in item_nets(item)} | ({row.tie} if row.tie else set()) for row in rows]
    for nets in row_nets:
        if nets & set(halves[0]) and nets & set(halves[1]):
            nets.add(SHIELD)
    count = defaultdict(int)
    for nets in row_nets:
        for net in nets:
            count[net] += 1
    # spines in the same order as the tracks, so the halves stay apart
    spined = arrange({net for net in count if count[net] > 1}, halves, apart)
    spine_x = spaced(spined, apart, 1.00)
    start = max(spine_x.values(), default=0.2) + 3.80

    tracks = defaultdict(list)  # net: [(y, x list)]
    cursor = 0.0
    for row, nets in zip(rows, row_nets):
        # Channel below the row: half a, the quiet nets, then half b, and the
        # compensation nets at the top. Ground always runs where the two
        # halves' compensation nets meet.
        order = arrange(nets, halves, apart)
        track_y = spaced(order, apart, cursor + 0.50)
        channel = max(track_y.values()) - cursor + 0.50 + PITCH

        # row placement
        low = min(item.low for item in row.items)
        tie_room = 0.0
        y0 = cursor + channel + 0.60 - low
        x = start + 2.20
        pins = []

        # A row of devices taller than LU.b allows from one strip gets a
        # second ptap strip below it, between the channel and the devices.
        if row.under:
            strip_y = cursor + channel + 0.60
            y0 += 0.78 + 0.60

        for item in row.items:
            x -= item.left
            pins += item.draw(canvas, x, y0)
            # transistor margins hold 2.4 um of straps and pins beyond active
            x += item.right + (GAP - 2.40 if isinstance(item, Mos) else 0.60)
        x_end = x
        high = max(item.high for item in row.items)
        if row.tie:
            tie_y = y0 + high + 0.60
            tie_length = snap(x_end - start)
            if row.kind == "n":
                tap = pcell(layout, "ptap1", w=microns(tie_length), l="0.78u")
                canvas.place(tap, start, tie_y)
                tie_pin = (start + 0.60, tie_y + 0.39)
                tie_room = 0.78
            else:
                tap = pcell(layout, "ntap1", w=microns(tie_length), l="1u")
                canvas.place(tap, start, tie_y)
                tie_pin = (start + 0.60, tie_y + 0.50)
                tie_room = 1.00
                canvas.box("nwell", start - 0.40, y0 + low, x_end + 0.40, tie_y + 1.40)
            canvas.stack(*tie_pin, 1, 3)
            pins.append((row.tie, *tie_pin))
        if row.under:
            tap = pcell(layout, "ptap1", w=microns(snap(x_end - start)), l="0.78u")
            canvas.place(tap, start, strip_y)
            canvas.stack(start + 0.60, strip_y + 0.39, 1, 3)
            pins.append((row.tie, start + 0.60, strip_y + 0.39))

        # stubs down to the tracks
        # both strips of a row share one column
        columns = sorted({(x, net) for net, x, _ in pins})
        columns = [x for x, _ in columns]
        crowded = [(a, b) for a, b in zip(columns, columns[1:]) if b - a < PITCH - 1e-6]
        if crowded:
            raise RuntimeError(f"{name}: pins too close in a row at {crowded[:3]}")
        for net, px, py in pins:
            ty = track_y[net]
            canvas.box("m3", px - WIRE / 2, ty, px + WIRE / 2, py)
            canvas.stack(px, ty, 3, 4)
        for net in order:
            xs = [px for n, px, _ in pins if n == net]
            if net == SHIELD:
                xs += [min(x for _, x, _ in pins), max(x for _, x, _ in pins)]
            tracks[net].append((track_y[net], xs))
        cursor = y0 + high + tie_room + 1.60 + (0.60 if row.tie else 0.0)

    # tracks and spines
    for net, runs in tracks.items():
        for ty, xs in runs:
            if net in spine_x:
                xs = xs + [spine_x[net]]
                canvas.stack(spine_x[net], ty, 3, 4)
            canvas.box("m4", min(xs) - PAD / 2, ty - WIRE / 2, max(xs) + PAD / 2, ty + WIRE / 2)
        if net in spine_x:
            ys = [ty for ty, _ in runs]
            canvas.box("m3", spine_x[net] - WIRE / 2, min(ys), spine_x[net] + WIRE / 2, max(ys))

    # port labels on Metal4, on each port's first track
    for port in ports:
        if port not in tracks:
            raise RuntimeError(f"{name}: port {port} is not drawn")
        ty, xs = tracks[port][0]
        x = min(xs)
        canvas.box("m4pin", x - PAD / 2, ty - WIRE / 2, x + PAD / 2, ty + WIRE / 2)
        canvas.text("m4pin", port, x, ty)
    return cell


def arrange(nets, halves, apart=()):
    """Half a in its listed order, the quiet nets, then half b mirrored. Nets
    in apart go last, nearest the devices, with ground between the halves."""
    side_a = [net for net in halves[0] if net in nets]
    side_b = [net for net in reversed(halves[1]) if net in nets]
    quiet = sorted(nets - set(halves[0]) - set(halves[1]) - SENSE)
    loud_a = [net for net in reversed(side_a) if net in apart]
    loud_b = [net for net in reversed(side_b) if net in apart]
    shielded = bool(loud_a or loud_b) and SHIELD in nets
    if shielded:
        quiet.remove(SHIELD)
    middle = len(quiet) // 2
    quiet[middle:middle] = sorted(nets & SENSE)
    if not shielded:
        return side_a + quiet + side_b
    calm_a = [net for net in side_a if net not in apart]
    calm_b = [net for net in side_b if net not in apart]
    return calm_a + quiet + calm_b + loud_a + [SHIELD] + loud_b


def item_nets(item):
    if isinstance(item, Space):
        return set()
    if isinstance(item, Mos):
        return set(item.nets.values())
    if isinstance(item, Chain):
        return {item.first, item.second}
    return {item.top, item.bottom}


# ============================================================================
# pga_ota
# ============================================================================

def nmos(finger, length, fingers, s, g, d):
    return Mos("nmos", finger, length, fingers, s, g, d)


def pmos(finger, length, fingers, s, g, d):
    return Mos("pmos", finger, length, fingers, s, g, d)


def ota_rows():
    # input pair ABBA between shorted dummies, then the tail
    input_row = Row("n", [
        nmos(8, 1, 1, "vss", "vss", "vss"),
        nmos(8, 1, 2, "tail1", "vip", "k1a"), nmos(8, 1, 2, "tail1", "vin", "k1b"),
        nmos(8, 1, 2, "tail1", "vin", "k1b"), nmos(8, 1, 2, "tail1", "vip", "k1a"),
        nmos(8, 1, 1, "vss", "vss", "vss"),
        nmos(2.5, 2, 4, "vss", "vbn", "tail1"),
    ], tie="vss")

    # cascodes, Rc devices and the stage-2 and stage-3 NMOS pairs
    stage_row = Row("n", [
        nmos(8, 0.5, 1, "k1a", "vbnc1", "n1a"), nmos(8, 0.5, 1, "k1b", "vbnc1", "n1b"),
        nmos(5.15, 1, 1, "za1", "vrc", "n1a"), nmos(5.15, 1, 1, "zb1", "vrc", "n1b"),
        nmos(7, 1, 1, "s6a", "cm2", "n2a"), nmos(7, 1, 1, "s7a", "n2a", "c3a"),
        nmos(7, 1, 1, "s7b", "n2b", "c3b"), nmos(7, 1, 1, "s6b", "cm2", "n2b"),
        nmos(20, 0.5, 1, "c3a", "vbnc", "outn"), nmos(20, 0.5, 1, "c3b", "vbnc", "outp"),
    ], tie="vss", under=True)

    rppd_row = Row("r", [
        Chain("rppd", 1, 22, 1, "s6a", "vss"), Chain("rppd", 1, 22, 1, "s7a", "vss"),
        Chain("rppd", 1, 22, 1, "s7b", "vss"), Chain("rppd", 1, 22, 1, "s6b", "vss"),
        Chain("rppd", 1, 20, 1, "za1", "za2"), Chain("rppd", 1, 20, 1, "zb1", "zb2"),
    ])

    # Sense resistors in two halves, with each lead across the half at the
    # sense node. The leads sit in this row so that the sense and mid nets
    # need no spine.
    rhigh_row = Row("r", [
        Chain("rhigh", 0.5, 680, 16, "n1a", "m1a1"), Chain("rhigh", 0.5, 680, 16, "m1a1", "cm1s"),
        Chain("rhigh", 0.5, 680, 16, "cm1s", "m1b1"), Chain("rhigh", 0.5, 680, 16, "m1b1", "n1b"),
        Chain("rhigh", 0.5, 340, 8, "n2a", "m2a1"), Chain("rhigh", 0.5, 340, 8, "m2a1", "cm2s"),
        Chain("rhigh", 0.5, 340, 8, "cm2s", "m2b1"), Chain("rhigh", 0.5, 340, 8, "m2b1", "n2b"),
        Space(4), Mim(LEAD1, LEAD1, "m1a1", "cm1s"), Space(4), Mim(LEAD1, LEAD1, "m1b1", "cm1s"),
        Space(4), Mim(LEAD2, LEAD2, "m2a1", "cm2s"), Space(4), Mim(LEAD2, LEAD2, "m2b1", "cm2s"),
    ])

    # PMOS loads ABBA, stage 2 ABBA, output loads side by side
    pmos_row = Row("p", [
        pmos(6, 2, 2, "vdd", "cm1", "n1a"), pmos(6, 2, 2, "vdd", "cm1", "n1b"),
        pmos(6, 2, 2, "vdd", "cm1", "n1b"), pmos(6, 2, 2, "vdd", "cm1", "n1a"),
        pmos(8, 1, 1, "vdd", "n1a", "n2a"), pmos(8, 1, 1, "vdd", "n1b", "n2b"),
        pmos(8, 1, 1, "vdd", "n1b", "n2b"), pmos(8, 1, 1, "vdd", "n1a", "n2a"),
        pmos(7.1, 1, 1, "vdd", "vcmfb", "outn"), pmos(7.1, 1, 1, "vdd", "vcmfb", "outp"),
    ], tie="vdd")

    # Cc1 and Cc2 in one row, each half apart from the other. Cc1 sits next
    # to the spines, because node 1 and c3 feel wire load far more than the
    # Cc2 nets do. Cc2 is two units a side (MIM.g allows 5625 um2 a unit) on
    # one bottom plate, and that plate is za2: its 100 fF to substrate costs
    # the same phase margin there as on n2 but less crossover at ss_hot.
    caps = Row("c", [Mim(27.9, 27.9, "n1a", "c3a"), Space(6), Mim(27.9, 27.9, "n1b", "c3b"),
                     Space(6), MimBank(46.0, 87.5, 2, "n2a", "za2"),
                     Space(6), MimBank(46.0, 87.5, 2, "n2b", "zb2")])
    return [input_row, stage_row, rppd_row, rhigh_row, pmos_row, caps]


# ============================================================================
# pga_cmfb
# ============================================================================

def cmfb_rows():
    # DDA pairs interleaved, tails and the copy sink beside them
    pair_row = Row("n", [
        nmos(4.48, 1, 1, "ta", "dp", "x"), nmos(4, 1, 1, "ta", "vcm", "vcmfb"),
        nmos(4, 1, 1, "tb", "vcm", "vcmfb"), nmos(4.48, 1, 1, "tb", "dn", "x"),
        nmos(1.5, 2, 1, "vss", "vbn", "ta"), nmos(1.5, 2, 1, "vss", "vbn", "tb"),
        nmos(4, 1, 1, "ts", "vcm", "vcmfb"), nmos(4, 1, 1, "ts", "vcm", "vcmfb"),
        nmos(4, 1, 1, "ts", "vcm", "vcmfb"), nmos(4, 1, 1, "ts", "vcm", "vcmfb"),
        nmos(1.5, 2, 1, "vss", "vbn", "ts"), nmos(1.5, 2, 1, "vss", "vbn", "ts"),
    ], tie="vss")

    divider_row = Row("r", [
        Chain("rhigh", 0.5, 264, 6, "outp", "dp"), Chain("rhigh", 0.5, 74, 2, "dp", "vcm"),
        Chain("rhigh", 0.5, 74, 2, "dn", "vcm"), Chain("rhigh", 0.5, 264, 6, "outn", "dn"),
        Chain("rhigh", 0.5, 700, 16, "x", "xf"),
    ])

    pmos_row = Row("p", [
        pmos(1.5, 1, 1, "vdd", "vcmfb", "vcmfb"), pmos(1.73, 1, 1, "vdd", "x", "x"),
        pmos(1.5, 1, 1, "vdd", "xf", "vcmfb"), pmos(1.5, 1, 1, "vdd", "xf", "vcmfb"),
    ], tie="vdd")

    cap_row = Row("c", [Mim(13, 13, "xf", "vdd")])
    return [pair_row, divider_row, pmos_row, cap_row]


# ============================================================================
# Main
# ============================================================================

# ports, each half's nets in track order, then the nets kept apart
CELLS = {
    "pga_ota":  (ota_rows,  ["vip", "vin", "outp", "outn", "vcmfb", "vbn", "vbnc1", "vbnc", "vrc",
                             "cm1s", "cm1", "cm2s", "cm2", "vdd", "vss"],
                 (["n1a", "c3a", "k1a", "vip", "s6a", "s7a", "za1", "n2a", "za2", "m1a1", "m2a1", "outn"],
                  ["n1b", "c3b", "k1b", "vin", "s6b", "s7b", "zb1", "n2b", "zb2", "m1b1", "m2b1", "outp"]),
                 {"n1a", "n1b", "c3a", "c3b", "za2", "zb2", "n2a", "n2b", "vip", "vin"}),
    "pga_cmfb": (cmfb_rows, ["outp", "outn", "vcm", "vcmfb", "vbn", "vdd", "vss"],
                 (["outp", "dp", "ta"], ["outn", "dn", "tb"]), set()),
}


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    for name, (rows, ports, halves, apart) in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = build(layout, name, rows(), ports, halves, apart)

        # PCells go out as plain cells, so the GDS reads without the kit
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        path = os.path.join(OUTPUT, f"{name}.gds")
        layout.write(path, options)
        box = top.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um -> {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main()
