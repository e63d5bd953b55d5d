"""The wells check on the built library and on edited copies of its views."""

import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from otlibcheck.__main__ import main
from otlibcheck.checks import CHECKS, wells
from otlibcheck.findings import InputError
from otlibcheck.views import load_library

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "library" / "otl12t.toml"
TEMPLATE = ROOT / "template" / "otl12t.toml"
FAULT = ROOT / "tests" / "faults" / "well_edge.patch"
CELLS = tomllib.loads(MANIFEST.read_text())["library"]["cells"]
INV, TAP, CONB, XOR2, GT1, BUF = (f"otl12t__{name}" for name in
                                  ("inv_1", "tap_1", "conb_1", "xor2_1", "gt1_1", "buf_2"))
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}


def box(left, bottom, right, top):
    """A box given in um, in the views' 1 nm database unit."""
    return db.Box(*(round(value * 1000) for value in (left, bottom, right, top)))


class Views:
    """Copies of build/gds and build/lef, edited with klayout.db and audited through a manifest of absolute paths."""

    def __init__(self, folder, copy=True):
        self.folder = folder
        self.template = TEMPLATE
        if copy:
            shutil.copytree(ROOT / "build" / "gds", folder / "gds")
            shutil.copytree(ROOT / "build" / "lef", folder / "lef")

    def edit_template(self, old, new):
        text = self.template.read_text()
        assert text.count(old) == 1, f"{old!r} is not in the template exactly once"
        self.template = self.folder / f"template{len(list(self.folder.glob('template*.toml')))}.toml"
        self.template.write_text(text.replace(old, new))

    def change(self, cell, key, edit):
        path = self.folder / "gds" / f"{cell}.gds"
        layout = db.Layout()
        layout.read(str(path))
        shapes = layout.cell(cell).shapes(layout.layer(*LAYERS[key]))
        region = edit(db.Region(shapes))
        shapes.clear()
        shapes.insert(region)
        layout.write(str(path))

    def replace(self, cell, key, *boxes):
        self.change(cell, key, lambda region: db.Region(list(boxes)))

    def add(self, cell, key, *boxes):
        self.change(cell, key, lambda region: region + db.Region(list(boxes)))

    def cut(self, cell, key, *boxes):
        self.change(cell, key, lambda region: region - db.Region(list(boxes)))

    def manifest(self, cells=CELLS):
        tech_lef = tomllib.loads(MANIFEST.read_text())["library"]["tech_lef"]
        lef = [str(self.folder / "lef" / "unit12t.lef"), str(self.folder / "lef" / "{cell}.lef")]
        path = self.folder / "otl12t.toml"
        path.write_text("[library]\n"
                        'name = "otl12t"\n'
                        f"template = {json.dumps(str(self.template))}\n"
                        f"tech_lef = {json.dumps(tech_lef)}\n"
                        f"lef = {json.dumps(lef)}\n"
                        f"gds = {json.dumps(str(self.folder / 'gds' / '{cell}.gds'))}\n"
                        f"cells = {json.dumps(list(cells))}\n")
        return path

    def audit(self, cells=CELLS):
        return wells.run(load_library(self.manifest(cells)))


@pytest.fixture
def views(tmp_path):
    return Views(tmp_path)


def only(found, rule):
    chosen = [finding for finding in found if finding.rule == rule]
    assert len(chosen) == 1, [finding.reason for finding in found]
    return chosen[0]


def rules_of(found):
    return sorted({(finding.cell, finding.rule) for finding in found})


# the built library
def test_built_library_is_clean():
    assert wells.run(load_library(MANIFEST)) == []


def test_rules_and_registration():
    assert wells.RULES == ("nwell_band", "implant_band", "tap_edge", "margin", "lvtn", "tie", "reach")
    assert CHECKS["wells"] is wells.run


def test_tap_found_by_its_lef_class(views):
    # the built tap's LEF says CLASS CORE WELLTAP; with the class gone the template's prefix and tap_1 name it
    path = views.folder / "lef" / f"{TAP}.lef"
    text = path.read_text()
    assert text.count("CLASS CORE WELLTAP ;") == 1
    path.write_text(text.replace("CLASS CORE WELLTAP ;", "CLASS CORE ;"))
    assert views.audit() == []


def test_no_tap_in_the_manifest(views):
    with pytest.raises(InputError, match="no cell of the manifest is a tap"):
        views.audit([INV, XOR2])


# nwell band: the planted fault and its twin
@pytest.mark.parametrize("left, right, x, figure", [
    (-0.19, 1.565, 1.565, "the right edge by 0.185 um"),
    (-0.185, 1.57, -0.185, "the left edge by 0.185 um"),
    (-0.19, 1.575, 1.575, "the right edge by 0.195 um"),
    (-0.195, 1.57, -0.195, "the left edge by 0.195 um"),
])
def test_nwell_side_edge_moved_5nm(views, left, right, x, figure):
    views.replace(INV, "nwell", box(left, 2.21, right, 4.08))
    [finding] = views.audit()
    assert (finding.cell, finding.rule, finding.limit, finding.layer) == (INV, "nwell_band", 0.0, "nwell")
    # 0.19 um asked, 0.185 or 0.195 um drawn: 0.005 um off
    assert finding.measured == pytest.approx(0.005)
    assert finding.place == (x, 3.145)
    assert figure in finding.reason


def test_nwell_moved_5nm_inside_the_cell_passes(views):
    # the twin: the same 5 nm move of the nwell's lower edge, kept out of the 0.19 um where neighbours' nwell overlaps
    views.add(INV, "nwell", box(0.19, 2.205, 1.19, 2.21))
    assert views.audit() == []


def test_nwell_moved_5nm_into_the_side_zone(views):
    views.add(INV, "nwell", box(0.185, 2.205, 1.19, 2.21))
    [finding] = views.audit()
    assert finding.rule == "nwell_band" and finding.measured == pytest.approx(0.005)
    assert finding.place == (0.185, 2.205, 0.19, 2.21)
    assert finding.reason.startswith("nwell reaches 0.005 um past its band")


@pytest.mark.parametrize("left, right, x", [(0.185, 0.18, 1.56), (0.18, 0.185, -0.18)])
def test_nwell_worse_side_in_either_order(views, left, right, x):
    views.replace(INV, "nwell", box(-left, 2.21, 1.38 + right, 4.08))
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.01)
    assert finding.place[0] == x
    assert f"the left edge by {left:g} um and the right edge by {right:g} um" in finding.reason


def test_nwell_past_the_top_edge(views):
    views.replace(INV, "nwell", box(-0.19, 2.21, 1.57, 4.085))
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.005)
    assert finding.place == (-0.19, 4.08, 1.57, 4.085)


@pytest.mark.parametrize("band, gap", [((2.21, 4.075), (0.0, 4.075, 1.38, 4.08)),
                                       ((2.215, 4.08), (0.0, 2.21, 1.38, 2.215))])
def test_nwell_band_edge_5nm_short(views, band, gap):
    # the overhang is missing only where the band is, so the 5 nm gap is the whole fault
    views.replace(INV, "nwell", box(-0.19, band[0], 1.57, band[1]))
    [finding] = views.audit()
    assert (finding.cell, finding.rule) == (INV, "nwell_band")
    assert "uncovered" in finding.reason
    assert finding.measured == pytest.approx(0.005)
    assert finding.place == gap


def test_nwell_short_of_the_top_edge_in_the_report(views, capsys):
    views.replace(INV, "nwell", box(-0.19, 2.21, 1.57, 4.075))
    assert main(["audit", str(views.manifest()), "--check", "wells"]) == 1
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith(f"{INV} ")
               and "wells.nwell_band" in line)
    assert row.split()[2:5] == ["1", "0.005", "um"]


@pytest.mark.parametrize("left, right, measured, words", [
    (0.005, 1.57, 0.195, "stops 0.005 um short of the left edge and overhangs the right edge by 0.19 um"),
    (0.0, 1.57, 0.19, "overhangs the left edge by 0 um and the right edge by 0.19 um"),
    (-0.19, 1.375, 0.195, "overhangs the left edge by 0.19 um and stops 0.005 um short of the right edge"),
])
def test_nwell_stops_short_of_a_side_edge(views, left, right, measured, words):
    views.replace(INV, "nwell", box(left, 2.21, right, 4.08))
    overhang = [finding for finding in views.audit() if "uncovered" not in finding.reason]
    assert [finding.measured for finding in overhang] == [pytest.approx(measured)]
    assert words in overhang[0].reason


def test_nwell_overhang_too_far_where_the_band_stops_short(views):
    # over the top 5 nm only the left overhang is drawn, and it reaches 0.195 um
    views.replace(INV, "nwell", box(-0.19, 2.21, 1.57, 4.075), box(-0.195, 4.075, 0.0, 4.08))
    found = views.audit()
    overhang = [finding for finding in found if "overhangs" in finding.reason]
    assert [finding.measured for finding in overhang] == [pytest.approx(0.005)]
    assert "the left edge by 0.19 to 0.195 um" in overhang[0].reason


def test_cell_without_nwell(views):
    views.replace(INV, "nwell")
    found = views.audit()
    assert any(finding.reason == "the cell has no nwell" and finding.measured is None for finding in found)


# implant bands at the side edges
def test_implant_gap_at_y_w(views):
    views.replace(INV, "nsdm", box(0, 0, 1.38, 2.205))
    [finding] = views.audit()
    assert (finding.rule, finding.layer, finding.limit) == ("implant_band", "nsdm", 0.0)
    assert finding.measured == pytest.approx(0.005)
    assert finding.place[0] == 0.0
    assert "nsdm lies at 0 to 2.205 um, where the logic profile asks 0 to 2.21 um" in finding.reason
    assert "a gap between nsdm and psdm at 2.205 to 2.21 um" in finding.reason
    assert "the worst of 2 edge bands" in finding.reason


def test_implant_gap_inside_the_cell_passes(views):
    # the twin: the same gap, stopping 5 nm short of each side edge, leaves both edge profiles as they were
    views.cut(INV, "nsdm", box(0.005, 2.205, 1.375, 2.21))
    assert views.audit() == []


def test_implant_overlap_at_y_w(views):
    views.replace(INV, "psdm", box(0, 2.205, 1.38, 4.08))
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.005)
    assert "nsdm over psdm at 2.205 to 2.21 um" in finding.reason


@pytest.mark.parametrize("narrow, x", [("right", 1.38), ("left", 0.0)])
def test_implant_worse_side_in_either_order(views, narrow, x):
    # 10 nm short at one side edge, 5 nm at the other
    half = box(0.69, 2.2, 1.38, 2.205) if narrow == "left" else box(0, 2.2, 0.69, 2.205)
    views.replace(INV, "nsdm", box(0, 0, 1.38, 2.2), half)
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.01)
    assert finding.place[0] == x


def test_implant_past_the_side_edge(views):
    views.add(INV, "nsdm", box(-0.005, 0, 0, 2.21))
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.005)
    assert finding.reason == "nsdm reaches 0.005 um past the left edge"


# the tap's islands and its edges at y_w
def tap_implants(views, ptap, ntap):
    """tap_1's implants with the p-tap island at ptap and the n-tap island at ntap, both full width."""
    views.replace(TAP, "psdm", box(0, ptap[0], 0.46, ptap[1]), box(0, 2.21, 0.46, ntap[0]),
                  box(0, ntap[1], 0.46, 4.08))
    views.replace(TAP, "nsdm", box(0, 0, 0.46, ptap[0]), box(0, ptap[1], 0.46, 2.21),
                  box(0, ntap[0], 0.46, ntap[1]))


def test_tap_island_5nm_near_y_w(views):
    tap_implants(views, (0.38, 1.835), (2.59, 3.70))
    found = views.audit()
    assert rules_of(found) == [(TAP, "implant_band"), (TAP, "tap_edge")]
    [island] = [finding for finding in found if finding.rule == "tap_edge" and finding.limit == 0.38]
    assert island.measured == pytest.approx(0.375)
    assert island.place == (0.23, 1.835)
    # the island now reaches 5 nm into the stretch next to y_w where the tap must look like a logic cell
    [edge] = [finding for finding in found if finding.rule == "tap_edge" and finding.limit == 0.0]
    assert edge.measured == pytest.approx(0.005)
    assert island.reason == "the psdm island lies 0.375 um from y_w, and the template's islands keep 0.38 um"


def test_tap_island_5nm_further_passes_tap_edge(views):
    # the twin keeps 0.385 um from y_w; the edge profile then differs from the template, which implant_band says
    tap_implants(views, (0.38, 1.825), (2.59, 3.70))
    assert rules_of(views.audit()) == [(TAP, "implant_band")]


@pytest.mark.parametrize("ptap, ntap, measured, implant, y", [
    ((0.38, 1.835), (2.58, 3.70), 0.37, "nsdm", 2.58),
    ((0.38, 1.84), (2.585, 3.70), 0.37, "psdm", 1.84),
])
def test_tap_worse_island_in_either_order(views, ptap, ntap, measured, implant, y):
    tap_implants(views, ptap, ntap)
    [island] = [finding for finding in views.audit() if finding.rule == "tap_edge" and finding.limit == 0.38]
    assert island.measured == pytest.approx(measured)
    assert (island.layer, island.place[1]) == (implant, y)


def test_tap_island_near_the_row_edge(views):
    tap_implants(views, (0.38, 1.83), (2.59, 3.705))
    [island] = [finding for finding in views.audit() if finding.rule == "tap_edge" and finding.limit == 0.38]
    assert island.measured == pytest.approx(0.375)
    assert "from the top edge" in island.reason


def test_tap_implant_gap_at_y_w(views):
    tap_implants(views, (0.38, 1.83), (2.59, 3.70))
    assert views.audit() == []
    views.cut(TAP, "nsdm", box(0, 2.205, 0.46, 2.21))
    found = views.audit()
    assert rules_of(found) == [(TAP, "implant_band"), (TAP, "tap_edge")]
    edge = only(found, "tap_edge")
    assert (edge.measured, edge.limit, edge.place[0]) == (pytest.approx(0.005), 0.0, 0.0)
    assert edge.reason.startswith("within 0.38 um of y_w at the left edge, nsdm lies at 1.83 to 2.205 um and psdm "
                                  "at 2.21 to 2.59 um, where a logic cell has nsdm at 1.83 to 2.21 um")
    assert "a gap between nsdm and psdm at 2.205 to 2.21 um" in edge.reason


# margins from the cell edges
@pytest.mark.parametrize("layer, limit", [("diff", 0.135), ("tap", 0.135), ("npc", 0.135), ("lvtn", 0.19)])
@pytest.mark.parametrize("inside", [False, True])
def test_margin_limit(views, layer, limit, inside):
    gap = limit if inside else round(limit - 0.005, 3)
    views.add(INV, layer, box(gap, 1.5, gap + 0.2, 1.7))
    found = views.audit()
    if inside:
        assert found == []
        return
    [finding] = found
    assert (finding.rule, finding.layer, finding.limit) == ("margin", layer, limit)
    assert finding.measured == pytest.approx(gap)
    assert finding.place == (gap, 1.5, limit, 1.7)
    assert finding.reason == f"{layer} lies {gap:g} um from the left edge, and the template keeps {limit:g} um"


@pytest.mark.parametrize("left, right, edge", [(0.125, 0.13, "left"), (0.13, 0.125, "right")])
def test_margin_worse_diffusion_in_either_order(views, left, right, edge):
    views.add(INV, "diff", box(left, 1.5, left + 0.2, 1.7), box(1.38 - right - 0.2, 1.5, 1.38 - right, 1.7))
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.125)
    assert f"from the {edge} edge" in finding.reason


def test_lvtn_margin_at_the_shared_rail(views):
    # xor2_1's lvtn sits exactly 0.19 um above the bottom edge; 5 nm lower it would meet the mirrored row's lvtn
    views.replace(XOR2, "lvtn", box(2.155, 0.185, 3.105, 1.2))
    [finding] = views.audit()
    assert (finding.rule, finding.measured, finding.limit) == ("margin", pytest.approx(0.185), 0.19)
    assert "from the bottom edge" in finding.reason


# lvt gates in xor2_1: lvt gates at x 2.335 and 2.775, regular gates at 1.065 and 3.34 on one n diffusion
def test_lvt_gate_distance_5nm_short(views):
    views.add(XOR2, "poly", box(3.335, 0.24, 3.34, 1.2))
    [finding] = views.audit()
    assert (finding.rule, finding.limit, finding.layer) == ("lvtn", 0.415, "poly")
    # 3.335 - 2.925 = 0.41 um
    assert finding.measured == pytest.approx(0.41)
    assert finding.place == (2.775, 0.37, 3.49, 1.02)


def test_lvt_gate_distance_as_built_is_at_the_limit(views):
    # the twin: xor2_1 as built keeps exactly 0.415 um, and passes; asked for 0.416 um it fails by 1 nm
    assert views.audit() == []
    views.edit_template("gate_distance_along_diffusion = 0.415", "gate_distance_along_diffusion = 0.416")
    [finding] = views.audit()
    assert (finding.cell, finding.rule, finding.limit) == (XOR2, "lvtn", 0.416)
    assert finding.measured == pytest.approx(0.415)


@pytest.mark.parametrize("stripe, sliver, place", [
    (box(1.78, 0.3, 1.93, 1.08), box(3.335, 0.24, 3.34, 1.2), (1.78, 0.37, 2.485, 1.02)),
    (box(1.775, 0.3, 1.925, 1.08), box(3.33, 0.24, 3.34, 1.2), (2.775, 0.37, 3.49, 1.02)),
])
def test_lvt_gate_worse_pair_in_either_order(views, stripe, sliver, place):
    views.add(XOR2, "poly", stripe, sliver)
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.405)
    assert finding.place == place


def test_lvtn_enclosure_5nm_short(views):
    views.replace(XOR2, "lvtn", box(2.16, 0.19, 3.105, 1.2))
    [finding] = views.audit()
    assert (finding.rule, finding.limit, finding.layer) == ("lvtn", 0.18, "lvtn")
    assert finding.measured == pytest.approx(0.175)
    assert finding.place == (2.335, 0.37, 2.485, 1.02)


@pytest.mark.parametrize("left, right, gate", [(2.16, 3.095, 2.775), (2.165, 3.1, 2.335)])
def test_lvtn_enclosure_worse_gate_in_either_order(views, left, right, gate):
    views.replace(XOR2, "lvtn", box(left, 0.19, right, 1.2))
    [finding] = views.audit()
    assert finding.measured == pytest.approx(0.17)
    assert finding.place[0] == gate


def test_lvt_gate_partly_outside_lvtn(views):
    views.replace(XOR2, "lvtn", box(2.155, 0.19, 2.9, 1.2))
    [finding] = views.audit()
    assert finding.measured == pytest.approx(-0.025)
    assert finding.reason == "lvtn leaves 0.025 um of the lvt gate outside, and the template asks 0.18 um"


# ties of tap_1: n-tap licon at (0.145, 3.235), p-tap licon at (0.145, 0.675)
@pytest.mark.parametrize("licon, kind", [
    (box(0.145, 3.235, 0.315, 3.405), "n"),
    (box(0.145, 0.675, 0.315, 0.845), "p"),
])
def test_tie_without_licon(views, licon, kind):
    views.cut(TAP, "licon", licon)
    found = views.audit()
    tie = only(found, "tie")
    assert (tie.cell, tie.reason) == (TAP, f"the {kind}-tap has no licon")
    reach = [finding for finding in found if finding.rule == "reach"]
    assert sorted(finding.cell for finding in reach) == sorted([INV, CONB, XOR2, GT1, BUF])
    assert all(f"has no {kind}-tap tied to its rail" in finding.reason for finding in reach)


def test_tie_li1_cut_5nm_from_the_rail(views):
    views.cut(TAP, "li1", box(0, 3.7, 0.46, 3.705))
    tie = only(views.audit(), "tie")
    assert tie.reason == "the n-tap has li1 that does not reach VPWR"
    assert tie.place == (0.145, 3.065, 0.315, 3.575)


def test_tie_li1_necked_to_5nm_passes(views):
    views.cut(TAP, "li1", box(0.145, 3.7, 0.31, 3.705))
    assert views.audit() == []


def test_tie_n_tap_under_psdm(views):
    views.replace(TAP, "psdm", box(0, 0.38, 0.46, 1.83), box(0, 2.21, 0.46, 4.08))
    views.replace(TAP, "nsdm", box(0, 0, 0.46, 0.38), box(0, 1.83, 0.46, 2.21))
    tie = only(views.audit(), "tie")
    assert tie.reason == "the tap has no n-tap (tap inside nsdm and nwell)"


# latch-up reach at the tap pitch
def test_reach_hand_calculation():
    # inv_1's p diffusion (0.325..1.055, 2.66..3.66) and tap_1's n-tap licon (0.145..0.315, 3.235..3.405)
    # at the 28.52 um pitch: midway between two licons is (28.52 - 0.17) / 2 = 14.175 um along the row,
    # and the diffusion's bottom lies 3.235 - 2.66 = 0.575 um below the licon
    distance, x, y = wells.worst_reach([db.Box(325, 2660, 1055, 3660)], [db.Box(145, 3235, 315, 3405)],
                                       28520, 460, 1380, 460)
    assert distance == pytest.approx(math.hypot(14175, 575))
    assert y == 2660 and 325 <= x <= 1055


def test_reach_of_a_cell_that_fills_the_room():
    # one placement only: the diffusion's far side is 0.46 + 0.1 - 0.315 = 0.245 um from the left tap's licon
    distance, x, y = wells.worst_reach([db.Box(0, 0, 100, 100)], [db.Box(145, 0, 315, 100)], 28520, 460, 28060, 460)
    assert distance == pytest.approx(245)


@pytest.mark.parametrize("order", [1, -1])
def test_reach_worse_diffusion_in_either_order(order):
    rects = [db.Box(0, 2660, 500, 3660), db.Box(700, 3000, 1000, 3400)]
    distance, x, y = wells.worst_reach(rects[::order], [db.Box(145, 3235, 315, 3405)], 28520, 460, 1380, 460)
    assert distance == pytest.approx(math.hypot(14175, 575))
    assert y == 2660 and 0 <= x <= 500


@pytest.mark.parametrize("reach, flagged", [("14.186", True), ("14.187", False)])
def test_reach_limit(views, reach, flagged):
    views.edit_template("reach = 15.0", f"reach = {reach}")
    found = views.audit()
    if not flagged:
        assert found == []
        return
    assert rules_of(found) == [(cell, "reach") for cell in sorted([INV, CONB, XOR2, GT1, BUF])]
    finding = only([f for f in found if f.cell == INV], "reach")
    assert (finding.measured, finding.limit) == (pytest.approx(math.hypot(14.175, 0.575), abs=1e-6), 14.186)
    assert finding.place[1] == 2.66 and 0.325 <= finding.place[0] <= 1.055
    assert "lies 14.1867 um from the nearest n-tap contact" in finding.reason


def test_cell_wider_than_the_room_between_taps(views):
    # taps every 1.84 um leave 1.38 um: inv_1 fits exactly, conb_1, xor2_1, gt1_1 and buf_2 do not
    views.edit_template("pitch = 28.52", "pitch = 1.84")
    found = views.audit()
    assert rules_of(found) == [(cell, "reach") for cell in sorted([CONB, GT1, XOR2, BUF])]
    conb = only([f for f in found if f.cell == CONB], "reach")
    assert (conb.measured, conb.limit) == (pytest.approx(1.84), pytest.approx(1.38))


# bad input
@pytest.mark.parametrize("old, key", [
    ("y_w = 2.21\n", "wells.y_w"),
    ("nwell_side_overhang = 0.19\n", "wells.nwell_side_overhang"),
    ("ptap_island = [0.38, 1.83]\n", "wells.tap.ptap_island"),
    ("pitch = 28.52\n", "taps.pitch"),
    ("reach = 15.0\n", "taps.reach"),
    ("npc = 0.135\n", "edge_margin.npc"),
    ("gate_enclosure = 0.18\n", "lvtn.gate_enclosure"),
    ("lvtn = [125, 44]\n", "layers.lvtn"),
])
def test_template_key_missing(views, old, key):
    views.edit_template(old, "")
    with pytest.raises(InputError, match=f"has no {key}"):
        views.audit()


@pytest.mark.parametrize("old, new, message", [
    ('[wells.logic]\nnwell = "above"', '[wells.logic]\nnwell = "sideways"', "must be above or below"),
    ("ptap_island = [0.38, 1.83]", "ptap_island = [1.83, 0.38]", "must be .bottom, top. inside the row"),
    ("ptap_island = [0.38, 1.83]", "ptap_island = [2.0, 2.4]", "straddles y_w"),
    ("y_w = 2.21", "y_w = 2.2105", "not a whole number of 0.001 um database units"),
    ("y_w = 2.21", "y_w = 5.0", "not below the row height"),
    ("reach = 15.0", 'reach = "far"', "taps.reach must be a positive number"),
])
def test_template_value_garbled(views, old, new, message):
    views.edit_template(old, new)
    with pytest.raises(InputError, match=message):
        views.audit()


def boundary(views, cell, width, height):
    path = views.folder / "gds" / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(cell).shapes(layout.layer(235, 4))
    shapes.clear()
    shapes.insert(box(0, 0, width, height))
    layout.write(str(path))


@pytest.mark.parametrize("height, holds", [(2.21, False), (2.215, True)])
def test_cell_too_low_for_y_w(views, height, holds):
    # a cell that can be read is judged as far as it can be, never refused
    boundary(views, INV, 1.38, height)
    found = views.audit()
    skipped = wells.not_applicable(load_library(views.manifest()))
    mine = {record.rule: record.reason for record in skipped if record.cell == INV}
    if holds:
        assert INV in {finding.cell for finding in found}
        assert set(mine) == {"tap_edge", "tie"}
        return
    assert INV not in {finding.cell for finding in found}
    assert set(mine) == set(wells.RULES)
    assert mine["margin"] == f"the cell is {height:g} um high, so y_w (2.21 um) lies outside it (see grid.height)"


def test_tap_too_low_for_y_w(views):
    boundary(views, TAP, 0.46, 2.0)
    assert views.audit() == []
    skipped = wells.not_applicable(load_library(views.manifest()))
    reach = {record.cell: record.reason for record in skipped if record.rule == "reach"}
    assert set(reach) == set(CELLS)
    assert reach[INV].startswith("no tap cell holds y_w, so no tie could be read (the cell is 2 um high")


def test_cell_too_low_for_y_w_in_the_report(views, capsys):
    boundary(views, INV, 1.38, 2.0)
    assert main(["audit", str(views.manifest())]) == 1
    out = capsys.readouterr().out
    assert re.search(rf"^{INV}\s+wells\.nwell_band\s+n/a\s+the cell is 2 um high", out, re.M)
    assert re.search(rf"^{INV}\s+grid\.height\s+1\s+2\.08 um", out, re.M)


def test_garbled_gds_fails(views, capsys):
    (views.folder / "gds" / f"{INV}.gds").write_bytes(b"not a stream file\n")
    assert main(["audit", str(views.manifest()), "--check", "wells"]) == 2
    assert f"{INV}.gds" in capsys.readouterr().err


# the planted fault
def test_fault_on_the_built_views_by_command_line(views, capsys):
    views.replace(INV, "nwell", box(-0.19, 2.21, 1.565, 4.08))
    assert main(["audit", str(views.manifest()), "--check", "wells"]) == 1
    assert "the right edge by 0.185 um" in capsys.readouterr().out


def test_fault_patch_on_the_generator(tmp_path, build_cell, monkeypatch):
    assert FAULT.read_text().startswith("Deliberate test bug")
    tree = tmp_path / "tree"
    (tree / "library" / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "library" / "cells" / f"{INV}.py", tree / "library" / "cells")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tree), "-i", str(FAULT)], check=True)
    # the cell script puts its own folder's root on sys.path
    monkeypatch.setattr(sys, "path", list(sys.path))
    spec = importlib.util.spec_from_file_location("well_edge_inv_1", tree / "library" / "cells" / f"{INV}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    # build_cell sends the patched cell's views to tmp_path, beside copies of the built tap
    module.build()
    for kind, name in (("gds", f"{TAP}.gds"), ("lef", f"{TAP}.lef"), ("lef", "unit12t.lef")):
        shutil.copy(ROOT / "build" / kind / name, tmp_path / kind / name)
    [finding] = Views(tmp_path, copy=False).audit([INV, TAP])
    assert (finding.cell, finding.rule, finding.measured) == (INV, "nwell_band", pytest.approx(0.005))
    assert "the left edge by 0.19 um and the right edge by 0.185 um" in finding.reason
