#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rules.py  Latch-up tie distance and wide-metal spacing on GDS
# ----------------------------------------------------------------------
import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    db = None


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit layers and rule values
# ----------------------------------------------------------------------

# Layer numbers as in libs.tech/klayout/tech/sg13g2.lyp and
# libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# Layers that every checked cell must draw
REQUIRED = ("Activ", "Metal1")

# LU.b from rule_decks/sg13g2_tech_default.json
LU_B_UM = 20.0

# Wide-metal rules from rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc and
# 5_25_topmetal2.drc, values from sg13g2_tech_default.json. A line is wide
# where it survives an opening by half the width, and the run is the
# projection of one edge on the other, more than the value given.
WIDE_RULES = (
    # name    layer        width   run    space
    ("m1e",   "Metal1",     0.30,   1.0,  0.22),
    ("m1f",   "Metal1",    10.0,   10.0,  0.60),
    ("m2e",   "Metal2",     0.39,   1.0,  0.24),
    ("m2f",   "Metal2",    10.0,   10.0,  0.60),
    ("m3e",   "Metal3",     0.39,   1.0,  0.24),
    ("m3f",   "Metal3",    10.0,   10.0,  0.60),
    ("m4e",   "Metal4",     0.39,   1.0,  0.24),
    ("m4f",   "Metal4",    10.0,   10.0,  0.60),
    ("m5e",   "Metal5",     0.39,   1.0,  0.24),
    ("m5f",   "Metal5",    10.0,   10.0,  0.60),
    ("tm2br", "TopMetal2",  5.0,   50.0,  5.00),
)

# Spaces up to this multiple of the rule value count towards the worst figure
WINDOW = 2.0

# Sides of the polygon that stands in for a circle in the tie distance
CIRCLE_POINTS = 512


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

class Cell:
    def __init__(self, layout, cell, label):
        self.layout = layout
        self.cell = cell
        self.label = label
        self.dbu = layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        result = db.Region(self.cell.begin_shapes_rec(index))
        result.merge()
        return result

    def units(self, microns):
        return int(round(microns / self.dbu))


def read_cells(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).replace(" in Layout.read", "")
        raise RuleError(f"{path}: cannot read: {message}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path}: no top cell")
    cells = [Cell(layout, top, f"{path}:{top.name}") for top in tops]
    for cell in cells:
        for name in REQUIRED:
            if cell.region(name).is_empty():
                layer = "{}/{}".format(*LAYERS[name])
                raise RuleError(f"{cell.label}: no {name} ({layer}) shapes")
    return cells


# ----------------------------------------------------------------------
# LU.b: N+ Activ in PWell within 20 um of a substrate tie
# ----------------------------------------------------------------------

# Derivation as in libs.tech/klayout/tech/drc/ihp-sg13g2.drc (pwell, nactiv,
# pactiv, ptap, nact_fet) and rule_decks/feol/7_2_latchup.drc. The deck takes
# every ptap as a tie; here a ptap must also hold a contact, because a p+
# island with no contact does not tie the substrate.
def latchup_layers(cell):
    extent = db.Region(cell.cell.bbox())
    digisub = cell.region("DigiSub")
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - cell.region("PWell.block") - cell.region("NWell") - digisub_gap

    activ = cell.region("Activ")
    psd = cell.region("pSD")
    nactiv = activ - (psd + cell.region("nSD.block"))
    pactiv = activ & psd
    ptap = (pactiv & pwell).interacting(cell.region("Cont"))
    nact_fet = nactiv & pwell
    return nact_fet, ptap


def circle(radius):
    # The vertices lie on the circle, so the polygon falls inside it by at
    # most 0.4 nm at 20 um, and a point that close to the limit is flagged.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    reach = ties.minkowski_sum(circle(radius))
    reach.merge()
    return nplus - reach


def farthest(nplus, ties, cell):
    """Largest distance of any N+ point to its nearest tie, in dbu."""
    box = nplus.bbox() + ties.bbox()
    limit = box.width() + box.height()

    # Double the radius until every N+ point is covered
    low, high = 0, cell.units(LU_B_UM)
    candidates = nplus
    left = beyond(candidates, ties, high)
    while not left.is_empty():
        if high > limit:
            raise RuleError(f"{cell.label}: tie distance search did not close")
        low, high, candidates = high, 2 * high, left
        left = beyond(candidates, ties, high)

    # Halve the interval down to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(candidates, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, candidates = middle, left
    return high


def latchup(cell):
    nplus, ties = latchup_layers(cell)
    if nplus.is_empty():
        return 0, None, "no N+ Activ in PWell"
    if ties.is_empty():
        return nplus.count(), None, "no substrate tie"
    violations = nplus.interacting(beyond(nplus, ties, cell.units(LU_B_UM))).count()
    return violations, farthest(nplus, ties, cell) * cell.dbu, None


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------

def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def polygon_key(polygon):
    return tuple(sorted((point.x, point.y) for point in polygon.each_point_hull()))


def wide_spaces(cell, layer, width, run, reach):
    """Unique unshielded spaces below reach beside a wide line, in dbu."""
    metal = cell.region(layer)
    if metal.is_empty():
        return []
    body = metal - cell.region("IND") if layer == "TopMetal2" else metal
    half = cell.units(width / 2)
    wide = body.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # With shielding on, as in the kit's deck, two facing wide lines are
    # missed, because each wide part shares its edge with the metal. The
    # check runs unshielded, and pairs with metal between them are dropped.
    pairs = metal.separation_check(wide, cell.units(reach), False,
                                   db.Metrics.Euclidian, None,
                                   cell.units(run) + 1, None, False)
    gaps = db.Region()
    gaps.merged_semantics = False
    found = []
    for pair in pairs.each():
        polygon = pair.polygon(0)
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        found.append((key, pair.distance(), polygon_key(polygon)))
        gaps.insert(polygon)
    blocked = {polygon_key(polygon) for polygon in gaps.overlapping(metal).each()}

    unique = {}
    for key, distance, shape in found:
        if shape not in blocked:
            unique[key] = distance
    return list(unique.values())


def wide_metal(cell):
    result = {}
    for name, layer, width, run, space in WIDE_RULES:
        spaces = wide_spaces(cell, layer, width, run, WINDOW * space)
        limit = cell.units(space)
        violations = sum(1 for distance in spaces if distance < limit)
        worst = min(spaces) * cell.dbu if spaces else None
        result[name] = (violations, worst)
    return result


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def measure(paths):
    cells = [cell for path in paths for cell in read_cells(path)]
    notes = []

    lub_violations, lub_worst, unbounded = 0, None, False
    for cell in cells:
        violations, worst, note = latchup(cell)
        lub_violations += violations
        if note:
            notes.append(f"{cell.label}: {note}")
        if worst is None:
            unbounded = unbounded or violations > 0
        elif lub_worst is None or worst > lub_worst:
            lub_worst = worst
    if unbounded or lub_worst is None:
        notes.append("lub_worst_um is not given")

    counts = {name: 0 for name, *_ in WIDE_RULES}
    worsts = {}
    for cell in cells:
        for name, (violations, worst) in wide_metal(cell).items():
            counts[name] += violations
            if worst is not None and (name not in worsts or worst < worsts[name]):
                worsts[name] = worst

    figures = [("lub_violations", lub_violations)]
    if lub_worst is not None and not unbounded:
        figures.append(("lub_worst_um", lub_worst))
    figures.append(("wide_space_violations", sum(counts.values())))
    figures += [(f"wide_space_{name}_violations", counts[name])
                for name, *_ in WIDE_RULES]
    figures += [(f"wide_space_{name}_um", worsts[name])
                for name, *_ in WIDE_RULES if name in worsts]
    return figures, notes


def text(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def parser():
    result = argparse.ArgumentParser(
        prog="rules.py",
        description="Checks LU.b (N+ Activ in PWell within 20 um of a "
        "contacted ptap) and the wide-metal spacing rules M1.e, M1.f, "
        "Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR on IHP SG13G2 GDS files. "
        "Figures cover every top cell of every file given. Spaces up to "
        "twice a rule's value count towards its worst figure, which is left "
        "out when no such space exists.")
    result.add_argument("gds", nargs="+", help="GDS file")
    result.add_argument("--prefix", default="",
                        help="text put before every printed name")
    return result


def main(argv=None):
    arguments = parser().parse_args(argv)
    if db is None:
        print("rules.py: error: this Python has no klayout module "
              "(run it with $PYTHON_EXE)", file=sys.stderr)
        return 1
    try:
        figures, notes = measure(arguments.gds)
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"rules.py: note: {note}", file=sys.stderr)
    print("\n".join(f"{arguments.prefix}{name} = {text(value)}"
                    for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
