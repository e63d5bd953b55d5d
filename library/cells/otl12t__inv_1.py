"""otl12t__inv_1: Y = !A, one static CMOS inverter."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402

GATE_X = 0.69


def build():
    cell = CellBuilder("inv_1")
    rail_top = cell.height

    # inverter pair, gate on the middle track
    pair = cell.place("inverter", GATE_X - 0.365, 0.0, wn=0.65, wp=1.0, l=0.15, yn=0.36, yp=2.66,
                      contact_y=2.21, contact_dx=-0.26)
    source_n, drain_n = pair["n.sd0"], pair["n.sd1"]
    source_p, drain_p = pair["p.sd0"], pair["p.sd1"]
    gate = pair["gate.li1"]

    # sources to the rails
    cell.box("li1", source_n.left, 0.0, source_n.right, source_n.top)
    cell.box("li1", source_p.left, source_p.bottom, source_p.right, rail_top)

    # output bar, wide enough that the half-track x = 0.92 and the track
    # x = 1.15 both take a whole mcon along its length
    landing = cell.template.track_x(2) + cell.template["pins"]["landing_size"] / 2
    cell.box("li1", drain_n.left, drain_n.bottom, landing, drain_p.top)
    cell.pin("Y", 2, 4, direction="OUTPUT")

    # input landing left of the gate contact
    cell.box("li1", 0.145, gate.bottom, gate.right, gate.top)
    cell.pin("A", 0, 6, direction="INPUT")
    return cell.write()


if __name__ == "__main__":
    for path in build():
        print(path)
