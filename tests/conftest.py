import importlib
import json
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from otlibcheck.template import load_template  # noqa: E402
from library import registry  # noqa: E402

TEMPLATE = ROOT / "template" / "otl12t.toml"


def registered(path=registry.REGISTRY):
    """Short names of the registry's cells, which the cell tests run over."""
    return tuple(cell.short for cell in registry.load(path))


CELLS = registered()


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed; this test simulates")


@pytest.fixture
def template():
    return load_template(TEMPLATE)


@pytest.fixture
def build_cell(tmp_path, monkeypatch):
    """Run a cell script's build() with its GDS and LEF sent to tmp_path."""
    from library.builder import CellBuilder

    # the cell scripts call write() with no arguments, which would land in build/
    write = CellBuilder.write
    monkeypatch.setattr(CellBuilder, "write",
                        lambda self: write(self, tmp_path / "gds", tmp_path / "lef"))

    def build(name):
        module = importlib.import_module(f"library.cells.otl12t__{name}")
        return module.build()

    return build


def copied_manifest(folder, template=None):
    """build/gds and build/lef copied into folder, and an audit manifest that names the copies by absolute path."""
    from otlibcheck.manifest import load_manifest

    manifest = load_manifest(ROOT / "library" / "otl12t.toml")
    for kind in ("gds", "lef"):
        shutil.copytree(ROOT / "build" / kind, folder / kind)
    lines = [
        "[library]",
        'name = "otl12t"',
        f"template = {json.dumps(str(template or manifest.template.path))}",
        f"tech_lef = {json.dumps(str(manifest.tech_lef))}",
        f"lef = {json.dumps([str(folder / 'lef' / 'unit12t.lef'), str(folder / 'lef' / '{cell}.lef')])}",
        f"gds = {json.dumps(str(folder / 'gds' / '{cell}.gds'))}",
        f"cells = {json.dumps(manifest.cells)}",
    ]
    path = folder / "otl12t.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def broken_template(folder, line, fault):
    """template/otl12t.toml with one line dropped ("missing") or its value made a table ("garbled")."""
    text = TEMPLATE.read_text()
    assert text.count(f"\n{line}\n") == 1, f"the template has no single line {line!r}"
    name = line.split(" = ")[0]
    replacement = "" if fault == "missing" else f"{name} = {{ wide = true }}"
    path = folder / "template.toml"
    path.write_text(text.replace(f"\n{line}\n", f"\n{replacement}\n"))
    return path


def edit_gds(folder, cell, edit):
    """edit(layout, cell) applied to the copied GDS of one cell."""
    import klayout.db as db

    path = folder / "gds" / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    edit(layout, layout.cell(cell))
    layout.write(str(path))


def edit_lef(folder, cell, edit):
    """edit(text) applied to the copied LEF of one cell, which it must change."""
    path = folder / "lef" / f"{cell}.lef"
    text = path.read_text()
    changed = edit(text)
    assert changed != text, f"the edit left {path.name} as it was"
    path.write_text(changed)


# placed components and rows of a routed DEF
PLACEMENT = re.compile(r"\+\s*(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)")
ROW = re.compile(r"^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+\d+\s*;", re.M)


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int


def read_def(text):
    """(units, [Component], {row: (x, y, width)}), all in DEF units; ValueError on anything unplaced or missing."""
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END\s+COMPONENTS", text, re.M | re.S)
    if not units or not section:
        raise ValueError("the DEF has no UNITS or no COMPONENTS section")

    components = []
    for statement in section[2].split(";"):
        if not statement.strip():
            continue
        words = statement.split()
        placed = PLACEMENT.search(statement)
        if words[0] != "-" or len(words) < 3 or not placed:
            raise ValueError(f"component not placed or not readable: {statement.strip()[:80]!r}")
        components.append(Component(words[1], words[2], int(placed[1]), int(placed[2])))
    if len(components) != int(section[1]):
        raise ValueError(f"COMPONENTS says {section[1]}, {len(components)} read")

    rows = {name: (int(x), int(y), int(count) * int(step)) for name, x, y, count, step in ROW.findall(text)}
    if not rows:
        raise ValueError("the DEF has no ROW")
    return int(units[1]), components, rows
