import klayout.db as db
import pytest

from conftest import CELLS

SIGNAL_PINS = {"inv_1": {"A", "Y"}, "tap_1": set(), "conb_1": {"HI", "LO"}, "xor2_1": {"A", "B", "Y"},
               "gt1_1": {"A", "B", "Y"}, "buf_2": {"A", "Y"}, "fill_1": set(), "fill_2": set()}


@pytest.fixture(params=CELLS)
def cell(request, build_cell):
    gds_path, _ = build_cell(request.param)
    layout = db.Layout()
    layout.read(str(gds_path))
    return request.param, layout, layout.top_cell()


def texts(layout, cell, template, name):
    index = layout.find_layer(*template.layer(name))
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def boundary(layout, cell, template):
    index = layout.find_layer(*template.layer("boundary"))
    return db.Region(cell.shapes(index)).bbox()


def test_signal_pins_on_track_crossings(cell, template):
    name, layout, top = cell
    rails = template["rails"]
    power = {rails["power"], rails["ground"]}
    columns = round(boundary(layout, top, template).width() * layout.dbu / template.site_width)
    crossings = {(template.track_x(i), template.track_y(k)) for i in range(columns) for k in range(1, 11)}

    found = set()
    for layer in ("li1_label", "met1_label"):
        for text in texts(layout, top, template, layer):
            if text.string in power:
                continue
            point = text.trans.disp.to_dtype(layout.dbu)
            assert (round(point.x, 3), round(point.y, 3)) in crossings, f"{name} pin {text.string}"
            found.add(text.string)
    assert found == SIGNAL_PINS[name]


def test_frame(cell, template):
    _, layout, top = cell
    frame = boundary(layout, top, template)
    site = round(template.site_width / layout.dbu)
    assert (frame.left, frame.bottom) == (0, 0)
    assert frame.width() > 0 and frame.width() % site == 0
    assert frame.height() == round(template.row_height / layout.dbu) == 4080


def test_vertices_on_grid(cell, template):
    name, layout, top = cell
    grid = round(template.grid / layout.dbu)
    assert grid == 5
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
                for hole in range(shape.polygon.holes()):
                    points += list(shape.polygon.each_point_hole(hole))
            for point in points:
                assert point.x % grid == 0 and point.y % grid == 0, f"{name} {layout.get_info(index)} {point}"
