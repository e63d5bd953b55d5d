"""otl12t__fill_2: rails, nwell and implant bands over two sites, no devices."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from library.builder import CellBuilder  # noqa: E402


def build():
    return CellBuilder("fill_2").write()


if __name__ == "__main__":
    for path in build():
        print(path)
