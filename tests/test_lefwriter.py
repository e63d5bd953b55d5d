import os
import shutil
import subprocess

import klayout.db as db
import pytest

from library.lefwriter import LefError, abstract, write_site

DBU = 0.001


def parse_lef(path):
    """Size, site, class and pin ports of a one-macro LEF."""
    macro = {"pins": {}}
    pin = None
    rects = None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "SITE":
            macro["site"] = words[1]
        elif key == "CLASS" and pin is None:
            macro["class"] = " ".join(words[1:])
        elif key == "PIN":
            pin = macro["pins"].setdefault(words[1], {"name": words[1], "layers": {}})
        elif key == "OBS":
            pin = None
        elif pin is not None:
            if key in ("DIRECTION", "USE", "SHAPE"):
                pin[key.lower()] = words[1]
            elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                pin[key.lower()] = (float(words[1]), words[3])
            elif key == "LAYER":
                rects = pin["layers"].setdefault(words[1], [])
            elif key == "RECT":
                rects.append(tuple(float(value) for value in words[1:5]))
            elif key == "END" and words[1:] == [pin["name"]]:
                pin = None
    return macro


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def gds_region(layout, cell, template, name):
    index = layout.find_layer(*template.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, template, name):
    index = layout.find_layer(*template.layer(name))
    return {shape.text_string: shape.text.trans.disp
            for shape in cell.shapes(index).each() if shape.is_text()}


def rect_region(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.DBox(*rect).to_itype(DBU))
    return region.merged()


@pytest.fixture(params=["inv_1", "tap_1"])
def built(request, build_cell):
    gds_path, lef_path = build_cell(request.param)
    return request.param, gds_path, parse_lef(lef_path)


# rails and wells
def test_rail_pins(built, template):
    _, _, macro = built
    width = macro["size"][0]
    half = template["rails"]["met1_width"] / 2
    for name, use, y in (("VPWR", "POWER", template.row_height), ("VGND", "GROUND", 0.0)):
        pin = macro["pins"][name]
        assert pin["use"] == use
        assert pin["shape"] == "ABUTMENT"
        assert (0.0, round(y - half, 3), width, round(y + half, 3)) in pin["layers"]["met1"]


def test_well_pins(built):
    _, _, macro = built
    assert list(macro["pins"]["VPB"]["layers"]) == ["nwell"]
    assert list(macro["pins"]["VNB"]["layers"]) == ["pwell"]
    assert macro["pins"]["VPB"]["use"] == "POWER"
    assert macro["pins"]["VNB"]["use"] == "GROUND"


# macro header
def test_size_and_site(built, template):
    _, gds_path, macro = built
    layout, cell = read_gds(gds_path)
    frame = gds_region(layout, cell, template, "boundary").bbox().to_dtype(layout.dbu)
    assert macro["size"] == (round(frame.width(), 3), round(frame.height(), 3))
    assert macro["site"] == "unit12t"


def test_tap_class(build_cell):
    _, lef_path = build_cell("tap_1")
    assert parse_lef(lef_path)["class"] == "CORE WELLTAP"


# signal pins
def test_signal_pin_rects_match_li1(build_cell, template):
    gds_path, lef_path = build_cell("inv_1")
    macro = parse_lef(lef_path)
    layout, cell = read_gds(gds_path)
    li1 = gds_region(layout, cell, template, "li1")
    points = labels(layout, cell, template, "li1_label")

    for name in ("A", "Y"):
        assert list(macro["pins"][name]["layers"]) == ["li1"]
        probe = db.Region(db.Box(points[name], points[name]).enlarged(1, 1))
        shape = li1.interacting(probe)
        assert shape.count() == 1
        assert (rect_region(macro["pins"][name]["layers"]["li1"]) ^ shape).is_empty()


# antenna areas
def test_inv_1_antenna(build_cell):
    _, lef_path = build_cell("inv_1")
    pins = parse_lef(lef_path)["pins"]
    text = lef_path.read_text()

    # gate length 0.15 over nfet 0.65 and pfet 1.0
    assert pins["A"]["antennagatearea"] == (pytest.approx(0.15 * (0.65 + 1.0)), "li1")
    assert "    USE SIGNAL ;\n    ANTENNAGATEAREA 0.247500 LAYER li1 ;\n    PORT" in text
    assert "antennadiffarea" not in pins["A"]

    # drain regions are 0.06 + 0.17 + 0.06 um long, from the strip end to the gate
    assert pins["Y"]["antennadiffarea"] == (pytest.approx(0.29 * 0.65 + 0.29 * 1.0), "li1")
    assert "    ANTENNADIFFAREA 0.478500 LAYER li1 ;" in text
    assert "antennagatearea" not in pins["Y"]


def test_conb_1_antenna(build_cell):
    _, lef_path = build_cell("conb_1")
    pins = parse_lef(lef_path)["pins"]
    for name, width in (("HI", 1.0), ("LO", 0.65)):
        assert "antennagatearea" not in pins[name]
        assert pins[name]["antennadiffarea"] == (pytest.approx(0.29 * width), "li1")


@pytest.mark.parametrize("name", ["inv_1", "tap_1", "conb_1"])
def test_supply_pins_carry_no_antenna(build_cell, name):
    _, lef_path = build_cell(name)
    pins = parse_lef(lef_path)["pins"]
    for supply in ("VPWR", "VGND", "VPB", "VNB"):
        assert "antennagatearea" not in pins[supply]
        assert "antennadiffarea" not in pins[supply]


def test_tap_1_has_no_antenna(build_cell):
    _, lef_path = build_cell("tap_1")
    assert "ANTENNA" not in lef_path.read_text()


# probe cells
GATE_DIFF = db.DBox(0.36, 0.40, 1.02, 1.05)
PAD = db.DBox(0.605, 1.785, 0.775, 1.955)


def write_gds(path, template, name="otl12t__probe", boundary=True, pin_label=None, metal="li1",
              poly_bottom=0.27, drain=False):
    """A one-pin probe cell.

    The pad is tied through a licon to a poly stem that ends at poly_bottom and
    crosses GATE_DIFF by default (None draws no poly). drain puts a contacted
    diffusion under the pad instead.
    """
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)

    def draw(layer, box):
        cell.shapes(layout.layer(*template.layer(layer))).insert(box)

    if boundary:
        draw("boundary", db.DBox(0, 0, 1.38, 4.08))
    draw("li1", PAD)
    if metal == "met1":
        draw("mcon", PAD)
        draw("met1", PAD)
    draw(metal + "_pin", PAD)
    if pin_label:
        draw(metal + "_label", db.DText(pin_label, db.DTrans(PAD.center() - db.DPoint())))

    if poly_bottom is not None:
        draw("licon", PAD)
        draw("poly", PAD.enlarged(0.05, 0.08))
        draw("poly", db.DBox(0.615, poly_bottom, 0.765, PAD.bottom - 0.08))
        draw("diff", GATE_DIFF)
    if drain:
        draw("licon", PAD)
        draw("diff", PAD.enlarged(0.06, 0.06))
    layout.write(str(path))
    return path


def lef_refused(path, template, match, name="otl12t__probe", pins=None):
    with pytest.raises(LefError, match=match) as caught:
        abstract(path, name, template, pins or {"A": ("INPUT", "SIGNAL")})
    assert str(path) in str(caught.value)


def probe_lines(path, template, direction="INPUT"):
    _, lines = abstract(path, "otl12t__probe", template, {"A": (direction, "SIGNAL")})
    return lines


def antenna_lines(lines):
    return [line for line in lines if line.lstrip().startswith("ANTENNA")]


def test_labelled_probe_passes(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A")
    lines = probe_lines(path, template)
    assert "  PIN A" in lines
    assert antenna_lines(lines) == ["    ANTENNAGATEAREA 0.097500 LAYER li1 ;"]


@pytest.mark.parametrize("poly_bottom, expected", [
    (1.055, []),
    (1.045, ["    ANTENNAGATEAREA 0.000750 LAYER li1 ;"]),
])
def test_gate_at_diffusion_edge(tmp_path, template, poly_bottom, expected):
    # 5 nm short of GATE_DIFF, then 5 nm over it (0.150 x 0.005 um)
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A", poly_bottom=poly_bottom)
    assert antenna_lines(probe_lines(path, template, direction="OUTPUT")) == expected


def test_met1_pin_names_met1(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A", metal="met1")
    assert antenna_lines(probe_lines(path, template)) == ["    ANTENNAGATEAREA 0.097500 LAYER met1 ;"]


def test_cell_without_poly(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A", poly_bottom=None, drain=True)
    layout, _ = read_gds(path)
    assert layout.find_layer(*template.layer("poly")) is None
    assert antenna_lines(probe_lines(path, template)) == ["    ANTENNADIFFAREA 0.084100 LAYER li1 ;"]


# refusals
@pytest.mark.parametrize("poly_bottom", [None, 1.055])
def test_floating_input(tmp_path, template, poly_bottom):
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A", poly_bottom=poly_bottom)
    lef_refused(path, template, "input pin A of otl12t__probe reaches no gate or diffusion")


def test_garbled_gds(tmp_path, template):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\xde\xad\xbe\xef not a stream file \x00\xff" * 16)
    lef_refused(path, template, "cannot read GDS")


def test_no_boundary(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, boundary=False, pin_label="A")
    lef_refused(path, template, "no boundary on layer 235/4")


def test_missing_gds(tmp_path, template):
    lef_refused(tmp_path / "absent.gds", template, "no such GDS")


def test_cell_not_in_gds(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, name="otl12t__other", pin_label="A")
    lef_refused(path, template, "no cell otl12t__probe")


def test_pin_shape_without_label(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template)
    lef_refused(path, template, "pin shape at .* has no label")


# obstructions
def test_unlabelled_li1_goes_to_obs(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A")
    layout, cell = read_gds(path)
    cell.shapes(layout.layer(*template.layer("li1"))).insert(db.DBox(0.605, 2.805, 1.065, 2.975))
    layout.write(str(path))
    _, lines = abstract(path, "otl12t__probe", template, {"A": ("INPUT", "SIGNAL")})
    obs = lines[lines.index("  OBS"):]
    assert "      LAYER li1 ;" in obs
    assert "        RECT 0.605 2.805 1.065 2.975 ;" in obs
    assert not any("1.785" in line for line in obs)


def test_pin_without_shape_refused(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A")
    lef_refused(path, template, "pin B of otl12t__probe has no shape",
                pins={"A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL")})


# second reader
OPENDB_SCRIPT = """
import os
import sys

from openroad import Tech

tech = Tech()
tech.readLef(os.path.join(os.environ["PDK_ROOT"],
                          "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"))
for path in sys.argv[2:]:
    tech.readLef(path)
master = tech.getDB().findMaster(sys.argv[1])
for mterm in master.getMTerms():
    if mterm.hasDefaultAntennaModel():
        for area, layer in mterm.getDefaultAntennaModel().getGateArea():
            print("gate", mterm.getName(), f"{area:.6f}", layer.getName())
    for area, layer in mterm.getDiffArea():
        print("diff", mterm.getName(), f"{area:.6f}", layer.getName())
"""


def test_opendb_reads_antenna(build_cell, template, tmp_path):
    # getGateArea fills an output vector, which only the Python binding returns
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    _, lef_path = build_cell("inv_1")
    site_path = tmp_path / "unit12t.lef"
    write_site(template, site_path)
    script = tmp_path / "antenna.py"
    script.write_text(OPENDB_SCRIPT)

    result = subprocess.run(["openroad", "-python", "-exit", "-no_init", str(script), "otl12t__inv_1",
                             str(site_path), str(lef_path)],
                            capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    found = sorted(line.split() for line in result.stdout.splitlines()
                   if line.startswith(("gate ", "diff ")))
    assert found == [["diff", "Y", "0.478500", "li1"], ["gate", "A", "0.247500", "li1"]]
