"""The abutment check on the built library and on edited copies of its cells."""

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from otlibcheck.checks import abutment
from otlibcheck.findings import InputError
from otlibcheck.rules import load_rules
from otlibcheck.views import load_library

from conftest import copied_manifest

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "library" / "otl12t.toml"
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
          "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4)}
TAP, INV, XOR2, GT1 = "otl12t__tap_1", "otl12t__inv_1", "otl12t__xor2_1", "otl12t__gt1_1"


# copies of the built views
def copy_library(folder, edits=()):
    """build/gds and build/lef copied into folder, each edit applied to its cell's GDS, and a manifest naming them."""
    path = copied_manifest(folder)
    for cell, edit in edits:
        gds = folder / "gds" / f"{cell}.gds"
        layout = db.Layout()
        layout.read(str(gds))
        edit(layout, layout.cell(cell))
        layout.write(str(gds))
    return path


def add(*shapes):
    """An edit that adds (layer, [(x, y), ...]) polygons, or (layer, x1, y1, x2, y2) boxes, in um."""
    def edit(layout, cell):
        for layer, *rest in shapes:
            target = cell.shapes(layout.layer(*LAYERS[layer]))
            if len(rest) == 1:
                target.insert(db.DPolygon([db.DPoint(x, y) for x, y in rest[0]]))
            else:
                target.insert(db.DBox(*rest))
    return edit


def replace(layer, old, new):
    """An edit that moves the one box of a layer at old (x1, y1, x2, y2) to new, in um."""
    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS[layer]))
        [shape] = [shape for shape in shapes.each() if shape.is_box() and shape.dbox == db.DBox(*old)]
        shape.dbox = db.DBox(*new)
    return edit


def variant(folder, cell, *edits):
    """One cell of an edited copy of the library, as a view."""
    library = load_library(copy_library(folder, [(cell, edit) for edit in edits]))
    return library.cells[cell]


def original(name):
    return load_library(MANIFEST).cells[name]


def kit_rules(found):
    return sorted({finding.extra["kit_rule"] for finding in found})


def of_rule(found, name):
    return [finding for finding in found if finding.extra["kit_rule"] == name]


# the built library
def test_built_library_is_clean():
    found = abutment.run(load_library(MANIFEST))
    assert found == []
    # eight cells, each in two flips on either side: (8 x 2) ** 2 ordered pairs
    assert abutment.statistics["pairs"] == 256
    assert abutment.statistics["rail_cells"] == 0 and abutment.statistics["rail_pairs"] == 0
    assert 0 <= abutment.statistics["region_pairs"] <= 256


def test_rule_set_names_the_kit_rules():
    rules = load_rules()
    assert rules.interaction == 1.27
    values = {rule.name: rule.value for rule in rules.rules}
    assert values["li.3"] == 0.17 and values["nwell.2a"] == 1.27 and values["npc.2"] == 0.27
    assert values["lvtn.3a"] == 0.18 and values["lvtn.3b"] == 0.235 and values["ct.2"] == 0.19
    assert values["difftap.9"] == 0.34 and values["licon.11"] == 0.055
    assert values["poly.7"] == 0.25 and values["poly.8"] == 0.13
    [endcap] = rules.named("poly.8")
    assert (endcap.kind, endcap.layers) == ("extension", ("poly", "gate", "diff"))


# spacing across a side junction
@pytest.fixture(scope="module")
def li1_cells(tmp_path_factory):
    """tap_1 with one li1 bar, 0.08, 0.085 or 0.09 um from both side edges."""
    cells = {}
    for margin in (0.08, 0.085, 0.09):
        folder = tmp_path_factory.mktemp(f"li1_{margin}")
        cells[margin] = variant(folder, TAP, add(("li1", margin, 1.3, 0.46 - margin, 1.7)))
    return cells


@pytest.mark.parametrize("order", [(0.08, 0.085), (0.085, 0.08)])
def test_spacing_just_past(li1_cells, order):
    left, right = (li1_cells[margin] for margin in order)
    found = abutment.junction(left, right, "N", "N", load_rules())
    [finding] = found
    # 0.08 + 0.085 = 0.165 um against li.3, 0.17 um
    assert (finding.rule, finding.extra["kit_rule"]) == ("spacing", "li.3")
    assert (finding.measured, finding.limit) == (0.165, 0.17)
    assert finding.place == (-order[0], 1.3, order[1], 1.7)
    assert finding.reason.startswith("li.3: li1 0.165 um apart at the side junction otl12t__tap_1 N | otl12t__tap_1 N")


@pytest.mark.parametrize("order", [(0.08, 0.09), (0.09, 0.08)])
def test_spacing_just_inside(li1_cells, order):
    left, right = (li1_cells[margin] for margin in order)
    assert abutment.junction(left, right, "N", "N", load_rules()) == []


def test_flip_is_checked(li1_cells):
    with pytest.raises(ValueError):
        abutment.junction(li1_cells[0.08], li1_cells[0.08], "N", "S", load_rules())


# shorts, widths and notches of merged shapes
def test_short_across_the_junction(tmp_path):
    cell = variant(tmp_path, TAP, add(("li1", 0.2, 1.3, 0.46, 1.7)))
    rules = load_rules()

    # mirrored, the bar meets its twin on the seam
    found = abutment.junction(cell, cell, "N", "FN", rules)
    assert [(finding.rule, finding.layer) for finding in found] == [("short", "li1")]
    assert found[0].place == (0.0, 1.3, 0.0, 1.7)
    assert "li1 of otl12t__tap_1 (signal) touches li1 of otl12t__tap_1 (signal)" in found[0].reason
    assert abutment.junction(cell, cell, "FN", "N", rules) == []


def test_width_of_a_merged_neck(tmp_path):
    left = variant(tmp_path / "left", TAP, add(("li1", 0.2, 1.3, 0.46, 1.7)))
    right = variant(tmp_path / "right", TAP, add(("li1", 0.0, 1.6, 0.26, 2.0)))
    found = abutment.junction(left, right, "N", "N", load_rules())
    # the bars overlap from 1.6 to 1.7 um on the seam, a 0.1 um neck against li.1, 0.17 um
    [width] = of_rule(found, "li.1")
    assert (width.rule, width.measured, width.limit) == ("width", 0.1, 0.17)
    assert kit_rules(found) == ["li.1", "short"]


def test_notch_of_a_merged_shape(tmp_path):
    left = variant(tmp_path / "left", TAP, add(("npc", 0.1, 1.0, 0.46, 1.6)))
    step = [(0.0, 1.3), (0.0, 1.6), (0.46, 1.6), (0.46, 1.0), (0.2, 1.0), (0.2, 1.3)]
    right = variant(tmp_path / "right", TAP, add(("npc", step)))
    found = abutment.junction(left, right, "N", "N", load_rules())
    # the right cell's npc steps 0.2 um back from the seam below 1.3 um, where the left cell's reaches it
    [notch] = found
    assert (notch.rule, notch.extra["kit_rule"], notch.measured, notch.limit) == ("notch", "npc.2", 0.2, 0.27)
    assert notch.place == (0.0, 1.0, 0.2, 1.3)


# implants
def test_implant_enclosure_needs_the_neighbour_band(tmp_path):
    # inv_1's pfet diffusion drawn out to 0.1 um from its right edge
    cell = variant(tmp_path, INV, add(("diff", 1.055, 2.66, 1.28, 3.66)))
    rules = load_rules()

    # tap_1 puts nsdm beside it, so psdm ends on the seam 0.1 um from the diffusion
    [finding] = of_rule(abutment.junction(cell, original(TAP), "N", "N", rules), "psd.5a")
    assert (finding.rule, finding.measured, finding.limit) == ("enclosure", 0.1, 0.125)
    assert finding.place[0] == -0.1 and finding.place[2] == 0.0

    # another inv_1 carries the psdm band on
    assert abutment.junction(cell, original(INV), "N", "N", rules) == []


@pytest.mark.parametrize("order", ["tap_left", "tap_right"])
def test_tap_beside_inverter(tmp_path, order):
    # the tap's lowest nsdm island pulled 5 nm in from both side edges
    gap = variant(tmp_path, TAP, replace("nsdm", (0.0, 0.0, 0.46, 0.38), (0.005, 0.0, 0.455, 0.38)))
    rules = load_rules()
    pairs = {"tap_left": (gap, original(INV)), "tap_right": (original(INV), gap)}
    clean = {"tap_left": (original(TAP), original(INV)), "tap_right": (original(INV), original(TAP))}

    assert abutment.junction(*clean[order], "N", "N", rules) == []
    [finding] = abutment.junction(*pairs[order], "N", "N", rules)
    assert (finding.rule, finding.extra["kit_rule"]) == ("spacing", "nsd.2")
    assert (finding.measured, finding.limit) == (0.005, 0.38)


# lvtn
def test_lvtn_to_a_regular_gate(tmp_path):
    left = variant(tmp_path / "left", TAP, add(("lvtn", 0.0, 1.0, 0.41, 1.5)))
    right = variant(tmp_path / "right", TAP, add(("diff", 0.1, 1.1, 0.3, 1.4), ("poly", 0.12, 0.9, 0.27, 1.6)))
    found = abutment.junction(left, right, "N", "N", load_rules())
    # lvtn 0.05 um from the seam, the gate 0.12 um past it: 0.17 um against lvtn.3a, 0.18 um
    [finding] = of_rule(found, "lvtn.3a")
    assert (finding.rule, finding.measured, finding.limit) == ("spacing", 0.17, 0.18)
    assert finding.layer == "lvtn/regular_gate"


# difftap.9: n+ diffusion against the neighbour's nwell
NDIFF = add(("diff", 0.91, 1.43, 1.21, 1.83))


def tongue(depth):
    """gt1_1's nwell carried down to y = 1.71 um, 0.86 um wide and depth um in from its left edge."""
    return add(("nwell", depth, 1.71, depth + 0.86, 2.21))


@pytest.fixture(scope="module")
def tongue_cells(tmp_path_factory):
    cells = {"ndiff": variant(tmp_path_factory.mktemp("ndiff"), INV, NDIFF)}
    for depth in (0.165, 0.17):
        cells[depth] = variant(tmp_path_factory.mktemp(f"tongue_{depth}"), GT1, tongue(depth))
    return cells


def tongue_pair(cells, depth, order):
    """inv_1's new diffusion at the seam with gt1_1's tongue beside it, the nwell in the right or the left cell."""
    if order == "nwell_right":
        return cells["ndiff"], cells[depth], "N", "N"
    return cells[depth], cells["ndiff"], "FN", "FN"


@pytest.mark.parametrize("order", ["nwell_right", "nwell_left"])
def test_difftap9_just_past(tongue_cells, order):
    # the junction reported in issue 16: the diffusion 0.17 um from the seam, the tongue 0.165 um past it
    found = abutment.junction(*tongue_pair(tongue_cells, 0.165, order), load_rules())
    [finding] = found
    assert (finding.rule, finding.extra["kit_rule"], finding.layer) == ("spacing", "difftap.9", "nwell/ndiff")
    assert (finding.measured, finding.limit) == (0.335, 0.34)
    assert finding.reason.startswith("difftap.9: nwell 0.335 um from ndiff")


@pytest.mark.parametrize("order", ["nwell_right", "nwell_left"])
def test_difftap9_just_inside(tongue_cells, order):
    assert abutment.junction(*tongue_pair(tongue_cells, 0.17, order), load_rules()) == []


def test_difftap9_cells_alone_are_clean(tongue_cells):
    rules = load_rules()
    assert abutment.junction(tongue_cells["ndiff"], original(GT1), "N", "N", rules) == []
    assert abutment.junction(original(INV), tongue_cells[0.165], "N", "N", rules) == []


@pytest.mark.parametrize("left, expected", [(-0.19, 0.135), (-0.4, 0.0)])
def test_nwell_overhang_onto_nfet_diffusion(tmp_path, left, expected):
    # inv_1's nfet diffusion ends 0.325 um from its right edge; tap_1's nwell reaches 0.19 um short of it,
    # or 0.075 um over it, where the diffusion left outside the nwell touches its edge
    right = variant(tmp_path, TAP, add(("nwell", left, 0.3, 0.5, 1.1)))
    found = of_rule(abutment.junction(original(INV), right, "N", "N", load_rules()), "difftap.9")
    assert {finding.measured for finding in found} == {expected}


# gate rules between one cell's poly and the other's diffusion
def gate_cells(folder, reach=0.5, endcap=0.2, contact=None):
    """tap_1 with a diffusion reaching reach um past its right edge, and tap_1 with a poly bar across it.

    The bar lies 0.1 to 0.25 um in from the second cell's left edge, endcap um past the diffusion below
    it and 0.2 um above. contact puts a licon on the diffusion with its right edge this far from the gate.
    """
    shapes = [("diff", 0.06, 1.3, 0.46 + reach, 1.75)]
    if contact is not None:
        right = 0.56 - contact
        shapes.append(("licon", right - 0.17, 1.44, right, 1.61))
    diffusion = variant(folder / "diffusion", TAP, add(*shapes))
    poly = variant(folder / "poly", TAP, add(("poly", 0.1, 1.3 - endcap, 0.25, 1.95)))
    return diffusion, poly


def gate_pair(cells, order):
    diffusion, poly = cells
    return (diffusion, poly, "N", "N") if order == "diffusion_left" else (poly, diffusion, "FN", "FN")


ORDERS = ["diffusion_left", "diffusion_right"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("reach, expected", [(0.5, None), (0.495, 0.245)])
def test_diffusion_past_the_gate(tmp_path, order, reach, expected):
    # the gate ends 0.25 um in from the seam, so the diffusion reaches reach - 0.25 um past it
    found = of_rule(abutment.junction(*gate_pair(gate_cells(tmp_path, reach=reach), order), load_rules()),
                    "poly.7")
    assert [(finding.rule, finding.measured) for finding in found] == ([] if expected is None
                                                                       else [("extension", expected)])


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("endcap, expected", [(0.13, None), (0.125, 0.125)])
def test_poly_endcap(tmp_path, order, endcap, expected):
    found = of_rule(abutment.junction(*gate_pair(gate_cells(tmp_path, endcap=endcap), order), load_rules()),
                    "poly.8")
    assert [finding.measured for finding in found] == ([] if expected is None else [expected])
    if found:
        assert found[0].reason.startswith("poly.8: poly reaches 0.125 um past the gate edge on diff")
        assert found[0].limit == 0.13


def test_gate_without_extensions(tmp_path):
    # The bar starts flush with the bottom of the diffusion, and the diffusion ends flush with the bar.
    # Each flush edge of the gate lies on a poly edge and a diffusion edge at once, so it breaks both rules.
    diffusion = variant(tmp_path / "diffusion", TAP, add(("diff", 0.06, 1.3, 0.71, 1.75)))
    poly = variant(tmp_path / "poly", TAP, add(("poly", 0.1, 1.3, 0.25, 1.95)))
    found = abutment.junction(diffusion, poly, "N", "N", load_rules())
    found = of_rule(found, "poly.7") + of_rule(found, "poly.8")
    assert sorted((finding.extra["kit_rule"], finding.measured, finding.place) for finding in found) == [
        ("poly.7", 0.0, (0.1, 1.05, 0.25, 1.3)), ("poly.7", 0.0, (0.25, 1.3, 0.5, 1.75)),
        ("poly.8", 0.0, (0.1, 1.17, 0.25, 1.3)), ("poly.8", 0.0, (0.25, 1.3, 0.38, 1.75))]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("contact, expected", [(0.055, None), (0.05, 0.05)])
def test_contact_beside_the_neighbours_gate(tmp_path, order, contact, expected):
    found = of_rule(abutment.junction(*gate_pair(gate_cells(tmp_path, contact=contact), order), load_rules()),
                    "licon.11")
    assert [(finding.rule, finding.measured) for finding in found] == ([] if expected is None
                                                                       else [("spacing", expected)])


def test_gate_cells_alone_are_clean(tmp_path):
    diffusion, poly = gate_cells(tmp_path, reach=0.495, endcap=0.125, contact=0.05)
    rules = load_rules()
    for pair in ((diffusion, original(TAP)), (original(TAP), poly)):
        assert not {"poly.7", "poly.8", "licon.11"} & set(kit_rules(abutment.junction(*pair, "N", "N", rules)))


# shared rails
def test_bottom_margin_break_is_checked_across_the_rail(tmp_path):
    # xor2_1's lvtn brought down to 0.1 um above the bottom edge, where its margin is 0.19 um
    edit = replace("lvtn", (2.155, 0.19, 3.105, 1.2), (2.155, 0.1, 3.105, 1.2))
    library = load_library(copy_library(tmp_path, [(XOR2, edit)]))
    found = abutment.run(library)

    [margin] = [finding for finding in found if finding.rule == "margin"]
    assert (margin.cell, margin.layer, margin.measured, margin.limit) == (XOR2, "lvtn", 0.1, 0.19)
    assert margin.extra["edge"] == "bottom"

    # offsets run from -floor((w + 1.27) / 0.46) to floor((5.98 + 1.27) / 0.46) = 15 sites: inv_1 21,
    # tap_1 19, conb_1 22, xor2_1 and gt1_1 31 each, buf_2 22, fill_1 19, fill_2 20, 185 in all, in two flips
    assert abutment.statistics["rail_cells"] == 1
    assert abutment.statistics["rail_pairs"] == 370

    rail = [finding for finding in found if finding.extra.get("junction") == "rail"]
    assert {finding.extra["kit_rule"] for finding in rail} == {"lvtn.2"}
    # two copies mirrored about the shared VGND rail: 0.1 + 0.1 = 0.2 um against 0.38 um
    [twin] = [finding for finding in rail if finding.extra["cells"] == (XOR2, XOR2)
              and finding.extra["flips"] == ("N", "FS") and finding.extra["offset"] == 0]
    assert (twin.measured, twin.limit) == (0.2, 0.38)
    assert "across the shared VGND rail, otl12t__xor2_1 N over otl12t__xor2_1 FS at x offset 0 um" in twin.reason
    # gt1_1 has its lvtn in the same place, 0.19 um up: 0.29 um
    assert any(finding.extra["cells"] == (XOR2, "otl12t__gt1_1") and finding.measured == 0.29 for finding in rail)


def test_one_rail_junction(tmp_path):
    edited = variant(tmp_path, XOR2, replace("lvtn", (2.155, 0.19, 3.105, 1.2), (2.155, 0.1, 3.105, 1.2)))
    rules = load_rules()
    [finding] = abutment.rail_junction(edited, edited, "bottom", "N", 0.0, rules)
    assert (finding.extra["kit_rule"], finding.measured, finding.limit) == ("lvtn.2", 0.2, 0.38)
    assert finding.place == (2.155, -0.1, 3.105, 0.1)
    # Mirrored in x and shifted one site, the lower copy's lvtn spans 0.46 + 5.98 - 3.105 = 3.335 um
    # onwards: 0.23 um right of the upper one and 0.2 um below, sqrt(0.23^2 + 0.2^2) = 0.305 um apart.
    corner = abutment.rail_junction(edited, edited, "bottom", "FN", 0.46, rules)
    assert {finding.measured for finding in corner} == {0.304795}
    # the built xor2_1 keeps its lvtn 0.19 um up: 0.1 + 0.19 = 0.29 um
    [unedited] = abutment.rail_junction(edited, original(XOR2), "bottom", "N", 0.0, rules)
    assert unedited.measured == 0.29
    assert abutment.rail_junction(edited, original(INV), "bottom", "N", 0.0, rules) == []


# the two stages against each other
@pytest.fixture(scope="module")
def edited_cells(tmp_path_factory):
    edits = {
        "li1_near": (TAP, add(("li1", 0.08, 1.3, 0.38, 1.7))),
        "li1_far": (TAP, add(("li1", 0.09, 1.3, 0.37, 1.7))),
        "li1_edge": (TAP, add(("li1", 0.2, 1.3, 0.46, 1.7))),
        "li1_high": (TAP, add(("li1", 0.0, 1.6, 0.26, 2.0))),
        "li1_slope": (TAP, add(("li1", [(0.2, 1.3), (0.46, 1.3), (0.46, 1.56)]))),
        "npc_edge": (TAP, add(("npc", 0.1, 1.0, 0.46, 1.6))),
        "npc_step": (TAP, add(("npc", [(0.0, 1.3), (0.0, 1.6), (0.46, 1.6), (0.46, 1.0), (0.2, 1.0), (0.2, 1.3)]))),
        "nsdm_gap": (TAP, replace("nsdm", (0.0, 0.0, 0.46, 0.38), (0.005, 0.0, 0.455, 0.38))),
        "pdiff_near": (INV, add(("diff", 1.055, 2.66, 1.28, 3.66))),
        "lvtn_near": (TAP, add(("lvtn", 0.0, 1.0, 0.41, 1.5))),
        "gate_near": (TAP, add(("diff", 0.1, 1.1, 0.3, 1.4), ("poly", 0.12, 0.9, 0.27, 1.6))),
        "nwell_notch": (TAP, replace("nwell", (-0.19, 2.21, 0.65, 4.08), (-0.19, 2.6, 0.65, 4.08))),
        "ndiff_edge": (INV, NDIFF),
        "nwell_tongue": (GT1, tongue(0.165)),
        "diff_reach": (TAP, add(("diff", 0.06, 1.3, 0.955, 1.75), ("licon", 0.34, 1.44, 0.51, 1.61))),
        "poly_bar": (TAP, add(("poly", 0.1, 1.175, 0.25, 1.95))),
        "npc_beyond": (TAP, add(("npc", 0.495, 1.38, 0.765, 1.955))),
        "ndiff_at_y_w": (INV, add(("diff", 1.0, 1.9, 1.18, 2.21))),
        "ndiff_deep": (INV, add(("diff", 0.91, 1.5, 1.21, 1.85))),
        "poly_butt": (TAP, add(("poly", -0.135, 1.2, 0.2, 1.85))),
        "diff_butt": (INV, add(("diff", 1.0, 1.3, 1.245, 1.75))),
    }
    views = {name: original(name) for name in (TAP, INV, XOR2)}
    for label, (cell, edit) in edits.items():
        views[label] = variant(tmp_path_factory.mktemp(label), cell, edit)
    return views


def profile_outcomes(views, rules):
    """{(left, flip, right, flip): (cleared by the profiles, flagged by the Region deck)} of every side pair."""
    geometry = abutment.Geometry(rules, views[TAP].template)
    for label, view in views.items():
        geometry.add(view, label)
    profiles = abutment.Profiles(geometry, list(views))

    outcomes = {}
    for row, (left, edge) in enumerate(profiles.keys):
        cleared = profiles.clear(row)
        for column, (right, other_edge) in enumerate(profiles.keys):
            left_flip = "N" if edge == "right" else "FN"
            right_flip = "N" if other_edge == "left" else "FN"
            found = abutment.side_findings(geometry, left, right, left_flip, right_flip)
            outcomes[left, left_flip, right, right_flip] = (bool(cleared[column]), found)
    return outcomes


def test_profile_stage_never_clears_a_flagged_pair(edited_cells):
    outcomes = {pair: (cleared, bool(found))
                for pair, (cleared, found) in profile_outcomes(edited_cells, load_rules()).items()}

    wrong = [pair for pair, (cleared, flagged) in outcomes.items() if cleared and flagged]
    assert wrong == []
    counts = {key: sum(1 for outcome in outcomes.values() if outcome == key)
              for key in [(True, False), (False, True), (False, False)]}
    assert len(outcomes) == (2 * len(edited_cells)) ** 2
    assert counts[True, False] > 0 and counts[False, True] > 0
    # 0.08 + 0.09 um meets li.3 exactly and is cleared; 0.08 + 0.08 um is not, and is flagged
    assert outcomes["li1_near", "N", "li1_far", "N"] == (True, False)
    assert outcomes["li1_near", "N", "li1_near", "N"] == (False, True)


def cut_rules(folder, names):
    """The shipped rule set with only the named rules left, written to folder."""
    text = load_rules().path.read_text()
    head = text[:text.index("[[width]]")]
    entries = [entry for entry in re.findall(r"^\[\[\w+\]\]\n(?:.+\n)+", text, re.M)
               if re.search(r'^rule = "([^"]+)"', entry, re.M)[1] in names]
    assert len(entries) == len(names)
    path = folder / "cut.toml"
    path.write_text(head + "\n".join(entries))
    return load_rules(path)


# Each rule is held alone, so that no older rule of the set keeps the pair from being cleared.
@pytest.mark.parametrize("rule, left, right", [
    ("difftap.9", "ndiff_edge", "nwell_tongue"),
    ("poly.7", "diff_reach", "poly_bar"),
    ("poly.8", "diff_reach", "poly_bar"),
    ("licon.11", "diff_reach", "poly_bar"),
])
def test_profile_stage_holds_each_new_rule(edited_cells, tmp_path, rule, left, right):
    views = {name: edited_cells[name] for name in (TAP, INV, left, right)}
    outcomes = profile_outcomes(views, cut_rules(tmp_path, [rule]))
    assert [pair for pair, (cleared, found) in outcomes.items() if cleared and found] == []
    for pair in [(left, "N", right, "N"), (right, "FN", left, "FN")]:
        cleared, found = outcomes[pair]
        assert not cleared and kit_rules(found) == [rule]
    assert any(cleared for cleared, _ in outcomes.values())


def test_stage_two_count(tmp_path):
    # A sloped li1 shape on tap_1's right edge can only be judged by the Region stage. That edge meets
    # the seam in 16 pairs as the left cell in N and in 16 as the right cell in FN; tap_1 N | tap_1 FN
    # is one of each, so 31 pairs in all.
    edit = add(("li1", [(0.2, 1.3), (0.46, 1.3), (0.46, 1.56)]))
    abutment.run(load_library(copy_library(tmp_path, [(TAP, edit)])))
    assert abutment.statistics["region_pairs"] == 31


# inputs that cannot be read
def test_garbled_rule_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(load_rules().path.read_text().replace('value = 0.17    # tech: spacing *locali', 'value = = 0.17'))
    with pytest.raises(InputError) as error:
        load_rules(path)
    assert error.value.line is not None and "not TOML" in str(error.value)


@pytest.mark.parametrize("old, new, message", [
    ('layer = "li1"\nvalue = 0.17    # tech: spacing', 'layer = "nokit"\nvalue = 0.17    # tech: spacing',
     "neither a layer nor a derived layer"),
    ("interaction = 1.27", "interaction = 1.0", "less than the rule distance"),
    ('edge = "poly"\nvalue = 0.25', 'value = 0.25', "poly.7.edge names None"),
    ('edge = "poly"\nvalue = 0.25', 'edges = "poly"\nvalue = 0.25', "poly.7 has unknown keys edges"),
    ('outer = "poly"\ninner = "gate"', 'outer = "poly"\ninner = "nokit"', "poly.8.inner names 'nokit'"),
    ('value = 0.13    # tech: overhang', 'value = 0.132    # tech: overhang', "poly.8 0.132 is not on the 0.005 um grid"),
    ('value = 0.19    # tech: spacing mcon', 'value = 0.193    # tech: spacing mcon', "not on the 0.005 um grid"),
    ('rule = "li.3"', 'name = "li.3"', "has no rule name"),
    ('touching_along = "gate"', 'touching_along = "nokit"', "poly.4.touching_along names 'nokit'"),
    ('touching_along = "gate"', 'touching_along = "gate"\ntouching_ok = true',
     "poly.4 gives both touching_ok and touching_along"),
])
def test_wrong_rule_file(tmp_path, old, new, message):
    text = load_rules().path.read_text()
    assert text.count(old) == 1
    path = tmp_path / "wrong.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(InputError, match=message):
        load_rules(path)


def test_missing_rule_file(tmp_path):
    with pytest.raises(InputError, match="cannot read the rule set"):
        load_rules(tmp_path / "absent.toml")


@pytest.mark.parametrize("height", [8.16, 4.085, 4.075])
def test_cell_not_one_row_high(tmp_path, height):
    library = load_library(copy_library(tmp_path, [(TAP, replace("boundary", (0, 0, 0.46, 4.08),
                                                                          (0, 0, 0.46, height)))]))
    [finding] = abutment.run(library)
    assert (finding.cell, finding.rule) == (TAP, "placement")
    assert finding.measured == pytest.approx(abs(height - 4.08)) and finding.limit == 0.0
    assert f"{height:g} um high, not one 4.08 um row" in finding.reason
    skipped = abutment.not_applicable(library)
    assert {(record.cell, record.rule) for record in skipped} == {
        (TAP, rule) for rule in abutment.RULES if rule != "placement"}


def taller(layout, cell):
    [shape] = list(cell.shapes(layout.layer(*LAYERS["boundary"])).each())
    shape.dbox = db.DBox(shape.dbox.left, shape.dbox.bottom, shape.dbox.right, shape.dbox.top + 0.005)


def test_every_cell_off_the_row_height(tmp_path):
    cells = tomllib.loads(MANIFEST.read_text())["library"]["cells"]
    library = load_library(copy_library(tmp_path, [(cell, taller) for cell in cells]))
    found = abutment.run(library)
    assert sorted(finding.cell for finding in found) == sorted(cells)
    assert {finding.rule for finding in found} == {"placement"}


def test_cell_without_rail_labels(tmp_path):
    def strip_labels(layout, cell):
        for number in ((67, 5), (68, 5)):
            cell.shapes(layout.layer(*number)).clear()
    library = load_library(copy_library(tmp_path, [(TAP, strip_labels)]))
    with pytest.raises(InputError, match="cannot be told from signal shapes"):
        abutment.run(library)


# listed misses
@pytest.mark.xfail(strict=True, reason="a junction marker that touches a marker the cell shows by itself is "
                                       "taken for the cell's own and dropped")
def test_new_violation_beside_an_own_one(tmp_path):
    # two li1 bars 0.1 um apart inside the left cell, and a bar 0.1 um across the seam from the lower one
    left = variant(tmp_path / "left", TAP, add(("li1", 0.1, 1.3, 0.41, 1.6), ("li1", 0.1, 1.7, 0.41, 2.0)))
    right = variant(tmp_path / "right", TAP, add(("li1", 0.05, 1.3, 0.3, 1.6)))
    found = abutment.junction(left, right, "N", "N", load_rules())
    assert [(finding.extra["kit_rule"], finding.measured) for finding in found] == [("li.3", 0.1)]


# cases that a probe of the check found
@pytest.mark.parametrize("top, flagged", [(1.40, 0.0), (2.185, 0.335), (2.19, None)])
def test_nwell_over_a_whole_n_diffusion(edited_cells, tmp_path, top, flagged):
    # inv_1's added n+ diffusion spans y 1.5 to 1.85; gt1_1's nwell tongue comes down to y = top
    left = edited_cells["ndiff_deep"]
    right = variant(tmp_path, GT1, add(("nwell", -0.6, top, 0.24, 2.21)))
    found = abutment.junction(left, right, "N", "N", load_rules())
    if flagged is None:
        assert found == []
        return
    assert set(kit_rules(found)) == {"difftap.9"}
    assert min(finding.measured for finding in found) == pytest.approx(flagged)


def test_poly_butting_a_diffusion_edge(edited_cells, tmp_path):
    # tap_1's poly ends on inv_1's added diffusion edge at x = -0.135 without crossing it
    found = abutment.junction(edited_cells["diff_butt"], edited_cells["poly_butt"], "N", "N", load_rules())
    assert kit_rules(found) == ["poly.4"]
    assert [finding.place for finding in found] == [(-0.135, 1.3, -0.135, 1.75)]
    # twin: the poly kept 0.075 um from the diffusion
    apart = variant(tmp_path, TAP, add(("poly", -0.06, 1.2, 0.2, 1.85)))
    assert abutment.junction(edited_cells["diff_butt"], apart, "N", "N", load_rules()) == []


def test_shapes_wholly_past_the_seam(edited_cells):
    # npc 0.035 um past tap_1's right edge on both sides of the pair, 0.07 um apart
    found = abutment.junction(edited_cells["npc_beyond"], edited_cells["npc_beyond"], "N", "FN", load_rules())
    assert [(finding.extra["kit_rule"], finding.measured) for finding in found] == [("npc.2", 0.07)]


def test_own_fault_on_one_line_stays_the_cell_own(edited_cells):
    # the added n+ diffusion butts inv_1's own nwell at y_w, which the cell shows alone
    for other in (TAP, INV):
        assert abutment.junction(edited_cells["ndiff_at_y_w"], original(other), "N", "N", load_rules()) == []


def test_profile_stage_and_a_shape_deep_past_the_seam(edited_cells, tmp_path):
    views = {TAP: edited_cells[TAP], "nwell_notch": edited_cells["nwell_notch"],
             "nwell_cover": variant(tmp_path, GT1, add(("nwell", -0.6, 1.40, 0.24, 2.21)))}
    outcomes = profile_outcomes(views, load_rules())
    assert [pair for pair, (cleared, found) in outcomes.items() if cleared and found] == []
