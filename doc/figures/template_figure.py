"""Draws a cell's layout with its tracks, doc/figures/inv_1_template.png by default.

Run with: klayout -zz -r doc/figures/template_figure.py [-rd cell=xor2_1 -rd height=800]
"""

import os
import tempfile

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
NAME = globals().get("cell", "inv_1")
CELL = "otl12t__" + NAME
SOURCE = os.path.join(ROOT, "build", "gds", CELL + ".gds")
TARGET = globals().get("out", os.path.join(ROOT, "doc", "figures", NAME + "_template.png"))

STYLE = [
    # layer, datatype, name, fill colour, dither pattern
    (64, 20, "nwell", 0x9ab0d8, 5),
    (93, 44, "nsdm", 0x70c070, 9),
    (94, 20, "psdm", 0xd0a060, 9),
    (65, 20, "diff", 0x40a040, 2),
    (66, 20, "poly", 0xd03030, 3),
    (95, 20, "npc", 0x805080, 11),
    (125, 44, "lvtn", 0xe0a000, 12),
    (66, 44, "licon", 0x202020, 0),
    (67, 20, "li1", 0x4060ff, 4),
    (67, 44, "mcon", 0x000060, 0),
    (68, 20, "met1", 0x50a0c0, 6),
    (1000, 0, "tracks", 0x808080, 0),
    (67, 5, "li1 labels", 0x000000, 1),
    (68, 5, "met1 labels", 0x000000, 1),
    (64, 5, "nwell labels", 0x000000, 1),
    (64, 59, "pwell labels", 0x000000, 1),
    (235, 4, "boundary", 0x000000, 1),
]

layout = pya.Layout()
layout.read(SOURCE)
cell = layout.cell(CELL)
width = cell.dbbox().right

# track lines, drawn 4 nm wide
tracks = layout.layer(1000, 0)
for k in range(12):
    y = 0.17 + 0.34 * k
    cell.shapes(tracks).insert(pya.DBox(-0.1, y - 0.002, width + 0.1, y + 0.002))
i = 0
while 0.23 + 0.46 * i < width:
    x = 0.23 + 0.46 * i
    cell.shapes(tracks).insert(pya.DBox(x - 0.002, -0.3, x + 0.002, 4.38))
    i += 1

scratch = os.path.join(tempfile.mkdtemp(), CELL + ".gds")
layout.write(scratch)

view = pya.LayoutView()
view.load_layout(scratch, False)
view.clear_layers()
for layer, datatype, name, colour, dither in STYLE:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.12")
view.zoom_box(pya.DBox(-0.35, -0.4, width + 0.35, 4.5))
height = int(globals().get("height", 1400))
view.save_image(TARGET, round(height / 2 * (width + 0.7) / 2.08), height)
print(TARGET)
