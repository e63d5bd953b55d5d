"""otl12t__xor2_1: Y = A ^ B, MT SPL with the pass network X = B ? ABUF : AN."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402
from library.cells import spl  # noqa: E402


def build():
    cell = CellBuilder("xor2_1")
    top = cell.height

    # nfet strip: IB, IA, pass pair, IA2, two output fingers
    # regions BN | G | AN | X | ABUF | G | Y | G
    n = cell.place("pass_stack", spl.X0, spl.YN, flavour=spl.NFET, w=spl.WN, l=spl.L, fingers=7,
                   contacts="c" * 8, flavours=",".join(spl.INPUT_FLAVOURS + [spl.NFET] * 3),
                   regions=",".join(spl.INPUT_REGIONS + ["0.415", "1.475", "-", "-"]),
                   sides=spl.INPUT_SIDES + "llll")
    spl.input_stage(cell, n, select="B", data="A")

    # IA2's pfet has its drain right of the spine, and the output pfet follows
    p_mid = cell.place("mos_strip", n["g4"].left - spl.CONTACT_REGION, spl.YP, flavour=spl.PFET, w=spl.WP, l=spl.L,
                       fingers=1, contacts="cc", regions="-,0.915", sides="lr")
    p_out = spl.output_pfet(cell, n["g5"])
    spl.spine(cell, n["g4"], p_mid["g0"])

    # sources to the rails
    for sd in (n["sd5"], n["sd7"]):
        cell.box("li1", sd.left, 0.0, sd.right, sd.top)
    for sd in (p_mid["sd0"], p_out["sd0"]):
        cell.box("li1", sd.left, sd.bottom, sd.right, top)

    # AN: high across the pass pair to IA2's spine
    an = cell.poly_contact(n["g4"].right - 0.135, spl.Y_HIGH)
    cell.box("li1", n["sd2"].left, spl.Y_HIGH - 0.085, an["li1"].right, spl.Y_HIGH + 0.085)

    # X: over IA2's spine, then poly under the ABUF wall to both output fingers
    spl.pass_node(cell, n, n["g4"].right + 0.345, [n["g5"], n["g6"]])

    # ABUF: IA2's nfet drain left of its spine, the pfet drain right of it, joined below X
    ab_n, ab_p = n["sd4"], p_mid["sd1"]
    cell.box("li1", ab_n.left, ab_n.top, ab_n.right, spl.Y_LOW + 0.085)
    cell.box("li1", ab_n.left, spl.Y_LOW - 0.085, ab_p.right, spl.Y_LOW + 0.085)
    cell.box("li1", ab_p.left, spl.Y_LOW - 0.085, ab_p.right, ab_p.bottom)

    # Y
    spl.output_bar(cell, n["sd6"], p_out["sd1"], 11)
    cell.pin("Y", 11, 4, direction="OUTPUT")
    return cell.write()


if __name__ == "__main__":
    for path in build():
        print(path)
