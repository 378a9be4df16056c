import json
import os
import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Runs under PYTHON_EXE, since the test Python has no klayout module. A cell is a list of boxes, or a dict of boxes,
# texts and placed cells as in tests/cases/macro_bias.json.
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cells = json.loads(sys.argv[2])
for name in cells:
    layout.create_cell(name)
for name, content in cells.items():
    cell = layout.cell(name)
    content = content if isinstance(content, dict) else {"boxes": content}
    for layer, datatype, x1, y1, x2, y2 in content.get("boxes", []):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    for layer, datatype, x, y, text in content.get("texts", []):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    for other, x, y in content.get("cells", []):
        cell.insert(db.DCellInstArray(layout.cell(other).cell_index(), db.DTrans(db.DVector(x, y))))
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
    cells = cells or {"kutvane": shapes + filler()}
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


def test_shapes_of_placed_cells_count_where_they_are_placed(tmp_path):
    # The macro's shapes are in its placed cells: the strip and a tie in one cell, placed 100 um up, and the far
    # tie in another, placed at the top cell's origin with its shapes 100 um up.
    cells = {"kutvane": {"boxes": filler(), "cells": [["core", 0, 100], ["bias", 0, 0]]},
             "core": STRIP + tie(-3, -1, -2, 2),
             "bias": [[layer, datatype, x1, y1 + 100, x2, y2 + 100] for layer, datatype, x1, y1, x2, y2 in tie(62, -1, 63, 2)]}
    reach = figures(draw(tmp_path / "placed.gds", None, cells))["lu_b_max_um"]
    assert 32.0 <= reach <= 32.1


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
    path = draw(tmp_path / "nometal5.gds", None, {"kutvane": shapes})
    code, out, err = measure(path)
    assert code != 0 and "Metal5" in err


def test_two_top_cells_without_the_macro_fail(tmp_path):
    path = draw(tmp_path / "tops.gds", None, {"first": filler(), "second": filler()})
    code, out, err = measure(path)
    assert code != 0 and "top cells" in err


# MACRO
# layout/kutvane.py places the core and a stand-in bias (tests/cases/macro_bias.json) as the top cell kutvane, the
# macro that the rules bench measures, and writes its LEF abstract.
MACRO = ROOT / "layout" / "kutvane.py"
MOCK_BIAS = json.loads((ROOT / "tests" / "cases" / "macro_bias.json").read_text())["cells"]
LEF_SPACE = {"Metal2": 0.21, "Metal4": 0.21}  # the kit's tech LEF spacing on the pins' metals, as in layout/kutvane.py
PORTS = {"vdd": "Metal2", "vss": "Metal2", "ref": "Metal4", "sense": "Metal4", "out": "Metal4", "high_drive": "Metal4",
         "en": "Metal4"}

# Prints the core's labels as JSON: {text: [x, y]}, and its box's bottom.
CORE_LABELS = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell("kutvane_core")
found = {}
for index in layout.layer_indexes():
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found[shape.text.string] = [shape.text.x * layout.dbu, shape.text.y * layout.dbu]
print(json.dumps({"labels": found, "bottom": cell.dbbox().bottom}))
"""


@pytest.fixture(scope="module")
def core_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "kutvane_core.gds"
    subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "kutvane_core.py"), str(path)], check=True, timeout=300)
    return path


@pytest.fixture(scope="module")
def core_labels(core_gds):
    done = subprocess.run([PYTHON_EXE, "-c", CORE_LABELS, str(core_gds)], capture_output=True, text=True, check=True, timeout=60)
    return json.loads(done.stdout)


def bias(edit=None):
    cells = json.loads(json.dumps(MOCK_BIAS))
    if edit:
        edit(cells["kutvane_bias"])
    return cells


def build(tmp_path, core_gds, cells):
    bias_gds = draw(tmp_path / "kutvane_bias.gds", None, cells)
    gds = tmp_path / "kutvane.gds"
    done = subprocess.run([PYTHON_EXE, str(MACRO), str(core_gds), str(bias_gds), str(gds)], capture_output=True, text=True,
                          timeout=300)
    return done, gds


def read_lef(path):
    """{"size": (w, h), "pins": {name: [(layer, x1, y1, x2, y2)]}, "obs": {layer: [(x1, y1, x2, y2)]}}."""
    found, pin, layer, words = {"pins": {}, "obs": {}}, None, None, path.read_text().replace(";", " ; ").split()
    for at, word in enumerate(words):
        if word == "SIZE":
            found["size"] = (float(words[at + 1]), float(words[at + 3]))
        elif word == "PIN":
            pin = found["pins"].setdefault(words[at + 1], [])
        elif word == "OBS":
            pin = None
        elif word == "LAYER":
            layer = words[at + 1]
        elif word == "RECT":
            rect = tuple(float(value) for value in words[at + 1:at + 5])
            if pin is None:
                found["obs"].setdefault(layer, []).append(rect)
            else:
                pin.append((layer, *rect))
    return found


def test_macro_brings_every_port_to_its_edge(tmp_path, core_gds):
    done, gds = build(tmp_path, core_gds, bias())
    assert done.returncode == 0, done.stderr
    lef = tmp_path / "kutvane.lef"
    done = subprocess.run([PYTHON_EXE, str(MACRO), "--lef", str(gds), str(lef)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    found = read_lef(lef)
    width, height = found["size"]
    assert list(found["pins"]) == list(PORTS)
    for name, layer in PORTS.items():
        assert [shape[0] for shape in found["pins"][name]] == [layer]
        _, x1, y1, x2, y2 = found["pins"][name][0]
        assert 0 <= x1 < x2 <= width and 0 <= y1 < y2 <= height
        assert 0 in (x1, y1) or x2 == width or y2 == height, f"{name} is not at the edge"
    out, vss, vdd = found["pins"]["out"][0], found["pins"]["vss"][0], found["pins"]["vdd"][0]
    assert out[4] - out[2] == pytest.approx(1.0) and vss[4] - vss[2] == pytest.approx(2.0) and vdd[3] - vdd[1] == pytest.approx(2.0)
    assert set(found["obs"]) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    for layer, rects in found["obs"].items():
        # every metal is obstructed over the whole outline, less only the pins on it and their space
        assert (min(r[0] for r in rects), min(r[1] for r in rects)) == (0, 0), layer
        assert (max(r[2] for r in rects), max(r[3] for r in rects)) == (pytest.approx(width), pytest.approx(height)), layer
        pins = [shape[1:] for shapes in found["pins"].values() for shape in shapes if shape[0] == layer]
        kept = sum(clipped_area(grown(pin, LEF_SPACE[layer]), width, height) for pin in pins)
        area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in rects)
        assert width * height - kept - 1e-3 <= area <= width * height + 1e-3, layer
        for x1, y1, x2, y2 in rects:
            assert not any(x1 < px2 and px1 < x2 and y1 < py2 and py1 < y2 for px1, py1, px2, py2 in pins), layer
    assert figures(gds)["lu_b_max_um"] < 20  # the rules script measures the placed macro


def grown(rect, by):
    x1, y1, x2, y2 = rect
    return x1 - by, y1 - by, x2 + by, y2 + by


def clipped_area(rect, width, height):
    x1, y1, x2, y2 = max(rect[0], 0), max(rect[1], 0), min(rect[2], width), min(rect[3], height)
    return max(x2 - x1, 0) * max(y2 - y1, 0)


def test_missing_bias_pin_fails(tmp_path, core_gds):
    def edit(cell):
        cell["texts"] = [text for text in cell["texts"] if text[4] != "vbnc"]
    done, gds = build(tmp_path, core_gds, bias(edit))
    assert done.returncode == 1 and "no label vbnc" in done.stderr and not gds.exists()


def pins_at(cell, core_labels, heights):
    """Moves the stand-in's bias pins to the given heights of the core, {line: line's core trunk or a number}."""
    for index, (line, height) in enumerate(heights.items()):
        y = core_labels["labels"][height][1] if isinstance(height, str) else height
        y -= core_labels["bottom"]  # the cells' bottoms are level, and the stand-in's is at 0
        cell["boxes"][6 + index] = [50, 0, 0, y - 0.2, 30 + 5 * index, y + 0.2]
        cell["texts"][2 + index] = [50, 25, 0.3, y, line]


def test_pin_level_with_another_lines_trunk_orders_the_jogs(tmp_path, core_gds, core_labels):
    # vbpc's pin is level with vbnc's trunk, so vbnc's run from the core must end before vbpc's run into the bias
    # starts, though vbnc's trunk is the lowest and would take the last column.
    def edit(cell):
        pins_at(cell, core_labels, {"vbn": 20.0, "vbp": 40.0, "vbpc": "vbnc", "vbnc": 60.0})
    done, gds = build(tmp_path, core_gds, bias(edit))
    assert done.returncode == 0, done.stderr


def test_pins_crossing_each_others_trunks_fail(tmp_path, core_gds, core_labels):
    def edit(cell):
        pins_at(cell, core_labels, {"vbn": "vbnc", "vbp": 40.0, "vbpc": 60.0, "vbnc": "vbn"})
    done, gds = build(tmp_path, core_gds, bias(edit))
    assert done.returncode == 1 and "no order of jog columns" in done.stderr and not gds.exists()
