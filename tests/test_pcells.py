import klayout.db as db
import pytest

from library import pcells
from library.pcells.devices import DeviceError, inverter, mos_strip

DBU = 0.001


@pytest.fixture
def layout(template):
    pcells.register(template["layers"])
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def nm(value):
    return round(value / DBU)


def region(layout, cell, template, name):
    index = layout.find_layer(*template.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, cell, template):
    return (region(layout, cell, template, "poly") & region(layout, cell, template, "diff")).merged()


def errors(layout, cell):
    """Texts klayout leaves on the error layer when produce_impl raises."""
    return [shape.text_string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]


def drawn(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes()
               if index != layout.error_layer())


# gate geometry
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("width, length", [(0.65, 0.15), (1.0, 0.25)])
def test_gate_matches_parameters(layout, template, flavour, width, length):
    params = {"flavour": flavour, "w": width, "l": length}
    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME, params)
    assert errors(layout, cell) == []
    gate = gates(layout, cell, template)
    assert gate.count() == 1
    box = gate.bbox()
    assert gate.area() == box.area()
    assert box.width() == nm(length)
    assert box.height() == nm(width)


def test_two_fingers_give_two_gates(layout, template):
    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME,
                              {"flavour": "nfet_01v8", "w": 0.65, "l": 0.15, "fingers": 2})
    gate = gates(layout, cell, template)
    assert gate.count() == 2
    for polygon in gate.each():
        assert polygon.bbox().width() == nm(0.15)
        assert polygon.bbox().height() == nm(0.65)


# low-Vt width and implant
def test_lvt_under_least_width_refused(layout):
    with pytest.raises(DeviceError, match="at least 0.42"):
        mos_strip(0.415, [0.15], [True, True], "nfet_01v8_lvt")

    # klayout keeps the exception as error text and draws nothing
    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME, {"flavour": "nfet_01v8_lvt", "w": 0.415})
    assert any(text.startswith("DeviceError") for text in errors(layout, cell))
    assert drawn(layout, cell) == 0


def test_lvt_at_least_width(layout, template):
    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME,
                              {"flavour": "nfet_01v8_lvt", "w": 0.42, "l": 0.15})
    assert errors(layout, cell) == []
    gate = gates(layout, cell, template)
    assert gate.bbox().height() == nm(0.42)
    lvtn = region(layout, cell, template, "lvtn")
    enclosure = nm(template["lvtn"]["gate_enclosure"])
    assert (lvtn ^ gate.sized(enclosure)).is_empty()


# inverter gate contact
@pytest.mark.parametrize("contact_y, side", [(1.32, "NMOS"), (2.33, "PMOS")])
def test_inverter_contact_too_close(layout, contact_y, side):
    params = {"wn": 0.65, "wp": 1.0, "yn": 0.4, "yp": 2.6, "contact_y": contact_y}
    with pytest.raises(DeviceError, match=f"too close to the {side} diffusion"):
        inverter(0.65, 1.0, 0.15, 0.4, 2.6, contact_y, -0.25)

    cell = layout.create_cell("inverter", pcells.LIBRARY_NAME, params)
    assert any(side in text for text in errors(layout, cell))
    assert drawn(layout, cell) == 0


@pytest.mark.parametrize("contact_y", [1.325, 2.325])
def test_inverter_contact_at_spacing(layout, template, contact_y):
    params = {"wn": 0.65, "wp": 1.0, "yn": 0.4, "yp": 2.6, "contact_y": contact_y}
    cell = layout.create_cell("inverter", pcells.LIBRARY_NAME, params)
    assert errors(layout, cell) == []
    assert gates(layout, cell, template).count() == 2


# lvt and regular gates on one diffusion
def mixed_params(order, gap):
    flavours = ["nfet_01v8_lvt", "nfet_01v8"] if order == "lvt first" else ["nfet_01v8", "nfet_01v8_lvt"]
    return {"flavour": "nfet_01v8", "w": 0.65, "l": 0.15, "fingers": 2, "contacts": "ccc",
            "flavours": ",".join(flavours), "regions": f"-,{gap},-"}


@pytest.mark.parametrize("order", ["lvt first", "regular first"])
def test_lvt_gate_too_near_regular_gate_refused(layout, order):
    params = mixed_params(order, 0.41)
    with pytest.raises(DeviceError, match="0.41 um from regular gate .* under 0.415 um"):
        mos_strip(0.65, [0.15, 0.15], [True] * 3, flavours=params["flavours"].split(","),
                  regions=[None, 0.41, None])

    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME, params)
    assert any("lvtn.3b" in text for text in errors(layout, cell))
    assert drawn(layout, cell) == 0


@pytest.mark.parametrize("gap", [0.415, 0.5])
@pytest.mark.parametrize("order", ["lvt first", "regular first"])
def test_lvt_gate_at_rule_drawn(layout, template, order, gap):
    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME, mixed_params(order, gap))
    assert errors(layout, cell) == []
    gate = gates(layout, cell, template)
    lvtn = region(layout, cell, template, "lvtn")
    lvt = gate.interacting(lvtn)
    regular = gate - lvt
    assert (lvt.count(), regular.count()) == (1, 1)

    # gate to gate along the diffusion, and lvtn to the regular gate
    lvt_box, regular_box = lvt.bbox(), regular.bbox()
    assert max(regular_box.left - lvt_box.right, lvt_box.left - regular_box.right) == nm(gap)
    lvtn_box = lvtn.bbox()
    lvtn_gap = max(regular_box.left - lvtn_box.right, lvtn_box.left - regular_box.right)
    assert lvtn_gap == nm(gap - template["lvtn"]["gate_enclosure"])
    assert lvtn_gap >= nm(0.235)


def test_lvt_run_takes_one_lvtn_box(layout, template):
    params = {"flavour": "nfet_01v8_lvt", "w": 0.65, "l": 0.15, "fingers": 2, "contacts": "c-c",
              "regions": "-,0.5,-"}
    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME, params)
    assert errors(layout, cell) == []
    lvtn = region(layout, cell, template, "lvtn")
    assert lvtn.count() == 1
    assert (gates(layout, cell, template) - lvtn).is_empty()


def test_strip_mixing_nfet_and_pfet_refused():
    with pytest.raises(DeviceError, match="cannot mix"):
        mos_strip(0.65, [0.15, 0.15], [True] * 3, flavours=["nfet_01v8", "pfet_01v8"])


def test_region_under_least_refused():
    with pytest.raises(DeviceError, match="under its least 0.29 um"):
        mos_strip(0.65, [0.15, 0.15], [True] * 3, regions=[None, 0.285, None])


# pass stacks
def test_series_pass_stack(layout, template):
    cell = layout.create_cell("pass_stack", pcells.LIBRARY_NAME,
                              {"w": 0.42, "fingers": 2, "contacts": "c-c"})
    assert errors(layout, cell) == []
    assert region(layout, cell, template, "diff").count() == 1
    gate = gates(layout, cell, template)
    assert gate.count() == 2
    boxes = sorted(polygon.bbox() for polygon in gate.each())
    assert boxes[1].left - boxes[0].right == nm(0.21)
    assert region(layout, cell, template, "licon").count() == 2
    assert (gate - region(layout, cell, template, "lvtn")).is_empty()


def test_pass_stack_refuses_pfet(layout):
    cell = layout.create_cell("pass_stack", pcells.LIBRARY_NAME,
                              {"fingers": 2, "flavours": "pfet_01v8,pfet_01v8"})
    assert any("nfets only" in text for text in errors(layout, cell))
    assert drawn(layout, cell) == 0


@pytest.mark.parametrize("side, gap_left", [("l", 0.06), ("r", 0.44)])
def test_licon_side_of_widened_region(side, gap_left):
    strip = mos_strip(0.65, [0.15, 0.15], [True] * 3, regions=[None, 0.67, None], sides=["l", side, "l"])
    column = strip.anchors["sd1"]
    assert round(column.left - strip.anchors["g0"].right, 6) == gap_left
    assert round(strip.anchors["g1"].left - column.right, 6) == round(0.67 - 0.17 - gap_left, 6)


# dense strips
def test_dense_strip_at_least_regions():
    strip = mos_strip(0.65, [0.15] * 3, [True] * 4, dense=True)
    anchors = strip.anchors
    assert round(anchors["diff"].right - anchors["diff"].left, 6) == 1.54
    assert round(anchors["sd0"].left - anchors["diff"].left, 6) == 0.04
    assert round(anchors["diff"].right - anchors["sd3"].right, 6) == 0.04
    for index in range(3):
        assert round(anchors[f"g{index}"].left - anchors[f"sd{index}"].right, 6) == 0.055
        assert round(anchors[f"sd{index + 1}"].left - anchors[f"g{index}"].right, 6) == 0.055


def test_dense_region_under_least_refused():
    with pytest.raises(DeviceError, match="under its least 0.28 um"):
        mos_strip(0.65, [0.15, 0.15], [True] * 3, regions=[None, 0.275, None], dense=True)
    with pytest.raises(DeviceError, match="under its least 0.265 um"):
        mos_strip(0.65, [0.15], [True] * 2, regions=[0.26, None], dense=True)


def test_dense_pcell_matches_function(layout, template):
    cell = layout.create_cell("mos_strip", pcells.LIBRARY_NAME,
                              {"flavour": "pfet_01v8", "w": 1.0, "fingers": 3, "contacts": "cccc", "dense": True})
    assert errors(layout, cell) == []
    assert region(layout, cell, template, "diff").bbox().width() == nm(1.54)
    assert region(layout, cell, template, "licon").count() == 12
