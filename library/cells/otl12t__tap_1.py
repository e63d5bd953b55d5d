"""otl12t__tap_1: n-tap to VPWR and p-tap to VGND, on the tap edge profile."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402


def build():
    cell = CellBuilder("tap_1")
    taps = cell.place("tap", 0.145, 0.0, ptap_bottom=0.505, ptap_top=1.015, ntap_bottom=3.065, ntap_top=3.575)

    # tie contacts to the rails
    cell.box("li1", 0.145, 0.0, 0.315, taps["ptap.licon_y"] + 0.165)
    cell.box("li1", 0.145, taps["ntap.licon_y"] - 0.165, 0.315, cell.height)
    return cell.write()


if __name__ == "__main__":
    for path in build():
        print(path)
