import json
import os
import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Runs under PYTHON_EXE, since the test Python has no klayout module.
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for name, boxes in json.loads(sys.argv[2]).items():
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def filler():
    """One shape on every layer the script needs, far off and narrow, with a small N+ area beside a tie, so it
    moves neither figure."""
    shapes = [box(NWELL, 995, 995, 1006, 1006), box(ACTIV, 1000, 1000, 1001, 1001), box(PSD, 999.8, 999.8, 1001.2, 1001.2),
              box(CONT, 1000.42, 1000.42, 1000.58, 1000.58), box(ACTIV, 1010, 1000, 1011, 1001)] + tie(1012, 1000, 1013, 1001)
    for i, layer in enumerate(METALS.values()):
        shapes.append(box(layer, 1000 + 5 * i, 1020, 1000.2 + 5 * i, 1020.2))
    return shapes


def tie(x1, y1, x2, y2):
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2), box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)]


def draw(path, shapes, cells=None):
    cells = cells or {"kutvane_core": shapes + filler()}
    subprocess.run([PYTHON_EXE, "-c", DRAW, str(path), json.dumps(cells)], check=True, timeout=60)
    return path


def measure(path):
    done = subprocess.run([PYTHON_EXE, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def figures(path):
    code, out, err = measure(path)
    assert code == 0, err
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["lu_b_max_um", "wide_space_margin_um"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# TIE REACH
STRIP = [box(ACTIV, 0, 0, 60, 1)]


def test_strip_with_one_tie_reads_its_far_end(tmp_path):
    reach = figures(draw(tmp_path / "one.gds", STRIP + tie(-3, -1, -2, 2)))["lu_b_max_um"]
    assert 62.0 <= reach <= 62.1


def test_strip_with_a_tie_at_each_end_reads_its_middle(tmp_path):
    reach = figures(draw(tmp_path / "two.gds", STRIP + tie(-3, -1, -2, 2) + tie(62, -1, 63, 2)))["lu_b_max_um"]
    assert 32.0 <= reach <= 32.1


@pytest.mark.xfail(strict=True, reason="listed miss: the case as first stated expects under 20 um, but the middle "
                                       "of a 60 um strip lies 32 um from a tie at each end")
def test_strip_with_a_tie_at_each_end_reads_under_20_um(tmp_path):
    reach = figures(draw(tmp_path / "two.gds", STRIP + tie(-3, -1, -2, 2) + tie(62, -1, 63, 2)))["lu_b_max_um"]
    assert reach < 20


def test_strip_with_a_third_tie_below_its_middle_is_within_reach(tmp_path):
    # The farthest point sits 13.89 um along the strip, 15.89 um from the end tie and from the middle one.
    shapes = STRIP + tie(-3, -1, -2, 2) + tie(62, -1, 63, 2) + tie(29.5, -3, 30.5, -2)
    reach = figures(draw(tmp_path / "three.gds", shapes))["lu_b_max_um"]
    assert 15.89 <= reach <= 15.95 < 20


def test_active_in_nwell_and_uncontacted_p_plus_are_neither_n_plus_nor_tie(tmp_path):
    shapes = STRIP + tie(-3, -1, -2, 2) + [box(NWELL, 70, -5, 90, 5), box(ACTIV, 75, 0, 85, 1),
                                           box(ACTIV, 30, 3, 31, 4), box(PSD, 29.8, 2.8, 31.2, 4.2)]
    assert figures(draw(tmp_path / "well.gds", shapes))["lu_b_max_um"] == pytest.approx(62.0, abs=0.1)


# WIDE-LINE SPACE
def test_notch_inside_one_metal1_polygon(tmp_path):
    line, finger, strap = box(METALS["M1"], 0, 0, 1, 5), box(METALS["M1"], 1.21, 0, 1.41, 5), box(METALS["M1"], 0, -0.5, 1.41, 0)
    margin = figures(draw(tmp_path / "notch.gds", [line, finger, strap]))["wide_space_margin_um"]
    assert margin == pytest.approx(-0.01, abs=1e-9)


def test_separate_lines_read_the_same_in_either_order(tmp_path):
    first, second = box(METALS["M2"], 0, 0, 1, 4), box(METALS["M2"], 1.3, 0, 1.9, 4)
    forward = figures(draw(tmp_path / "forward.gds", [first, second]))["wide_space_margin_um"]
    backward = figures(draw(tmp_path / "backward.gds", [second, first]))["wide_space_margin_um"]
    assert forward == backward == pytest.approx(0.06, abs=1e-9)


@pytest.mark.parametrize("shapes, margin", [
    ([box(METALS["M2"], 0, 0, 1, 5), box(METALS["M2"], 1.23, 0, 1.43, 5)], -0.01),
    ([box(METALS["M3"], 0, 0, 12, 12), box(METALS["M3"], 12.5, 0, 13, 12)], -0.1),
    ([box(METALS["M5"], 0, 0, 0.4, 5), box(METALS["M5"], 0.64, 0, 0.84, 5)], 0.0),
    ([box(METALS["TM2"], 0, 0, 6, 60), box(METALS["TM2"], 10.9, 0, 16.9, 60)], -0.1),
])
def test_each_metal_class(tmp_path, shapes, margin):
    assert figures(draw(tmp_path / "class.gds", shapes))["wide_space_margin_um"] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("shapes", [
    [box(METALS["M1"], 0, 0, 0.3, 5), box(METALS["M1"], 0.5, 0, 0.7, 5)],
    [box(METALS["M1"], 0, 0, 1, 5), box(METALS["M1"], 1.21, 2, 1.41, 3)],
])
def test_line_at_the_width_or_run_is_not_wide(tmp_path, shapes):
    code, out, err = measure(draw(tmp_path / "edge.gds", shapes))
    assert code == 0 and "wide_space_margin_um = 2.000" in out and "lower bound" in err


# FAILURES
def test_missing_gds_fails(tmp_path):
    code, out, err = measure(tmp_path / "absent.gds")
    assert code != 0 and "no GDS" in err and out == ""


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, out, err = measure(path)
    assert code != 0 and out == ""


def test_missing_metal_fails(tmp_path):
    shapes = [shape for shape in filler() if tuple(shape[:2]) != METALS["M5"]]
    path = draw(tmp_path / "nometal5.gds", None, {"kutvane_core": shapes})
    code, out, err = measure(path)
    assert code != 0 and "Metal5" in err


def test_two_top_cells_without_the_core_fail(tmp_path):
    path = draw(tmp_path / "tops.gds", None, {"first": filler(), "second": filler()})
    code, out, err = measure(path)
    assert code != 0 and "top cells" in err
