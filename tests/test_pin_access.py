"""The pin_access check on the built library and on edited copies of its views."""

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from otlibcheck.checks import CHECKS, grid, pin_access
from otlibcheck.findings import InputError
from otlibcheck.manifest import load_manifest
from otlibcheck.views import load_library

from conftest import broken_template, copied_manifest, edit_gds, edit_lef

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "library" / "otl12t.toml"
TEMPLATE = ROOT / "template" / "otl12t.toml"
INV = "otl12t__inv_1"
XOR2 = "otl12t__xor2_1"
LAYERS = {"li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5), "mcon": (67, 44), "met1": (68, 20)}

# an mcon-sized square of li1 on the crossing of track x = 0.23 with met1 track 1, 6 or 10
SQUARE_TRACK_1 = ("li1", (0.145, 0.425, 0.315, 0.595))
SQUARE_TRACK_6 = ("li1", (0.145, 2.125, 0.315, 2.295))
SQUARE_TRACK_10 = ("li1", (0.145, 3.485, 0.315, 3.655))


# copies of the built views
def audit(manifest):
    return pin_access.run(load_library(manifest))


def shapes(layout, cell, key):
    return cell.shapes(layout.layer(*LAYERS[key]))


def pin_block(text, pin):
    return re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)


def set_pin(folder, cell, pin, rects):
    """The pin's LEF port replaced by [(layer, (left, bottom, right, top))] in um."""
    def lef(text):
        block = pin_block(text, pin)
        port = re.search(r"^    PORT\n.*?^    END\n", block[0], re.M | re.S)
        lines = "".join(f"      LAYER {layer} ;\n        RECT {' '.join(f'{value:.3f}' for value in rect)} ;\n"
                        for layer, rect in rects)
        changed = block[0][:port.start()] + "    PORT\n" + lines + "    END\n" + block[0][port.end():]
        return text[:block.start()] + changed + text[block.end():]

    edit_lef(folder, cell, lef)


def move_rail_edge(folder, cell, rail, edge):
    """The inner edge of a met1 rail, in the GDS and in the LEF, moved to edge um."""
    def gds(layout, top):
        [shape] = [shape for shape in shapes(layout, top, "met1").each()
                   if (shape.box.bottom < 0) == (rail == "VGND")]
        box = shape.dbox
        shape.dbox = db.DBox(box.left, box.bottom, box.right, edge) if rail == "VGND" else \
            db.DBox(box.left, edge, box.right, box.top)

    def lef(text):
        block = pin_block(text, rail)
        old = "-0.240 1.380 0.240" if rail == "VGND" else "3.840 1.380 4.320"
        new = f"-0.240 1.380 {edge:.3f}" if rail == "VGND" else f"{edge:.3f} 1.380 4.320"
        assert block[0].count(old) == 1
        return text[:block.start()] + block[0].replace(old, new) + text[block.end():]

    edit_gds(folder, cell, gds)
    edit_lef(folder, cell, lef)


def add_obstruction(folder, cell, layer, rect):
    def lef(text):
        lines = f"  OBS\n      LAYER {layer} ;\n        RECT {' '.join(f'{value:.3f}' for value in rect)} ;\n  END\n"
        return text.replace(f"END {cell}\n", lines + f"END {cell}\n")

    edit_lef(folder, cell, lef)


def move_pin(folder, cell, pin, dx, dy):
    """Pin's li1 and li1_pin shapes and its label in the GDS, and its port in the LEF, moved by (dx, dy) um."""
    def gds(layout, top):
        [label] = [shape for shape in shapes(layout, top, "li1_label").each()
                   if shape.is_text() and shape.text.string == pin]
        point = label.text.trans.disp
        shift = db.DTrans(db.DVector(dx, dy))
        for key in ("li1", "li1_pin"):
            [shape] = [shape for shape in shapes(layout, top, key).each()
                       if not shape.is_text() and shape.polygon.inside(point)]
            shape.transform(shift)
        label.transform(shift)

    def lef(text):
        block = pin_block(text, pin)

        def moved(match):
            left, bottom, right, top = (float(value) for value in match.groups())
            return f"RECT {left + dx:.3f} {bottom + dy:.3f} {right + dx:.3f} {top + dy:.3f} ;"

        return text[:block.start()] + re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", moved, block[0]) + text[block.end():]

    edit_gds(folder, cell, gds)
    edit_lef(folder, cell, lef)


def by_pin(found):
    return {finding.extra["pin"]: finding for finding in found}


# the built library
def test_rules_and_registration():
    assert pin_access.RULES == ("landing",)
    assert list(CHECKS)[-1] == "pin_access" and CHECKS["pin_access"] is pin_access.run


def test_every_pin_of_the_built_library_lands():
    found = pin_access.verdicts(load_library(MANIFEST))
    cells = load_manifest(MANIFEST).cells
    expected = {("inv_1", "A"), ("inv_1", "Y"), ("conb_1", "HI"), ("conb_1", "LO"),
                ("xor2_1", "A"), ("xor2_1", "B"), ("xor2_1", "Y"), ("gt1_1", "A"), ("gt1_1", "B"), ("gt1_1", "Y"),
                ("buf_2", "A"), ("buf_2", "Y")}
    assert set(found) == {(f"otl12t__{cell}", pin) for cell, pin in expected}
    assert {cell for cell, pin in found} | {"otl12t__tap_1", "otl12t__fill_1", "otl12t__fill_2"} == set(cells)
    assert [finding for finding in found.values() if finding is not None] == []


# pad spacing to a rail
@pytest.mark.parametrize("edge, flagged", [(0.255, False), (0.26, True)])
def test_pad_spacing_to_the_rail_on_track_1(tmp_path, edge, flagged):
    # The pad on track 1 (y = 0.51) runs along x, 0.17 + 2 * 0.03 = 0.23 um tall, so its
    # bottom edge is at 0.51 - 0.115 = 0.395 and keeps 0.395 - 0.26 = 0.135 um from the
    # VGND rail moved up to 0.26, against m1.2 0.14 um.
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_1])
    move_rail_edge(tmp_path, INV, "VGND", edge)
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.cell, finding.check, finding.rule, finding.layer) == (INV, "pin_access", "landing", "li1")
    assert finding.extra == {"pin": "A", "tried": 1, "stopped_by": "m1.2"}
    assert (finding.measured, finding.limit) == (pytest.approx(0.135), pytest.approx(0.14))
    assert finding.place == (0.085, 0.395, 0.375, 0.625)
    assert finding.reason == (
        "pin A has no legal mcon landing on li1 (1 tried). The best is at (0.23, 0.51) with the met1 pad "
        "along x: the met1 pad is 0.135 um from the VGND rail, 0.005 um short of m1.2 0.14 um")


def test_pad_along_y_is_tried_where_the_template_allows_it(tmp_path):
    # with no track held to a pad along x, the pad along y is tried on track 1 as well, and it
    # comes 0.03 um closer to the rail (0.395 - 0.03 - 0.26 = 0.105 um)
    text = TEMPLATE.read_text()
    assert text.count("\npad_along_x_tracks = [1, 10]\n") == 1
    template = tmp_path / "template.toml"
    template.write_text(text.replace("\npad_along_x_tracks = [1, 10]\n", "\npad_along_x_tracks = []\n"))
    manifest = copied_manifest(tmp_path, template)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_1])
    move_rail_edge(tmp_path, INV, "VGND", 0.26)
    [finding] = audit(manifest)
    assert (finding.extra["tried"], finding.measured) == (2, pytest.approx(0.135))
    assert "(0.23, 0.51) with the met1 pad along y: the met1 pad is 0.105 um from the VGND rail" in finding.reason


@pytest.mark.parametrize("ground, power, rail, place", [
    (0.26, 3.81, "VGND", (0.085, 0.395, 0.375, 0.625)),
    (0.27, 3.82, "VPWR", (0.085, 3.455, 0.375, 3.685)),
])
def test_least_shortfall_of_one_pin_in_either_order(tmp_path, ground, power, rail, place):
    # one pin with a landing on track 1 and one on track 10, each 0.135 or 0.125 um from its rail
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_1, SQUARE_TRACK_10])
    move_rail_edge(tmp_path, INV, "VGND", ground)
    move_rail_edge(tmp_path, INV, "VPWR", power)
    [finding] = audit(manifest)
    assert (finding.extra["pin"], finding.extra["tried"]) == ("A", 2)
    assert (finding.measured, finding.place) == (pytest.approx(0.135), place)
    assert f"the met1 pad is 0.135 um from the {rail} rail" in finding.reason.split(". The next")[0]
    assert "0.125 um from the" in finding.reason.split(". The next")[1]


@pytest.mark.parametrize("ground, power, expected", [
    (0.26, 3.815, {"A": 0.135, "Y": 0.13}),
    (0.265, 3.82, {"A": 0.13, "Y": 0.135}),
])
def test_each_pin_reports_its_own_best_in_either_order(tmp_path, ground, power, expected):
    # A on track 1 against VGND, Y on track 10 (y = 3.57, pad top 3.685) against VPWR
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_1])
    set_pin(tmp_path, INV, "Y", [("li1", (1.065, 3.485, 1.235, 3.655))])
    move_rail_edge(tmp_path, INV, "VGND", ground)
    move_rail_edge(tmp_path, INV, "VPWR", power)
    found = by_pin(audit(manifest))
    assert {pin: finding.measured for pin, finding in found.items()} == pytest.approx(expected)
    assert "VGND rail" in found["A"].reason and "VPWR rail" in found["Y"].reason


# off-track pins
def test_pin_off_track_in_x_lands_and_grid_flags_it(tmp_path):
    manifest = copied_manifest(tmp_path)
    move_pin(tmp_path, XOR2, "A", 0.005, 0.0)
    library = load_library(manifest)
    assert pin_access.run(library) == []
    assert [(finding.cell, finding.rule) for finding in grid.run(library)] == [(XOR2, "landing")]


def test_pin_off_track_in_y_lands(tmp_path):
    # pin A 5 nm up: an mcon inside it sits at y = 2.215, 5 nm off met1 track 6, which the router takes
    manifest = copied_manifest(tmp_path)
    move_pin(tmp_path, XOR2, "A", 0.0, 0.005)
    assert audit(manifest) == []


def test_pin_between_met1_tracks_lands(tmp_path):
    # between met1 tracks 6 and 7 (y = 2.21 and 2.55) the mcon lands at the pin's centre, y = 2.385
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("li1", (0.145, 2.3, 0.595, 2.47))])
    assert audit(manifest) == []


# obstructions and other cuts
def test_pin_under_an_oversized_obstruction(tmp_path):
    manifest = copied_manifest(tmp_path)
    add_obstruction(tmp_path, INV, "met1", (0.0, 1.9, 0.8, 2.5))
    [finding] = audit(manifest)
    assert (finding.extra["pin"], finding.extra["stopped_by"]) == ("A", "m1.2")
    assert (finding.measured, finding.limit) == (0.0, pytest.approx(0.14))
    assert "the met1 pad meets a met1 obstruction (m1.2 0.14 um)" in finding.reason


@pytest.mark.parametrize("left, flagged", [(0.505, False), (0.5, True)])
def test_mcon_spacing_to_another_mcon(tmp_path, left, flagged):
    # the landing's mcon spans x 0.145 to 0.315, so an mcon from x = 0.5 keeps 0.185 um against ct.2 0.19 um
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_6])
    edit_gds(tmp_path, INV, lambda layout, top: shapes(layout, top, "mcon").insert(
        db.DBox(left, 2.125, left + 0.17, 2.295)))
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra, finding.measured, finding.limit) == (
        {"pin": "A", "tried": 2, "stopped_by": "ct.2"}, pytest.approx(0.185), pytest.approx(0.19))
    assert "the mcon is 0.185 um from a drawn mcon shape, 0.005 um short of ct.2 0.19 um" in finding.reason


@pytest.mark.parametrize("gap, flagged", [(0.14, False), (0.135, True)])
def test_pad_spacing_to_drawn_met1(tmp_path, gap, flagged):
    # Drawn met1 right of the pad along x (right edge 0.375) and above the pad along y (top
    # edge 2.355) blocks both, each by the same gap.
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_6])

    def gds(layout, top):
        shapes(layout, top, "met1").insert(db.DBox(0.375 + gap, 1.8, 0.9, 2.8))
        shapes(layout, top, "met1").insert(db.DBox(0.0, 2.355 + gap, 0.9, 2.8))

    edit_gds(tmp_path, INV, gds)
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra, finding.measured) == ({"pin": "A", "tried": 2, "stopped_by": "m1.2"}, pytest.approx(0.135))
    assert "the met1 pad is 0.135 um from a drawn met1 shape" in finding.reason


@pytest.mark.parametrize("left, right", [(0.18, 0.185), (0.185, 0.18)])
def test_nearest_mcon_in_either_order(tmp_path, left, right):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_6])

    def gds(layout, top):
        shapes(layout, top, "mcon").insert(db.DBox(0.145 - left - 0.17, 2.125, 0.145 - left, 2.295))
        shapes(layout, top, "mcon").insert(db.DBox(0.315 + right, 2.125, 0.315 + right + 0.17, 2.295))

    edit_gds(tmp_path, INV, gds)
    [finding] = audit(manifest)
    assert (finding.extra["stopped_by"], finding.measured) == ("ct.2", pytest.approx(0.18))


@pytest.mark.parametrize("edge, mcon, stopped_by, measured", [
    (0.26, 0.18, "ct.2", 0.18),
    (0.27, 0.185, "m1.2", 0.125),
])
def test_larger_shortfall_stops_the_landing_in_either_order(tmp_path, edge, mcon, stopped_by, measured):
    # one landing, short of m1.2 to the rail and of ct.2 to an mcon, by 0.005 and 0.01 um or the other way
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_1])
    move_rail_edge(tmp_path, INV, "VGND", edge)
    edit_gds(tmp_path, INV, lambda layout, top: shapes(layout, top, "mcon").insert(
        db.DBox(0.315 + mcon, 0.425, 0.485 + mcon, 0.595)))
    [finding] = audit(manifest)
    assert (finding.extra["stopped_by"], finding.measured) == (stopped_by, pytest.approx(measured))
    assert finding.reason.count(" um short of ") == 2


@pytest.mark.parametrize("pin, depth", [((5, 0, 170, 160), 10), ((10, 0, 170, 165), 10), ((0, 0, 165, 170), 5)])
def test_overhang_is_the_deepest_strip_in_either_order(pin, depth):
    # an mcon 170 dbu across, past the pin on its left and top by 5 and 10 dbu, or 10 and 5
    assert pin_access.overhang(db.Box(0, 0, 170, 170), db.Region(db.Box(*pin))) == depth


def test_maximal_rectangles_of_an_l():
    # an L of a 100 x 30 foot and a 30 x 100 post
    l_shape = db.Polygon([db.Point(0, 0), db.Point(100, 0), db.Point(100, 30), db.Point(30, 30),
                          db.Point(30, 100), db.Point(0, 100)])
    assert sorted(map(str, pin_access.maximal_rectangles(l_shape))) == ["(0,0;100,30)", "(0,0;30,100)"]


# pin width and the cell edge
@pytest.mark.parametrize("rect, flagged", [
    ((0.145, 2.125, 0.595, 2.29), True),
    ((0.145, 2.125, 0.59, 2.295), False),
    ((0.15, 2.125, 0.315, 2.295), True),
    ((0.145, 2.125, 0.315, 2.295), False),
])
def test_pin_just_narrower_than_the_mcon(tmp_path, rect, flagged):
    # the mcon is 0.17 um across and the kit's li1 encloses it by 0, so a 0.165 um pin leaves 0.005 um out
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("li1", rect)])
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra["stopped_by"], finding.measured, finding.limit) == ("pin", pytest.approx(0.005), 0.0)
    assert "the mcon reaches 0.005 um outside the pin" in finding.reason


@pytest.mark.parametrize("left, flagged", [(0.025, True), (0.03, False)])
def test_pad_at_the_cell_edge(tmp_path, left, flagged):
    # a 0.17 um pin from x = 0.025 takes its mcon at x = 0.11, and the pad along y, 0.23 um wide,
    # reaches 0.11 - 0.115 = -0.005 um, past the cell's left edge
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("li1", (left, 2.125, left + 0.17, 2.295))])
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra["stopped_by"], finding.measured, finding.limit) == ("cell", pytest.approx(0.005), 0.0)
    assert finding.place == (-0.005, 2.065, 0.225, 2.355)
    assert "(0.11, 2.21) with the met1 pad along y: the met1 pad reaches 0.005 um outside the cell" in finding.reason


# met1 pins take the via to met2
# The via is 0.15 um across with met1 0.085 um past it along x and 0.055 um along y, so its met1
# pad is 0.32 by 0.26 um. On a 0.14 um strap centred on met1 track y = 2.21 (2.14 to 2.28) it
# spans y 2.08 to 2.34, 0.06 um past each side, and the router lands there.
STRAP = ("met1", (0.0, 2.14, 0.69, 2.28))


def test_met1_strap_narrower_than_the_via_lands(tmp_path):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [STRAP])
    assert audit(manifest) == []


@pytest.mark.parametrize("gap, flagged", [(0.14, False), (0.135, True)])
def test_met1_strap_overhang_keeps_m1_2(tmp_path, gap, flagged):
    # drawn met1 above the strap, gap um from the top of the via's met1 at y = 2.34
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [STRAP])
    edit_gds(tmp_path, INV, lambda layout, top: shapes(layout, top, "met1").insert(
        db.DBox(0.0, 2.34 + gap, 0.8, 2.6)))
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.layer, finding.extra["stopped_by"], finding.measured) == ("met1", "m1.2", pytest.approx(0.135))
    assert finding.place == (0.07, 2.08, 0.39, 2.34)
    assert finding.reason.startswith("pin A has no legal via landing on met1 (")
    assert ("The best is at (0.23, 2.21) with the met1 pad along x and the met2 pad along x: "
            "the met1 pad beyond the pin is 0.135 um from a drawn met1 shape, 0.005 um short of m1.2 0.14 um") in finding.reason


@pytest.mark.parametrize("below, above, nearest", [
    (0.135, 0.14, "a met1 obstruction"),
    (0.14, 0.135, "a drawn met1 shape"),
])
def test_met1_strap_nearest_side_in_either_order(tmp_path, below, above, nearest):
    # an obstruction under the strap and drawn met1 over it, each this far from the via's met1
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [STRAP])
    add_obstruction(tmp_path, INV, "met1", (0.0, 1.8, 0.8, round(2.08 - below, 3)))
    edit_gds(tmp_path, INV, lambda layout, top: shapes(layout, top, "met1").insert(
        db.DBox(0.0, 2.34 + above, 0.8, 2.6)))
    [finding] = audit(manifest)
    assert (finding.extra["stopped_by"], finding.measured) == ("m1.2", pytest.approx(0.135))
    assert f"the met1 pad beyond the pin is 0.135 um from {nearest}" in finding.reason.split(". The next")[0]


@pytest.mark.parametrize("top, flagged", [(2.34, False), (2.335, True)])
def test_via_met1_inside_the_pin_is_the_pins_own(tmp_path, top, flagged):
    # Drawn met1 0.135 um above and below a pin from y = 2.08 is the cell's own fault. The via's
    # met1 (y 2.08 to 2.34 on track 2.21) fits a pin to 2.34 and adds nothing, and reaches
    # 5 nm past a pin to 2.335, which leaves 0.13 um to the met1 above.
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("met1", (0.07, 2.08, 0.39, top))])

    def gds(layout, cell):
        shapes(layout, cell, "met1").insert(db.DBox(0.0, round(top + 0.135, 3), 0.8, 2.8))
        shapes(layout, cell, "met1").insert(db.DBox(0.0, 1.6, 0.8, 1.945))

    edit_gds(tmp_path, INV, gds)
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra["stopped_by"], finding.measured) == ("m1.2", pytest.approx(0.13))
    assert "(0.23, 2.21) with the met1 pad along x and the met2 pad along x: the met1 pad beyond the pin is 0.13 um" \
        in finding.reason


@pytest.mark.parametrize("right, flagged", [(1.34, False), (1.35, True)])
def test_met1_pad_at_the_cell_edge(tmp_path, right, flagged):
    # No met2 track lies on a strap from x = 1.16, so the via lands at its centre. From 1.16 to
    # 1.34 that is x = 1.25, and the pads along y (0.26 um wide) reach the cell's right edge at
    # 1.38. To 1.35 the centre is 1.255 and they reach 5 nm past it.
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("met1", (1.16, 2.14, right, 2.28))])
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra["stopped_by"], finding.measured, finding.limit) == ("cell", pytest.approx(0.005), 0.0)
    assert "pad reaches 0.005 um outside the cell" in finding.reason


# drawn via and met2 beside a met1 pin's landing
# A 0.2 um square of met1 on (0.23, 2.21) takes the via there and nowhere else: its cut spans
# x 0.155 to 0.305, its met2 pad x 0.07 to 0.39 along x or y 2.05 to 2.37 along y.
PAD_SQUARE = ("met1", (0.13, 2.11, 0.33, 2.31))


@pytest.mark.parametrize("gap, flagged", [(0.17, False), (0.165, True)])
def test_via_spacing_to_a_drawn_via(tmp_path, gap, flagged):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [PAD_SQUARE])
    edit_gds(tmp_path, INV, lambda layout, top: top.shapes(layout.layer(68, 44)).insert(
        db.DBox(0.305 + gap, 2.135, 0.455 + gap, 2.285)))
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra["stopped_by"], finding.measured, finding.limit) == (
        "via SPACING", pytest.approx(0.165), pytest.approx(0.17))
    assert "the via is 0.165 um from a drawn via shape, 0.005 um short of via SPACING 0.17 um" in finding.reason


@pytest.mark.parametrize("gap, flagged", [(0.14, False), (0.135, True)])
def test_met2_pad_spacing_to_drawn_met2(tmp_path, gap, flagged):
    # drawn met2 right of the pad along x (right edge 0.39) and above the pad along y (top 2.37)
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [PAD_SQUARE])

    def gds(layout, top):
        top.shapes(layout.layer(69, 20)).insert(db.DBox(0.39 + gap, 1.8, 0.9, 2.8))
        top.shapes(layout.layer(69, 20)).insert(db.DBox(0.0, 2.37 + gap, 0.9, 2.8))

    edit_gds(tmp_path, INV, gds)
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.extra["stopped_by"], finding.measured) == ("met2 SPACING", pytest.approx(0.135))
    assert "the met2 pad is 0.135 um from a drawn met2 shape, 0.005 um short of met2 SPACING 0.14 um" in finding.reason


# pins above met1 take the via above their own layer
# met4 tracks lie at x = 0.46 + k 0.92 and met3 half-tracks at y = 0.68 k, so a 0.32 um square of
# met3 lands via3 at (0.46, 2.04), its met4 pad 0.33 um square, from x 0.295 to 0.625.
MET3_SQUARE = ("met3", (0.3, 1.9, 0.62, 2.22))


@pytest.mark.parametrize("gap, flagged", [(0.3, False), (0.295, True)])
def test_met3_pin_lands_via3(tmp_path, gap, flagged):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [MET3_SQUARE])
    add_obstruction(tmp_path, INV, "met4", (0.625 + gap, 0.5, 1.38, 3.5))
    found = audit(manifest)
    if not flagged:
        assert found == []
        return
    [finding] = found
    assert (finding.layer, finding.extra["stopped_by"], finding.measured) == (
        "met3", "met4 SPACING", pytest.approx(0.295))
    assert finding.reason.startswith("pin A has no legal via3 landing on met3 (")
    assert "the met4 pad is 0.295 um from a met4 obstruction, 0.005 um short of met4 SPACING 0.3 um" in finding.reason


def test_pin_on_the_top_routing_layer_is_not_judged(tmp_path):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("met5", (0.0, 1.0, 1.38, 3.0))])
    [finding] = audit(manifest)
    assert (finding.extra, finding.measured, finding.limit) == (
        {"pin": "A", "tried": 0, "stopped_by": "not judged"}, None, None)
    assert finding.reason == "pin A was not judged, because met5 is the top routing layer, with no via above it"


def test_shapes_on_the_top_routing_layer_are_named_beside_a_failed_landing(tmp_path):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [SQUARE_TRACK_1, ("met5", (0.0, 1.0, 1.38, 3.0))])
    move_rail_edge(tmp_path, INV, "VGND", 0.26)
    [finding] = audit(manifest)
    assert (finding.extra, finding.measured) == ({"pin": "A", "tried": 1, "stopped_by": "m1.2"}, pytest.approx(0.135))
    assert finding.reason.endswith(
        ". Its met5 shapes were not judged, because met5 is the top routing layer, with no via above it")


# missing or garbled input
@pytest.mark.parametrize("key, line", [
    ("tracks.pad_along_x_tracks", "pad_along_x_tracks = [1, 10]"),
    ("tracks.horizontal_pitch", "horizontal_pitch = 0.34"),
    ("tracks.vertical_offset", "vertical_offset = 0.23"),
    ("manufacturing_grid", "manufacturing_grid = 0.005"),
    ("pins.layer", 'layer = "li1"'),
    ("layers.mcon", "mcon = [67, 44]"),
    ("layers.via", "via = [68, 44]"),
    ("layers.met2", "met2 = [69, 20]"),
])
@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_template_key_missing_or_garbled(tmp_path, key, line, fault):
    template = broken_template(tmp_path, line, fault)
    manifest = copied_manifest(tmp_path, template)
    with pytest.raises(InputError, match=re.escape(key)):
        audit(manifest)


def test_track_number_that_is_not_a_whole_number(tmp_path):
    text = TEMPLATE.read_text()
    template = tmp_path / "template.toml"
    template.write_text(text.replace("\npad_along_x_tracks = [1, 10]\n", "\npad_along_x_tracks = [1, 10.5]\n"))
    manifest = copied_manifest(tmp_path, template)
    with pytest.raises(InputError, match="pad_along_x_tracks must be a list of track numbers"):
        audit(manifest)


def test_garbled_gds(tmp_path):
    manifest = copied_manifest(tmp_path)
    (tmp_path / "gds" / f"{INV}.gds").write_bytes(b"not a GDS stream\n")
    with pytest.raises(InputError, match=f"{INV}.gds"):
        audit(manifest)


def test_garbled_lef(tmp_path):
    manifest = copied_manifest(tmp_path)
    edit_lef(tmp_path, INV, lambda text: text.replace("RECT 0.145 2.125 0.595 2.295 ;", "RECT 0.145 2.125 wide 2.295 ;"))
    with pytest.raises(InputError, match=f"{INV}.lef:18"):
        audit(manifest)


def test_pin_on_a_layer_the_technology_lef_lacks(tmp_path):
    # KLayout's LEF reader would drop the shape and leave pin A with none, so the views refuse the LEF
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("nokit", SQUARE_TRACK_6[1])])
    with pytest.raises(InputError, match=rf"{INV}.lef:\d+: macro {INV} uses LAYER nokit"):
        audit(manifest)


def test_pin_on_a_layer_only_a_manifest_lef_defines(tmp_path):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [("li7", SQUARE_TRACK_6[1])])
    extra = tmp_path / "li7.lef"
    extra.write_text("VERSION 5.7 ;\nLAYER li7\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n  PITCH 0.46 ;\n"
                     "  WIDTH 0.17 ;\nEND li7\n\nEND LIBRARY\n")
    manifest.write_text(manifest.read_text().replace("lef = [", f"lef = [{json.dumps(str(extra))}, "))
    [finding] = audit(manifest)
    assert (finding.extra, finding.measured) == ({"pin": "A", "tried": 0, "stopped_by": "not judged"}, None)
    assert finding.reason == "pin A was not judged, because the technology LEF has no layer li7"


def test_cell_without_signal_pins_is_not_applicable():
    library = load_library(MANIFEST)
    skipped = pin_access.not_applicable(library)
    assert [(record.cell, record.rule, record.reason) for record in skipped] == [
        ("otl12t__tap_1", "landing", "the cell has no signal pin"),
        ("otl12t__fill_1", "landing", "the cell has no signal pin"),
        ("otl12t__fill_2", "landing", "the cell has no signal pin")]


def tech_lef_copy(tmp_path, manifest, old, new):
    kit = load_manifest(manifest).tech_lef
    text = kit.read_text()
    assert text.count(old) == 1
    tech_lef = tmp_path / "tech.lef"
    tech_lef.write_text(text.replace(old, new))
    manifest.write_text(manifest.read_text().replace(str(kit), str(tech_lef)))


def test_technology_lef_without_the_met4_tracks(tmp_path):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [MET3_SQUARE])
    tech_lef_copy(tmp_path, manifest, "  PITCH 0.92 ;\n  OFFSET 0.46 ;\n", "")
    with pytest.raises(InputError, match="layer met4 has no PITCH and OFFSET"):
        audit(manifest)


def test_garbled_via3_width(tmp_path):
    manifest = copied_manifest(tmp_path)
    set_pin(tmp_path, INV, "A", [MET3_SQUARE])
    tech_lef_copy(tmp_path, manifest, "  WIDTH 0.2 ;                   # Via3 1\n", "  WIDTH wide ;\n")
    with pytest.raises(InputError, match="Not a floating-point value: wide"):
        audit(manifest)


def test_template_without_the_gds_layer_of_via3(tmp_path):
    template = broken_template(tmp_path, "via3 = [70, 44]", "missing")
    manifest = copied_manifest(tmp_path, template)
    set_pin(tmp_path, INV, "A", [MET3_SQUARE])
    with pytest.raises(InputError, match=re.escape("layers.via3")):
        audit(manifest)


def test_technology_lef_without_the_mcon_enclosure(tmp_path):
    manifest = copied_manifest(tmp_path)
    kit = load_manifest(manifest).tech_lef
    text = kit.read_text()
    line = "  ENCLOSURE ABOVE 0.03 0.06 ; # Met1 4 / Met1 5\n"
    assert text.count(line) == 1
    tech_lef = tmp_path / "tech.lef"
    tech_lef.write_text(text.replace(line, ""))
    manifest.write_text(manifest.read_text().replace(str(kit), str(tech_lef)))
    with pytest.raises(InputError, match="layer mcon has no ENCLOSURE ABOVE"):
        audit(manifest)
