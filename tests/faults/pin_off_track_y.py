"""Deliberate test bug: pin A of otl12t__xor2_1 moved 5 nm up, off the horizontal track at y = 2.21.

The generator refuses to draw this pin, because the moved bar no longer takes
a whole mcon at the track point (1.15, 2.21) that it still covers. So we build
the cell as it is and then move pin A's li1 and li1_pin shapes, its label and
its LEF port by 5 nm in the built views. The audit's grid check (rule landing)
must flag it.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CELL = "otl12t__xor2_1"
PIN = "A"
SHIFT = 0.005


def move_gds(path, layers):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    shift = db.DTrans(db.DVector(0, SHIFT))

    labels = cell.shapes(layout.find_layer(*layers["li1_label"]))
    [label] = [shape for shape in labels.each() if shape.is_text() and shape.text.string == PIN]
    point = label.text.trans.disp
    for key in ("li1", "li1_pin"):
        shapes = cell.shapes(layout.find_layer(*layers[key]))
        [shape] = [shape for shape in shapes.each() if not shape.is_text() and shape.polygon.inside(point)]
        shape.transform(shift)
    label.transform(shift)
    layout.write(str(path))


def move_lef(path):
    text = path.read_text()
    block = re.search(rf"^  PIN {PIN}\n.*?^  END {PIN}\n", text, re.M | re.S)

    def moved(match):
        left, bottom, right, top = (float(value) for value in match.groups())
        return f"RECT {left:.3f} {bottom + SHIFT:.3f} {right:.3f} {top + SHIFT:.3f} ;"

    port, count = re.subn(r"RECT (\S+) (\S+) (\S+) (\S+) ;", moved, block[0])
    if not count:
        sys.exit(f"{path}: pin {PIN} has no RECT to move")
    path.write_text(text[:block.start()] + port + text[block.end():])


def main():
    subprocess.run([sys.executable, str(ROOT / "library" / "cells" / f"{CELL}.py")], cwd=ROOT, check=True)
    layers = tomllib.loads((ROOT / "template" / "otl12t.toml").read_text())["layers"]
    move_gds(ROOT / "build" / "gds" / f"{CELL}.gds", layers)
    move_lef(ROOT / "build" / "lef" / f"{CELL}.lef")


if __name__ == "__main__":
    main()
