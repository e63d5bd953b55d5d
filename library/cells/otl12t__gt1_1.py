"""otl12t__gt1_1: Y = A & !B, MT SPL with the pass network X = B ? 1 : AN."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402
from library.cells import spl  # noqa: E402


def build():
    cell = CellBuilder("gt1_1")
    top = cell.height

    # nfet strip: IB, IA, pass pair; the B pass device's drain is VPWR
    # regions BN | G | AN | X | VPWR, the last widened for the X contact
    n = cell.place("pass_stack", spl.X0, spl.YN, flavour=spl.NFET, w=spl.WN, l=spl.L, fingers=4,
                   contacts="c" * 5, flavours=",".join(spl.INPUT_FLAVOURS),
                   regions=",".join(spl.INPUT_REGIONS + ["0.91"]), sides=spl.INPUT_SIDES + "r")
    spl.input_stage(cell, n, select="B", data="A")

    # output fingers G | Y | G, with the Y licons centred on track 10
    y_track = cell.template.track_x(10)
    out = cell.place("pass_stack", y_track - 0.585, spl.YN, flavour=spl.NFET, w=spl.WN, l=spl.L, fingers=2,
                     contacts="ccc")
    p_out = spl.output_pfet(cell, out["g0"])

    # sources to the rails, and the pass drain straight up to VPWR
    for sd in (out["sd0"], out["sd2"]):
        cell.box("li1", sd.left, 0.0, sd.right, sd.top)
    for sd in (p_out["sd0"], n["sd4"]):
        cell.box("li1", sd.left, sd.bottom, sd.right, top)

    # X: over the B pass gate, then poly under the VPWR column to both output fingers
    spl.pass_node(cell, n, n["g3"].right + 0.345, [out["g0"], out["g1"]])

    # Y
    spl.output_bar(cell, out["sd1"], p_out["sd1"], 10)
    cell.pin("Y", 10, 4, direction="OUTPUT")
    return cell.write()


if __name__ == "__main__":
    for path in build():
        print(path)
