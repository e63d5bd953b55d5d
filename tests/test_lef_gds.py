import importlib.util
import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import library.builder
from otlibcheck.checks import lef_gds
from otlibcheck.findings import InputError
from otlibcheck.manifest import load_template
from otlibcheck.views import load_library

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "library" / "otl12t.toml"
TEMPLATE = ROOT / "template" / "otl12t.toml"
FAULT = ROOT / "tests" / "faults" / "trimmed_obstruction.patch"
INV = "otl12t__inv_1"
XOR2 = "otl12t__xor2_1"

# lines of the built xor2_1 and inv_1 LEF that the cases edit
PIN_A = "        RECT 1.000 2.125 1.465 2.295 ;\n"
FIRST_OBS = "        RECT 0.215 0.360 0.385 3.665 ;\n"
SECOND_OBS = "        RECT 0.385 1.215 1.770 1.385 ;\n"
XOR2_SIZE = "  SIZE 5.980 BY 4.080 ;\n"
INV_VPWR_MET1 = "      LAYER met1 ;\n        RECT 0.000 3.840 1.380 4.320 ;\n"


def write_manifest(folder, lef, gds, cells, template=TEMPLATE):
    tech_lef = tomllib.loads(MANIFEST.read_text())["library"]["tech_lef"]
    path = folder / "manifest.toml"
    path.write_text("[library]\n"
                    'name = "otl12t"\n'
                    f"template = {json.dumps(str(template))}\n"
                    f"tech_lef = {json.dumps(tech_lef)}\n"
                    f"lef = {json.dumps([str(item) for item in lef])}\n"
                    f"gds = {json.dumps(str(gds))}\n"
                    f"cells = {json.dumps(list(cells))}\n")
    return path


class Views:
    """Copies of the built GDS and LEF, edited in place and audited from there."""

    def __init__(self, folder):
        self.folder = folder
        self.template = TEMPLATE
        shutil.copytree(ROOT / "build" / "gds", folder / "gds")
        shutil.copytree(ROOT / "build" / "lef", folder / "lef")

    def edit_lef(self, cell, old, new):
        path = self.folder / "lef" / f"{cell}.lef"
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} is not in {path.name} exactly once"
        path.write_text(text.replace(old, new))

    def edit_gds(self, cell, edit):
        path = self.folder / "gds" / f"{cell}.gds"
        layout = db.Layout()
        layout.read(str(path))
        layers = load_template(TEMPLATE)
        edit(layout.cell(cell), lambda key: layout.layer(*layers.layer(key)))
        layout.write(str(path))

    def edit_template(self, old, new):
        path = self.folder / "template.toml"
        text = TEMPLATE.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
        self.template = path

    def library(self, *cells):
        folder = self.folder
        manifest = write_manifest(folder, [folder / "lef" / "unit12t.lef", folder / "lef" / "{cell}.lef"],
                                  folder / "gds" / "{cell}.gds", cells, self.template)
        return load_library(manifest)

    def audit(self, *cells):
        return checked(lef_gds.run(self.library(*cells)))


def checked(found):
    for finding in found:
        assert finding.check == "lef_gds" and finding.rule in lef_gds.RULES
        assert finding.place is None or len(finding.place) == 4
    return found


def only(found, rule, layer=None):
    picked = [finding for finding in found if finding.rule == rule and (layer is None or finding.layer == layer)]
    assert len(picked) == 1, found
    return picked[0]


@pytest.fixture
def views(tmp_path):
    return Views(tmp_path)


# unpatched library
def test_rules():
    assert lef_gds.RULES == ("size", "site", "pin", "obs_cover", "obs_extra")


def test_built_library_is_clean():
    assert checked(lef_gds.run(load_library(MANIFEST))) == []


# size
def test_size_five_nm_wider(views):
    views.edit_lef(XOR2, XOR2_SIZE, "  SIZE 5.985 BY 4.080 ;\n")
    found = views.audit(XOR2)
    finding = only(found, "size")
    assert len(found) == 1
    assert finding.measured == pytest.approx(0.005) and finding.limit == 0
    assert "right edge is at 5.985 um" in finding.reason
    assert finding.place == (0.0, 0.0, 5.98, 4.08)


def test_size_same_value_other_text(views):
    views.edit_lef(XOR2, XOR2_SIZE, "  SIZE 5.98 BY 4.08 ;\n")
    assert views.audit(XOR2) == []


@pytest.mark.parametrize("size, edge", [("5.985 BY 4.090", "top"), ("5.990 BY 4.085", "right")])
def test_size_reports_largest_edge(views, size, edge):
    views.edit_lef(XOR2, XOR2_SIZE, f"  SIZE {size} ;\n")
    finding = only(views.audit(XOR2), "size")
    assert finding.measured == pytest.approx(0.010)
    assert f"SIZE {edge} edge" in finding.reason


def test_outline_off_origin(views):
    # the reader moves OUTLINE by ORIGIN, so SIZE alone would look right
    views.edit_lef(XOR2, "  ORIGIN 0.000 0.000 ;\n", "  ORIGIN 0.005 0.000 ;\n")
    finding = only(views.audit(XOR2), "size")
    assert finding.measured == pytest.approx(0.005)
    assert "OUTLINE" in finding.reason


def test_gds_boundary_five_nm_wider(views):
    def widen(cell, layer):
        cell.shapes(layer("boundary")).clear()
        cell.shapes(layer("boundary")).insert(db.Box(0, 0, 5985, 4080))

    views.edit_gds(XOR2, widen)
    finding = only(views.audit(XOR2), "size")
    assert finding.measured == pytest.approx(0.005)
    assert "boundary's at 5.985 um" in finding.reason


# site
def test_site_of_another_library(views):
    views.edit_lef(XOR2, "  SITE unit12t ;\n", "  SITE unithd ;\n")
    finding = only(views.audit(XOR2), "site")
    assert "unithd" in finding.reason and "unit12t" in finding.reason


def test_no_site(views):
    views.edit_lef(XOR2, "  SITE unit12t ;\n", "")
    assert "no SITE" in only(views.audit(XOR2), "site").reason


# pin shapes
def test_pin_trimmed_five_nm(views):
    # 0.17 um edge x 0.005 um = 0.00085 um2
    views.edit_lef(XOR2, PIN_A, "        RECT 1.000 2.125 1.460 2.295 ;\n")
    found = views.audit(XOR2)
    finding = only(found, "pin")
    assert finding.measured == pytest.approx(0.00085, abs=1e-9)
    assert finding.unit == "um2" and finding.layer == "li1" and finding.limit == 0
    assert finding.place == (1.46, 2.125, 1.465, 2.295)
    # the trimmed strip is drawn li1 that the abstract no longer holds
    assert only(found, "obs_cover").measured == pytest.approx(0.00085, abs=1e-9)
    assert len(found) == 2


def test_pin_grown_five_nm(views):
    views.edit_lef(XOR2, PIN_A, "        RECT 1.000 2.125 1.470 2.295 ;\n")
    found = views.audit(XOR2)
    assert len(found) == 1
    assert only(found, "pin").measured == pytest.approx(0.00085, abs=1e-9)
    assert only(found, "pin").place == (1.465, 2.125, 1.47, 2.295)


def test_pin_split_in_two(views):
    views.edit_lef(XOR2, PIN_A, "        RECT 1.000 2.125 1.460 2.295 ;\n        RECT 1.460 2.125 1.465 2.295 ;\n")
    assert views.audit(XOR2) == []


def test_pin_named_differently(views):
    views.edit_lef(XOR2, "  PIN A\n", "  PIN C\n")
    views.edit_lef(XOR2, "  END A\n", "  END C\n")
    found = [finding for finding in views.audit(XOR2) if finding.rule == "pin"]
    assert len(found) == 2
    gds_only, lef_only = found
    assert "labelled A" in gds_only.reason and "no li1 PIN shape of A" in gds_only.reason
    assert "PIN shapes of C" in lef_only.reason and "no li1 pin shape labelled C" in lef_only.reason
    # 0.465 x 0.17 um
    assert gds_only.measured == pytest.approx(0.07905, abs=1e-9) == lef_only.measured


def test_unlabelled_gds_pin(views):
    views.edit_gds(XOR2, lambda cell, layer: cell.shapes(layer("li1_pin")).insert(db.Box(2500, 2900, 2670, 3070)))
    finding = only(views.audit(XOR2), "pin")
    assert "no li1_label" in finding.reason
    assert finding.place == (2.5, 2.9, 2.67, 3.07)


def test_two_labels_in_one_pin(views):
    views.edit_gds(XOR2, lambda cell, layer: cell.shapes(layer("li1_label")).insert(db.Text("B", 1200, 2210)))
    found = views.audit(XOR2)
    assert len(found) == 1
    assert "labels A, B" in found[0].reason
    assert found[0].place == (1.0, 2.125, 1.465, 2.295)


def test_vpwr_rail_pin_removed(views):
    # rails are pins on met1 too; 1.38 x 0.48 um = 0.6624 um2
    views.edit_lef(INV, INV_VPWR_MET1, "")
    found = views.audit(INV)
    finding = only(found, "pin", "met1")
    assert "no met1 PIN shape of VPWR" in finding.reason
    assert finding.measured == pytest.approx(0.6624, abs=1e-9)
    assert finding.place == (0.0, 3.84, 1.38, 4.32)
    assert only(found, "obs_cover", "met1").measured == pytest.approx(0.6624, abs=1e-9)


def test_vpwr_rail_pin_split_in_two(views):
    views.edit_lef(INV, INV_VPWR_MET1,
                   "      LAYER met1 ;\n        RECT 0.000 3.840 0.690 4.320 ;\n        RECT 0.690 3.840 1.380 4.320 ;\n")
    assert views.audit(INV) == []


# obstructions
@pytest.mark.parametrize("top, area", [("3.660", 0.00085), ("3.664", 0.00017)])
def test_obstruction_trimmed(views, top, area):
    # the planted fault: 0.17 um edge x 0.005 um, and the same at one database unit
    views.edit_lef(XOR2, FIRST_OBS, f"        RECT 0.215 0.360 0.385 {top} ;\n")
    found = views.audit(XOR2)
    assert len(found) == 1
    finding = only(found, "obs_cover", "li1")
    assert finding.measured == pytest.approx(area, abs=1e-9) and finding.unit == "um2"
    assert finding.place == (0.215, float(top), 0.385, 3.665)


def test_obstruction_trimmed_and_covered_by_another(views):
    views.edit_lef(XOR2, FIRST_OBS, "        RECT 0.215 0.360 0.385 3.660 ;\n        RECT 0.215 3.655 0.385 3.665 ;\n")
    assert views.audit(XOR2) == []


def test_obstruction_grown_into_free_space(views):
    views.edit_lef(XOR2, FIRST_OBS, "        RECT 0.215 0.360 0.385 3.670 ;\n")
    found = views.audit(XOR2)
    assert len(found) == 1
    finding = only(found, "obs_extra", "li1")
    assert finding.measured == pytest.approx(0.00085, abs=1e-9)
    assert finding.place == (0.215, 3.665, 0.385, 3.67)


def test_obstruction_grown_over_drawn_li1(views):
    views.edit_lef(XOR2, SECOND_OBS, "        RECT 0.380 1.215 1.770 1.385 ;\n")
    assert views.audit(XOR2) == []


def test_met1_obstruction_with_no_met1(views):
    # 0.17 x 0.17 um = 0.0289 um2
    views.edit_lef(XOR2, "  END\nEND otl12t__xor2_1\n",
                   "      LAYER met1 ;\n        RECT 2.500 1.000 2.670 1.170 ;\n  END\nEND otl12t__xor2_1\n")
    finding = only(views.audit(XOR2), "obs_extra", "met1")
    assert finding.measured == pytest.approx(0.0289, abs=1e-9)


def test_uncovered_gds_li1(views):
    views.edit_gds(XOR2, lambda cell, layer: cell.shapes(layer("li1")).insert(db.Box(2500, 2900, 2670, 3070)))
    finding = only(views.audit(XOR2), "obs_cover", "li1")
    assert finding.measured == pytest.approx(0.0289, abs=1e-9)
    assert finding.place == (2.5, 2.9, 2.67, 3.07)


# inputs that cannot be read
@pytest.mark.parametrize("old, key", [("met1_label = [68, 5]\n", "met1_label"),
                                      ('name = "unit12t"\n', "site.name")])
def test_template_key_missing(views, old, key):
    views.edit_template(old, "")
    library = views.library(XOR2)
    with pytest.raises(InputError, match=key):
        lef_gds.run(library)


def test_size_missing(views):
    # with no SIZE the reader still gives an empty OUTLINE, which loading refuses
    views.edit_lef(XOR2, XOR2_SIZE, "")
    with pytest.raises(InputError, match="no SIZE"):
        views.library(XOR2)


# the planted fault as a patch on the LEF writer
def patched_writer(folder):
    tree = folder / "tree"
    (tree / "library").mkdir(parents=True)
    shutil.copy(ROOT / "library" / "lefwriter.py", tree / "library" / "lefwriter.py")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tree), "-i", str(FAULT)], check=True)
    spec = importlib.util.spec_from_file_location("trimmed_lefwriter", tree / "library" / "lefwriter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def audit_built(folder):
    manifest = write_manifest(folder, [ROOT / "build" / "lef" / "unit12t.lef", folder / "lef" / "{cell}.lef"],
                              folder / "gds" / "{cell}.gds", [XOR2])
    return checked(lef_gds.run(load_library(manifest)))


def test_fault_patch_trims_one_obstruction(tmp_path, monkeypatch, build_cell):
    assert FAULT.read_text().startswith("Deliberate test bug")
    monkeypatch.setattr(library.builder, "lefwriter", patched_writer(tmp_path))
    build_cell("xor2_1")
    finding = only(audit_built(tmp_path), "obs_cover", "li1")
    assert finding.measured == pytest.approx(0.00085, abs=1e-9)
    assert finding.place == (0.215, 3.66, 0.385, 3.665)
    assert len(audit_built(tmp_path)) == 1


def test_unpatched_writer_gives_clean_xor2(tmp_path, build_cell):
    build_cell("xor2_1")
    assert audit_built(tmp_path) == []
