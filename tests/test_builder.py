import klayout.db as db
import pytest

from library.builder import CellBuilder, LayoutError

# a three-site cell, 1.38 um wide, with track crossing (1, 5) at x = 0.69, y = 1.87.
# Probe pins are outputs, because the LEF writer refuses an input that reaches no gate.
WIDTH = 1.38
TRACK_X, TRACK_Y = 0.69, 1.87


@pytest.fixture
def cell():
    return CellBuilder("probe", sites=3)


def write(cell, tmp_path):
    return cell.write(tmp_path / "gds", tmp_path / "lef")


# edge margins
def side_box(cell, layer, side, gap):
    if side == "left":
        cell.box(layer, gap, 1.5, gap + 0.17, 2.0)
    else:
        cell.box(layer, WIDTH - gap - 0.17, 1.5, WIDTH - gap, 2.0)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer", ["li1", "poly", "diff"])
def test_shape_inside_margin_refused(cell, tmp_path, template, layer, side):
    side_box(cell, layer, side, template.margin(layer) - 0.005)
    with pytest.raises(LayoutError, match=f"{layer} within"):
        write(cell, tmp_path)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer", ["li1", "poly", "diff"])
def test_shape_at_margin_passes(cell, tmp_path, template, layer, side):
    side_box(cell, layer, side, template.margin(layer))
    gds_path, _ = write(cell, tmp_path)
    assert gds_path.is_file()


# li1 near a rail but not part of it keeps its side margin
def test_li1_island_beside_rail_refused(cell, tmp_path):
    cell.box("li1", 0.0, 0.105, 0.17, 0.235)
    with pytest.raises(LayoutError, match="li1 within"):
        write(cell, tmp_path)


# pin tracks
@pytest.mark.parametrize("track", [0, 11])
def test_pin_on_rail_track_refused(cell, track):
    with pytest.raises(LayoutError, match="not a pin track"):
        cell.pin("A", 1, track)


# pin landings
def test_landing_inside_li1(cell, tmp_path):
    cell.box("li1", TRACK_X - 0.085, TRACK_Y - 0.085, TRACK_X + 0.085, TRACK_Y + 0.085)
    cell.pin("A", 1, 5, direction="OUTPUT")
    _, lef_path = write(cell, tmp_path)
    assert "  PIN A" in lef_path.read_text()


def test_landing_short_of_li1_refused(cell, tmp_path):
    cell.box("li1", TRACK_X - 0.085, TRACK_Y - 0.085, TRACK_X + 0.085, TRACK_Y + 0.08)
    cell.pin("A", 1, 5, direction="OUTPUT")
    with pytest.raises(LayoutError, match="landing is not inside its li1"):
        write(cell, tmp_path)


def test_two_pins_on_one_li1_refused(cell, tmp_path):
    cell.box("li1", TRACK_X - 0.085, TRACK_Y - 0.085, TRACK_X + 0.545, TRACK_Y + 0.085)
    cell.pin("A", 1, 5, direction="OUTPUT")
    cell.pin("B", 2, 5)
    with pytest.raises(LayoutError, match="pins A and B share one shape"):
        write(cell, tmp_path)


# track and half-track landings along a pin: a bar end in x, then in y
@pytest.mark.parametrize("right, top, point", [
    (0.835, 1.955, None),
    (0.92, 1.955, "0.920, 1.870"),
    (1.0, 1.955, "0.920, 1.870"),
    (1.005, 1.955, None),
    (0.775, 2.04, "0.690, 2.040"),
    (0.775, 2.12, "0.690, 2.040"),
    (0.775, 2.125, None),
])
def test_bar_end_against_track_point(cell, tmp_path, right, top, point):
    cell.box("li1", TRACK_X - 0.085, TRACK_Y - 0.085, right, top)
    cell.pin("A", 1, 5, direction="OUTPUT")
    if point is None:
        write(cell, tmp_path)
    else:
        with pytest.raises(LayoutError, match=rf"pin A cannot take a whole mcon at the track point \({point}\)"):
            write(cell, tmp_path)


def test_bar_between_tracks_refused(cell, tmp_path):
    # the first inv_1 output: one mcon wide, centred at x = 0.91
    cell.box("li1", 0.825, 0.35, 0.995, 3.665)
    cell.box("li1", 0.995, 1.785, 1.235, 1.955)
    cell.pin("Y", 2, 5, direction="OUTPUT")
    with pytest.raises(LayoutError, match=r"pin Y cannot take a whole mcon at the track point \(0.920, 0.510\)"):
        write(cell, tmp_path)


# npc of neighbouring poly contacts
@pytest.mark.parametrize("pitch, shapes", [(0.635, 1), (0.64, 2)])
def test_npc_merged_under_npc_spacing(cell, tmp_path, template, pitch, shapes):
    cell.poly_contact(0.4, TRACK_Y)
    cell.poly_contact(0.4 + pitch, TRACK_Y)
    gds_path, _ = write(cell, tmp_path)
    layout = db.Layout()
    layout.read(str(gds_path))
    npc = db.Region(layout.top_cell().shapes(layout.find_layer(*template.layer("npc"))))
    assert npc.count() == shapes
    for polygon in npc.each():
        assert polygon.area() == polygon.bbox().area()
        assert min(polygon.bbox().width(), polygon.bbox().height()) >= 270
