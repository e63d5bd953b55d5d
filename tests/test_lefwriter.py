import klayout.db as db
import pytest

from library.lefwriter import LefError, abstract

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


# refusals
def write_gds(path, template, name="otl12t__probe", boundary=True, pin_label=None):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(*template.layer("boundary"))).insert(db.DBox(0, 0, 1.38, 4.08))
    pad = db.DBox(0.605, 1.785, 0.775, 1.955)
    cell.shapes(layout.layer(*template.layer("li1"))).insert(pad)
    cell.shapes(layout.layer(*template.layer("li1_pin"))).insert(pad)
    if pin_label:
        text = db.DText(pin_label, db.DTrans(db.DVector(0.69, 1.87)))
        cell.shapes(layout.layer(*template.layer("li1_label"))).insert(text)
    layout.write(str(path))
    return path


def lef_refused(path, template, match, name="otl12t__probe", pins=None):
    with pytest.raises(LefError, match=match) as caught:
        abstract(path, name, template, pins or {"A": ("INPUT", "SIGNAL")})
    assert str(path) in str(caught.value)


def test_labelled_probe_passes(tmp_path, template):
    path = write_gds(tmp_path / "probe.gds", template, pin_label="A")
    _, lines = abstract(path, "otl12t__probe", template, {"A": ("INPUT", "SIGNAL")})
    assert "  PIN A" in lines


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
