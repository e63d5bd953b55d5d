"""otl12t__conb_1: HI and LO ties with no feedback loop."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402
from library.pcells.devices import poly_contact  # noqa: E402


def build():
    cell = CellBuilder("conb_1", sites=4)
    rail_top = cell.height
    x0, yn, yp = 0.335, 0.36, 2.66

    # M1 (diode, gate X) and M3 (gate HI) share the VGND source; M2 drives HI
    nmos = cell.place("mos_strip", x0, yn, flavour="nfet_01v8", w=0.65, l=0.15, fingers=2, contacts="ccc")
    pmos = cell.place("mos_strip", x0, yp, flavour="pfet_01v8", w=1.0, l=0.15, fingers=1, contacts="cc")
    gate_x, gate_hi = nmos["g0"], nmos["g1"]

    # gate X: spine to the PMOS and a contact on the left
    cell.box("poly", gate_x.left, gate_x.top, gate_x.right, pmos["g0"].bottom)
    contact_x = poly_contact(0.48, 2.21).anchors
    for layer in ("licon", "npc"):
        box = contact_x[layer]
        cell.box(layer, box.left, box.bottom, box.right, box.top)
    pad = contact_x["pad"]
    cell.box("poly", pad.left, pad.bottom, gate_x.right, pad.top)

    # gate HI: spine up to a contact on the right
    contact_hi = poly_contact(1.22, 2.21).anchors
    for layer in ("licon", "npc"):
        box = contact_hi[layer]
        cell.box(layer, box.left, box.bottom, box.right, box.top)
    pad = contact_hi["pad"]
    cell.box("poly", gate_hi.left, gate_hi.top, gate_hi.right, pad.top)
    cell.box("poly", gate_hi.left, pad.bottom, pad.right, pad.top)

    # X: M1 drain up to its own gate contact
    drain_x = nmos["sd0"]
    cell.box("li1", drain_x.left, drain_x.bottom, drain_x.right, contact_x["licon"].top + 0.08)

    # VGND and VPWR
    source = nmos["sd1"]
    cell.box("li1", source.left, 0.0, source.right, source.top)
    source_p = pmos["sd0"]
    cell.box("li1", source_p.left, source_p.bottom, source_p.right, rail_top)

    # HI: M2 drain down to the M3 gate contact
    drain_hi = pmos["sd1"]
    cell.box("li1", drain_hi.left, 2.125, drain_hi.right, drain_hi.top)
    cell.box("li1", drain_hi.left, 2.125, contact_hi["licon"].right + 0.08, 2.295)
    cell.pin("HI", 2, 6, direction="OUTPUT")

    # LO: M3 drain and its landing
    drain_lo = nmos["sd2"]
    cell.box("li1", drain_lo.left, 0.765, 1.695, 0.935)
    cell.pin("LO", 3, 2, direction="OUTPUT")
    return cell.write()


if __name__ == "__main__":
    for path in build():
        print(path)
