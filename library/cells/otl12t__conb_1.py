"""otl12t__conb_1: HI and LO ties, each a transistor held on by the opposite rail."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402


def build():
    cell = CellBuilder("conb_1")
    rail_top = cell.height

    # NMOS on the left, PMOS offset right so that neither gate crosses the other diffusion
    nmos = cell.place("mos_strip", 0.335, 0.36, flavour="nfet_01v8", w=0.65, l=0.15, fingers=1, contacts="cc")
    pmos = cell.place("mos_strip", 0.875, 2.66, flavour="pfet_01v8", w=1.0, l=0.15, fingers=1, contacts="cc")

    # LO pull-down gate up to VPWR
    gate_n = nmos["g0"]
    top = cell.poly_contact(0.48, 3.57)
    cell.box("poly", gate_n.left, gate_n.top, gate_n.right, top["pad"].top)
    cell.box("poly", top["pad"].left, top["pad"].bottom, gate_n.right, top["pad"].top)
    cell.box("li1", top["li1"].left + 0.08, top["li1"].bottom, top["li1"].right - 0.08, rail_top)

    # HI pull-up gate down to VGND
    gate_p = pmos["g0"]
    bottom = cell.poly_contact(1.37, 0.51)
    cell.box("poly", gate_p.left, bottom["pad"].bottom, gate_p.right, gate_p.bottom)
    cell.box("poly", gate_p.left, bottom["pad"].bottom, bottom["pad"].right, bottom["pad"].top)
    cell.box("li1", bottom["li1"].left + 0.08, 0.0, bottom["li1"].right - 0.08, bottom["li1"].top)

    # sources to the rails
    source_n = nmos["sd1"]
    cell.box("li1", source_n.left, 0.0, source_n.right, source_n.top)
    source_p = pmos["sd0"]
    cell.box("li1", source_p.left, source_p.bottom, source_p.right, rail_top)

    # LO and HI bars span a track and a half-track each, and their ends stop
    # clear of the track points so that every landing takes a whole mcon
    drain_n = nmos["sd0"]
    cell.box("li1", 0.145, drain_n.bottom, drain_n.right, 1.105)
    cell.pin("LO", 0, 2, direction="OUTPUT")
    drain_p = pmos["sd1"]
    cell.box("li1", 1.295, 2.635, 1.695, drain_p.top)
    cell.pin("HI", 3, 8, direction="OUTPUT")
    return cell.write()


if __name__ == "__main__":
    for path in build():
        print(path)
