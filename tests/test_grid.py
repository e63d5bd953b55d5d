"""The grid check on the built library and on edited copies of its views."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from otlibcheck.checks import grid
from otlibcheck.findings import InputError
from otlibcheck.manifest import load_manifest
from otlibcheck.views import load_library

from conftest import broken_template, copied_manifest, edit_gds, edit_lef

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "library" / "otl12t.toml"
TEMPLATE = ROOT / "template" / "otl12t.toml"
LAYERS = {"li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5), "met1": (68, 20), "boundary": (235, 4)}


# copies of the built views
def copy_library(folder, template=TEMPLATE):
    return copied_manifest(folder, template)


def audit(manifest):
    return grid.run(load_library(manifest))


def summary(found):
    return [(finding.cell, finding.rule, finding.measured, finding.place) for finding in found]


def shapes(layout, cell, key):
    return cell.shapes(layout.layer(*LAYERS[key]))


def label_of(layout, cell, pin):
    [label] = [shape for shape in shapes(layout, cell, "li1_label").each()
               if shape.is_text() and shape.text.string == pin]
    return label


def move_pin(folder, cell, pin, dx, dy):
    """Pin's li1 and li1_pin shapes and its label in the GDS, and its port in the LEF, moved by (dx, dy) um."""
    def gds(layout, top):
        label = label_of(layout, top, pin)
        point = label.text.trans.disp
        shift = db.DTrans(db.DVector(dx, dy))
        for key in ("li1", "li1_pin"):
            [shape] = [shape for shape in shapes(layout, top, key).each()
                       if not shape.is_text() and shape.polygon.inside(point)]
            shape.transform(shift)
        label.transform(shift)

    def lef(text):
        block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)

        def moved(match):
            left, bottom, right, top = (float(value) for value in match.groups())
            return f"RECT {left + dx:.3f} {bottom + dy:.3f} {right + dx:.3f} {top + dy:.3f} ;"

        port = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", moved, block[0])
        return text[:block.start()] + port + text[block.end():]

    edit_gds(folder, cell, gds)
    edit_lef(folder, cell, lef)


def resize(folder, cell, dx=0.0, dy=0.0):
    """GDS boundary and LEF SIZE grown by (dx, dy) um at the top right."""
    def gds(layout, top):
        [shape] = list(shapes(layout, top, "boundary").each())
        box = shape.dbox
        shape.dbox = db.DBox(box.left, box.bottom, box.right + dx, box.top + dy)

    def lef(text):
        def grown(match):
            return f"SIZE {float(match[1]) + dx:.3f} BY {float(match[2]) + dy:.3f} ;"
        return re.sub(r"SIZE (\S+) BY (\S+) ;", grown, text)

    edit_gds(folder, cell, gds)
    edit_lef(folder, cell, lef)


def add_polygon(folder, cell, key, points):
    def gds(layout, top):
        shapes(layout, top, key).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    edit_gds(folder, cell, gds)


# the built library
def test_built_library_is_clean():
    assert audit(MANIFEST) == []


def test_rules_are_declared():
    assert grid.RULES == ("vertex", "width", "height", "landing")


# arithmetic in database units
def test_micron_lengths_are_exact_in_dbu():
    # 1.15 / 0.001 is 1149.9999999999998 in floating point
    assert grid.in_dbu(1.15, 0.001) == 1150
    assert grid.off_by(grid.in_dbu(1.15, 0.001), grid.in_dbu(0.005, 0.001)) == 0


def test_off_by_hand_calculation():
    # 1.003 um lies between 1.000 and 1.005 on the 0.005 grid, 0.002 from 1.005
    assert grid.off_by(1003, 5) == 2
    # tracks at 0.23 + k * 0.46 um; 1.155 is 0.005 from 1.15
    assert grid.off_by(1155, 460, 230) == 5
    assert grid.nearest(1155, 460, 230) == 1150


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vertex_either_order(order):
    points = [("met1", db.Point(1001, 1000)), ("li1", db.Point(1003, 2000)), ("poly", db.Point(1005, 3000))]
    count, (distance, layer, point) = grid.worst_vertex(points[::order], 5)
    assert (count, distance, layer, point) == (2, 2, "li1", db.Point(1003, 2000))


# vertex
def test_vertex_hand_calculation(tmp_path):
    manifest = copy_library(tmp_path)
    add_polygon(tmp_path, "otl12t__inv_1", "met1", [(1.003, 1.0), (1.1, 1.0), (1.1, 1.1)])
    [finding] = audit(manifest)
    assert (finding.cell, finding.rule, finding.place, finding.limit) == ("otl12t__inv_1", "vertex", (1.003, 1.0), 0)
    assert finding.measured == pytest.approx(0.002)
    assert finding.layer == "met1 68/20"
    assert finding.reason.startswith("1 GDS vertex off the 0.005 um manufacturing grid")


@pytest.mark.parametrize("x, flagged", [(1.001, True), (1.005, False)])
def test_vertex_limit(tmp_path, x, flagged):
    manifest = copy_library(tmp_path)
    add_polygon(tmp_path, "otl12t__inv_1", "met1", [(x, 1.0), (1.1, 1.0), (1.1, 1.1)])
    found = audit(manifest)
    assert summary(found) == ([("otl12t__inv_1", "vertex", pytest.approx(0.001), (x, 1.0))] if flagged else [])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vertex_in_gds_either_order(tmp_path, order):
    manifest = copy_library(tmp_path)
    triangles = [[(1.001, 1.0), (1.1, 1.0), (1.1, 1.1)], [(1.003, 2.0), (1.1, 2.0), (1.1, 2.1)]]
    for points in triangles[::order]:
        add_polygon(tmp_path, "otl12t__inv_1", "met1", points)
    [finding] = audit(manifest)
    assert (finding.place, finding.measured) == ((1.003, 2.0), pytest.approx(0.002))
    assert finding.reason.startswith("2 GDS vertices")


def test_vertex_in_lef(tmp_path):
    manifest = copy_library(tmp_path)
    edit_lef(tmp_path, "otl12t__inv_1", lambda text: text.replace("RECT 0.145 2.125 0.595 2.295 ;",
                                                                  "RECT 0.145 2.125 0.598 2.295 ;"))
    [finding] = audit(manifest)
    assert (finding.rule, finding.layer, finding.measured) == ("vertex", "li1.PIN", pytest.approx(0.002))
    assert finding.place in ((0.598, 2.125), (0.598, 2.295))
    assert finding.reason.startswith("2 LEF vertices")


# width and height
@pytest.mark.parametrize("dx, flagged", [(0.005, True), (-0.005, True), (0.46, False)])
def test_width(tmp_path, dx, flagged):
    manifest = copy_library(tmp_path)
    resize(tmp_path, "otl12t__inv_1", dx=dx)
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    # 1.38 um is three sites of 0.46 um, so 1.385 and 1.375 are each 0.005 um from it
    assert [(finding.rule, finding.layer, finding.measured) for finding in found] == [
        ("width", "boundary 235/4", pytest.approx(0.005)), ("width", "OUTLINE", pytest.approx(0.005))]
    assert "(3 sites are 1.38 um)" in found[0].reason


@pytest.mark.parametrize("dy, flagged", [(0.005, True), (0.0, False)])
def test_height(tmp_path, dy, flagged):
    manifest = copy_library(tmp_path)
    if dy:
        resize(tmp_path, "otl12t__inv_1", dy=dy)
    found = audit(manifest)
    expected = [("height", "boundary 235/4", pytest.approx(0.005)), ("height", "OUTLINE", pytest.approx(0.005))]
    assert [(finding.rule, finding.layer, finding.measured) for finding in found] == (expected if flagged else [])


def test_height_follows_the_template(tmp_path):
    template = tmp_path / "template.toml"
    template.write_text(TEMPLATE.read_text().replace("height = 4.08", "height = 4.42"))
    found = audit(copy_library(tmp_path, template))
    # 4.42 - 4.08 = 0.34, in both views of every cell
    cells = load_manifest(MANIFEST).cells
    assert sorted((finding.cell, finding.rule, finding.layer) for finding in found) == sorted(
        [(cell, "height", "boundary 235/4") for cell in cells] + [(cell, "height", "OUTLINE") for cell in cells])
    assert [finding.measured for finding in found] == [pytest.approx(0.34)] * 2 * len(cells)


# landing
@pytest.mark.parametrize("dx, dy, flagged", [(0.005, 0.0, True), (0.46, 0.0, False),
                                             (0.0, 0.005, True), (0.0, 0.34, False)])
def test_pin_off_track_fault(tmp_path, dx, dy, flagged):
    manifest = copy_library(tmp_path)
    move_pin(tmp_path, "otl12t__xor2_1", "A", dx, dy)
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    place = (round(1.15 + dx, 6), round(2.21 + dy, 6))
    assert summary(found) == [("otl12t__xor2_1", "landing", pytest.approx(0.005), place)]
    assert (f"off track by {dx:g} um in x and {dy:g} um in y from the crossing at (1.15, 2.21)"
            in found[0].reason)


@pytest.mark.parametrize("dx, dy", [(0.005, 0.01), (0.01, 0.005)])
def test_worst_off_track_part_either_order(tmp_path, dx, dy):
    manifest = copy_library(tmp_path)
    move_pin(tmp_path, "otl12t__xor2_1", "A", dx, dy)
    [finding] = audit(manifest)
    assert (finding.rule, finding.measured) == ("landing", pytest.approx(0.01))
    assert f"{dx:g} um in x and {dy:g} um in y" in finding.reason


@pytest.mark.parametrize("grow, flagged", [(-0.005, True), (0.005, False)])
def test_landing_square_inside_pin(tmp_path, grow, flagged):
    # inv_1's pin A is exactly one landing (0.17 um) tall, centred on its label at y = 2.21
    manifest = copy_library(tmp_path)

    def gds(layout, top):
        point = label_of(layout, top, "A").text.trans.disp
        [shape] = [shape for shape in shapes(layout, top, "li1_pin").each() if shape.polygon.inside(point)]
        box = shape.dbox
        shape.dbox = db.DBox(box.left, box.bottom, box.right, box.top + grow)

    edit_gds(tmp_path, "otl12t__inv_1", gds)
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.rule, finding.place) == ("landing", (0.145, 2.29, 0.315, 2.295))
    assert "landing square on label A is not inside" in finding.reason


def test_label_outside_its_pin(tmp_path):
    manifest = copy_library(tmp_path)
    edit_gds(tmp_path, "otl12t__inv_1",
             lambda layout, top: label_of(layout, top, "A").transform(db.DTrans(db.DVector(0, 1.02))))
    found = audit(manifest)
    assert sorted(finding.reason for finding in found) == [
        "a li1_pin shape has no label on li1_label", "label A lies outside every li1_pin shape"]
    assert {finding.place for finding in found} == {(0.23, 3.23), (0.145, 2.125, 0.595, 2.295)}


def test_pin_with_no_label(tmp_path):
    manifest = copy_library(tmp_path)
    edit_gds(tmp_path, "otl12t__inv_1", lambda layout, top: top.shapes(layout.layer(*LAYERS["li1_label"]))
             .erase(label_of(layout, top, "A")))
    found = audit(manifest)
    assert sorted(finding.reason for finding in found) == [
        "a li1_pin shape has no label on li1_label",
        "pin A has li1 shapes in the LEF but no label on li1_label in the GDS"]


# missing or garbled input
@pytest.mark.parametrize("key, line", [
    ("manufacturing_grid", "manufacturing_grid = 0.005"),
    ("site.width", "width = 0.46"),
    ("tracks.vertical_pitch", "vertical_pitch = 0.46"),
    ("tracks.horizontal_offset", "horizontal_offset = 0.17"),
    ("pins.landing_size", "landing_size = 0.17"),
    ("pins.layer", 'layer = "li1"'),
    ("rails.power", 'power = "VPWR"'),
    ("layers.li1_label", "li1_label = [67, 5]"),
])
@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_template_key_missing_or_garbled(tmp_path, key, line, fault):
    template = broken_template(tmp_path, line, fault)
    manifest = copy_library(tmp_path, template)
    with pytest.raises(InputError, match=re.escape(key)):
        audit(manifest)


def test_garbled_gds(tmp_path):
    manifest = copy_library(tmp_path)
    (tmp_path / "gds" / "otl12t__xor2_1.gds").write_bytes(b"not a GDS stream\n")
    with pytest.raises(InputError, match="otl12t__xor2_1.gds"):
        audit(manifest)


# planted fault: one cell 5 nm wider than its sites
@pytest.mark.parametrize("dx, flagged", [(0.005, True), (0.46, False)])
def test_wider_cell_fault(tmp_path, dx, flagged):
    manifest = copy_library(tmp_path)
    resize(tmp_path, "otl12t__inv_1", dx=dx)
    found = audit(manifest)
    expected = [("otl12t__inv_1", "width", pytest.approx(0.005), (1.385, 2.04))] * 2
    assert summary(found) == (expected if flagged else [])
