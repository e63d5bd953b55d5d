"""otl12t__buf_2: Y = A, an inverter into an inverter of two fingers."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402
from library.pcells import devices  # noqa: E402

# One strip a row at the least licon spacings: AN, the A gate, a rail region
# that both stages share, then the two output fingers about Y. The shared
# region is widened so that the output gates' contact keeps poly spacing
# from the A gate.
X0 = 0.135
REGIONS = "-,0.31,-,-"
YN = 0.36
YP = 2.66

# channel rows: AN passes below and above the A contact, and the contacts share a row
Y_AN_LOW = 1.36
Y_CONTACT = 1.87
Y_AN_HIGH = 2.29

# the output gates' contact, on the AN wall right of the A gate
X_WALL = 0.895

# Y steps right past the AN wall and back, between the strips
Y_STEP_LEFT = 1.155


def build():
    cell = CellBuilder("buf_2", sites=4)
    top = cell.height

    n = cell.place("mos_strip", X0, YN, flavour="nfet_01v8", w=0.65, l=0.15, fingers=3, contacts="cccc",
                   regions=REGIONS, dense=True)
    p = cell.place("mos_strip", X0, YP, flavour="pfet_01v8", w=1.0, l=0.15, fingers=3, contacts="cccc",
                   regions=REGIONS, dense=True)
    for index in range(3):
        gate_n, gate_p = n[f"g{index}"], p[f"g{index}"]
        cell.box("poly", gate_n.left, gate_n.top, gate_n.right, gate_p.bottom)

    # sources to the rails
    for sd in (n["sd1"], n["sd3"]):
        cell.box("li1", sd.left, 0.0, sd.right, sd.top)
    for sd in (p["sd1"], p["sd3"]):
        cell.box("li1", sd.left, sd.bottom, sd.right, top)

    # A: contact left of its gate, the li1 pad over the track x = 0.23 and the half-track x = 0.46
    a_contact = cell.poly_contact(0.32, Y_CONTACT)
    a_pad = a_contact["pad"]
    cell.box("poly", a_pad.left, a_pad.bottom, n["g0"].right, a_pad.top)
    cell.box("li1", 0.145, Y_CONTACT - 0.165, 0.545, Y_CONTACT + 0.165)
    cell.pin("A", 0, 5, direction="INPUT")

    # output gates joined in poly under Y, with their contact on the AN wall;
    # the wall is the contact's li1, as a wider pad would reach Y
    stage = devices.poly_contact(X_WALL, Y_CONTACT).anchors
    for layer in ("licon", "npc"):
        cell.box(layer, stage[layer].left, stage[layer].bottom, stage[layer].right, stage[layer].top)
    cell.box("poly", stage["pad"].left, stage["pad"].bottom, n["g2"].right, stage["pad"].top)

    # AN: both drains round the A contact to the wall
    wall_left, wall_right = X_WALL - 0.085, X_WALL + 0.085
    an_n, an_p = n["sd0"], p["sd0"]
    cell.box("li1", an_n.left, an_n.bottom, an_n.right, Y_AN_LOW + 0.085)
    cell.box("li1", an_n.left, Y_AN_LOW - 0.085, wall_right, Y_AN_LOW + 0.085)
    cell.box("li1", wall_left, Y_AN_LOW - 0.085, wall_right, Y_AN_HIGH + 0.085)
    cell.box("li1", an_p.left, Y_AN_HIGH - 0.085, wall_right, Y_AN_HIGH + 0.085)
    cell.box("li1", an_p.left, Y_AN_HIGH - 0.085, an_p.right, an_p.top)

    # Y: each drain column keeps a whole mcon at its track points, and a
    # step to the right passes the wall. The step overlaps each column by
    # 0.15 um in y so that the diagonal neck keeps li1's 0.17 um width.
    y_n, y_p = n["sd2"], p["sd2"]
    cell.box("li1", y_n.left, y_n.bottom, y_n.right, 1.105)
    cell.box("li1", Y_STEP_LEFT, 0.955, Y_STEP_LEFT + 0.17, 2.785)
    cell.box("li1", y_p.left, 2.635, y_p.right, y_p.top)
    cell.pin("Y", 2, 2, direction="OUTPUT")
    return cell.write()


if __name__ == "__main__":
    for path in build():
        print(path)
