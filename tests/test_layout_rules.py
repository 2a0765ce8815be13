# ----------------------------------------------------------------------
# test_layout_rules.py  Tests of the layout rule script
# ----------------------------------------------------------------------
import json
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# Layer numbers of the kit's layer table, kept apart from the script's own
LAYER = {
    "activ":     (1, 0),
    "cont":      (6, 0),
    "nsd_block": (7, 21),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "ind":       (27, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

DRAW = """
import json, sys
import klayout.db as db
job = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
def fill(cell, boxes):
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
top = layout.create_cell("top")
fill(top, job["boxes"])
for child in job["children"]:
    cell = layout.create_cell(child["name"])
    fill(cell, child["boxes"])
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*child["at"]))))
layout.write(job["path"])
"""


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def boxes(shapes):
    return [[*LAYER[name], x1, y1, x2, y2] for name, x1, y1, x2, y2 in shapes]


def draw(path, shapes, children=()):
    job = {"path": str(path), "boxes": boxes(shapes),
           "children": [{"name": name, "boxes": boxes(inner), "at": list(at)}
                        for name, inner, at in children]}
    done = subprocess.run([PYTHON, "-c", DRAW], input=json.dumps(job),
                          capture_output=True, text=True)
    assert done.returncode == 0, f"cannot draw with {PYTHON}: {done.stderr}"
    return path


def run(*args):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(*args):
    done = run(*args)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines())}


def failure(*args):
    done = run(*args)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error" in done.stderr
    return done.stderr


def tie(x, y, size=1.0):
    # Contacted ptap: Activ under pSD with one contact
    middle_x, middle_y = x + size / 2, y + size / 2
    return [("activ", x, y, x + size, y + size),
            ("psd", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2),
            ("cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


def nplus(far_x, y=0.0, width=1.0, height=1.0):
    # N+ Activ whose far edge is far_x
    return [("activ", far_x - width, y, far_x, y + height)]


# Contacted ptap and a Metal1 stub away from the shapes under test
BASE = tie(-100, -100) + [("metal1", -100, -90, -99, -89)]


def lines(layer, *spans, height=5.0, y=0.0):
    return [(layer, x1, y, x2, y + height) for x1, x2 in spans]


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_lub_straight(tmp_path, distance, violations):
    shapes = tie(-1, 0) + nplus(distance) + [("metal1", 0, 5, 1, 6)]
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == violations
    assert result["lub_worst_um"] == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("far_y, violations", [(15.9, 0), (16.1, 1)])
def test_lub_diagonal(tmp_path, far_y, violations):
    # Far corner of the N+ area at (12, far_y) from the tie corner
    shapes = (tie(-1, -1) + [("activ", 11, far_y - 1, 12, far_y)]
              + [("metal1", 0, 5, 1, 6)])
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == violations
    assert result["lub_worst_um"] == pytest.approx(math.hypot(12, far_y), abs=0.002)


def beside(side, distance):
    # N+ area 1 um wide whose far edge is distance from the tie at the origin
    if side == "right":
        return [("activ", 0.5 + distance - 1, 0, 0.5 + distance, 1)]
    return [("activ", -0.5 - distance, 0, -0.5 - distance + 1, 1)]


@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("near_side, far_side", [("right", "left"), ("left", "right")])
def test_lub_worst_of_two(tmp_path, order, near_side, far_side):
    near, far = beside(near_side, 15.0), beside(far_side, 25.0)
    areas = near + far if order == "near first" else far + near
    shapes = tie(-0.5, 0) + areas + [("metal1", 0, 5, 1, 6)]
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lub_worst_over_files(tmp_path, order):
    near = draw(tmp_path / "near.gds", tie(-1, 0) + nplus(12.0) + [("metal1", 0, 5, 1, 6)])
    far = draw(tmp_path / "far.gds", tie(-1, 0) + nplus(22.0) + [("metal1", 0, 5, 1, 6)])
    paths = [near, far] if order == "near first" else [far, near]
    result = figures(*paths)
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(22.0, abs=0.002)


def test_lub_nwell_hides_nplus(tmp_path):
    shapes = (tie(-1, 0) + nplus(5.0) + nplus(30.0, y=3)
              + [("nwell", 27, 2, 32, 6), ("metal1", 0, 5, 1, 6)])
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == 0
    assert result["lub_worst_um"] == pytest.approx(5.0, abs=0.002)


def test_lub_nsd_block_hides_nplus(tmp_path):
    shapes = (tie(-1, 0) + nplus(5.0) + nplus(30.0, y=3)
              + [("nsd_block", 28, 2, 31, 6), ("metal1", 0, 5, 1, 6)])
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == 0
    assert result["lub_worst_um"] == pytest.approx(5.0, abs=0.002)


def test_lub_tie_in_nwell_does_not_count(tmp_path):
    shapes = (tie(-1, 0) + tie(30, 0) + nplus(25.0)
              + [("nwell", 29, -1, 32, 2), ("metal1", 0, 5, 1, 6)])
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_lub_tie_needs_contact(tmp_path):
    floating = [box for box in tie(30, 0) if box[0] != "cont"]
    shapes = tie(-1, 0) + floating + nplus(25.0) + [("metal1", 0, 5, 1, 6)]
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_lub_tie_needs_psd(tmp_path):
    # Without pSD the contacted Activ is N+ itself, 26 um from the tie
    nsd_tap = [box for box in tie(25, 0) if box[0] != "psd"]
    shapes = tie(-1, 0) + nplus(10.0) + nsd_tap + [("metal1", 0, 5, 1, 6)]
    result = figures(draw(tmp_path / "lub.gds", shapes))
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(26.0, abs=0.002)


def test_lub_no_tie(tmp_path):
    shapes = nplus(5.0) + nplus(10.0, y=3) + [("metal1", 0, 5, 1, 6)]
    done = run(draw(tmp_path / "lub.gds", shapes))
    assert done.returncode == 0, done.stderr
    assert "lub_violations = 2" in done.stdout.splitlines()
    assert "lub_worst_um" not in done.stdout


def test_lub_hierarchy(tmp_path):
    # Tie drawn in a child cell placed 30 um to the right
    shapes = nplus(10.0) + [("metal1", 0, 5, 1, 6)]
    result = figures(draw(tmp_path / "lub.gds", shapes,
                          children=[("tap", tie(0, 0), (30, 0))]))
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(21.0, abs=0.002)


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------

def wide_case(tmp_path, shapes):
    return figures(draw(tmp_path / "wide.gds", BASE + shapes))


def pair(layer, width, space, run=5.0, neighbour=0.2, length=5.0):
    # Wide line of the given width and a neighbour beside it
    return ([(layer, 0, 0, width, length)]
            + [(layer, width + space, 0, width + space + neighbour, run)])


@pytest.mark.parametrize("space, violations", [(0.23, 0), (0.21, 1)])
def test_m1_wide(tmp_path, space, violations):
    result = wide_case(tmp_path, pair("metal1", 0.31, space))
    assert result["wide_space_m1e_violations"] == violations
    assert result["wide_space_violations"] == violations
    assert result["wide_space_m1e_um"] == pytest.approx(space, abs=1e-6)


def test_m1_narrow(tmp_path):
    result = wide_case(tmp_path, pair("metal1", 0.29, 0.21))
    assert result["wide_space_violations"] == 0
    assert "wide_space_m1e_um" not in result


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_m1_run(tmp_path, run, violations):
    result = wide_case(tmp_path, pair("metal1", 0.31, 0.21, run=run))
    assert result["wide_space_m1e_violations"] == violations


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_m2_run(tmp_path, run, violations):
    result = wide_case(tmp_path, pair("metal2", 0.40, 0.23, run=run))
    assert result["wide_space_m2e_violations"] == violations
    assert result["wide_space_violations"] == violations


@pytest.mark.parametrize("layer, name", [("metal2", "m2e"), ("metal3", "m3e"),
                                         ("metal4", "m4e"), ("metal5", "m5e")])
def test_metal_n_wide(tmp_path, layer, name):
    # 0.23 um passes Metal1's 0.22 um and fails the 0.24 um of Metal2 to 5
    result = wide_case(tmp_path, pair(layer, 0.40, 0.23))
    assert result[f"wide_space_{name}_violations"] == 1
    assert result["wide_space_violations"] == 1
    assert result[f"wide_space_{name}_um"] == pytest.approx(0.23, abs=1e-6)


def test_metal1_not_metal2_limit(tmp_path):
    result = wide_case(tmp_path, pair("metal1", 0.40, 0.23))
    assert result["wide_space_violations"] == 0
    assert result["wide_space_m1e_um"] == pytest.approx(0.23, abs=1e-6)


def test_metal2_not_metal1_width(tmp_path):
    # 0.35 um is wide on Metal1 and narrow on Metal2
    on_metal2 = wide_case(tmp_path, pair("metal2", 0.35, 0.21))
    assert on_metal2["wide_space_violations"] == 0
    assert "wide_space_m2e_um" not in on_metal2
    on_metal1 = wide_case(tmp_path, pair("metal1", 0.35, 0.21))
    assert on_metal1["wide_space_m1e_violations"] == 1


@pytest.mark.parametrize("layer, name", [("metal1", "m1f"), ("metal2", "m2f"),
                                         ("metal5", "m5f")])
@pytest.mark.parametrize("space, violations", [(0.59, 1), (0.61, 0)])
def test_ten_micron(tmp_path, layer, name, space, violations):
    result = wide_case(tmp_path, pair(layer, 10.1, space, run=12, neighbour=0.3,
                                      length=12))
    assert result[f"wide_space_{name}_violations"] == violations
    assert result["wide_space_violations"] == violations
    assert result[f"wide_space_{name}_um"] == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("width, run", [(9.9, 12), (10.1, 9.9)])
def test_ten_micron_limits(tmp_path, width, run):
    result = wide_case(tmp_path, pair("metal2", width, 0.59, run=run,
                                      neighbour=0.3, length=12))
    assert result["wide_space_m2f_violations"] == 0
    assert result["wide_space_violations"] == 0


@pytest.mark.parametrize("space, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2(tmp_path, space, violations):
    result = wide_case(tmp_path, pair("topmetal2", 5.1, space, run=60,
                                      neighbour=2.0, length=60))
    assert result["wide_space_tm2br_violations"] == violations
    assert result["wide_space_violations"] == violations
    assert result["wide_space_tm2br_um"] == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("width, run", [(4.9, 60), (5.1, 49)])
def test_topmetal2_limits(tmp_path, width, run):
    result = wide_case(tmp_path, pair("topmetal2", width, 4.9, run=run,
                                      neighbour=2.0, length=60))
    assert result["wide_space_tm2br_violations"] == 0


def test_topmetal2_inductor(tmp_path):
    shapes = pair("topmetal2", 5.1, 4.9, run=60, neighbour=2.0, length=60)
    shapes += [("ind", -1, -1, 6, 61)]
    result = wide_case(tmp_path, shapes)
    assert result["wide_space_tm2br_violations"] == 0


def test_two_wide_lines_once(tmp_path):
    result = wide_case(tmp_path, pair("metal2", 0.40, 0.23, neighbour=0.40))
    assert result["wide_space_m2e_violations"] == 1
    assert result["wide_space_m2e_um"] == pytest.approx(0.23, abs=1e-6)


def test_shielded_by_middle_line(tmp_path):
    # The far line is 0.52 um from the wide one, behind a narrow line
    shapes = [("metal1", 0, 0, 10.1, 12), ("metal1", 10.28, 0, 10.44, 12),
              ("metal1", 10.62, 0, 10.82, 12)]
    result = wide_case(tmp_path, shapes)
    assert result["wide_space_m1f_violations"] == 1
    assert result["wide_space_m1e_violations"] == 1
    assert result["wide_space_m1f_um"] == pytest.approx(0.18, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="a space that a short shape shields over "
                   "part of its run is dropped whole")
def test_partly_shielded(tmp_path):
    # A 0.2 um square in the gap covers 0.2 um of the 12 um run
    shapes = pair("metal2", 10.1, 0.59, run=12, neighbour=0.3, length=12)
    shapes += [("metal2", 10.295, 0, 10.495, 0.2)]
    result = wide_case(tmp_path, shapes)
    assert result["wide_space_m2f_violations"] == 1


@pytest.mark.parametrize("order", ["near left", "near right"])
def test_wide_worst_of_two(tmp_path, order):
    left, right = (0.22, 0.30) if order == "near left" else (0.30, 0.22)
    shapes = [("metal2", 0, 0, 0.4, 5),
              ("metal2", -left - 0.2, 0, -left, 5),
              ("metal2", 0.4 + right, 0, 0.4 + right + 0.2, 5)]
    result = wide_case(tmp_path, shapes)
    assert result["wide_space_m2e_violations"] == 1
    assert result["wide_space_m2e_um"] == pytest.approx(0.22, abs=1e-6)


# ----------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------

def test_missing_file(tmp_path):
    assert "no such file" in failure(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    failure(path)


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "whole.gds", BASE + nplus(5.0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    failure(cut)


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    done = subprocess.run([PYTHON, "-c", "import klayout.db as db, sys\n"
                           "layout = db.Layout()\nlayout.write(sys.argv[1])",
                           str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "no top cell" in failure(path)


@pytest.mark.parametrize("layer", ["activ", "metal1"])
def test_missing_layer(tmp_path, layer):
    shapes = [box for box in BASE + nplus(5.0) if box[0] != layer]
    assert "no " in failure(draw(tmp_path / "bare.gds", shapes))


def test_good_and_missing(tmp_path):
    good = draw(tmp_path / "good.gds", BASE + nplus(5.0))
    failure(good, tmp_path / "absent.gds")


def test_prefix(tmp_path):
    result = figures(draw(tmp_path / "good.gds", BASE), "--prefix", "ota_")
    assert result["ota_wide_space_violations"] == 0
