import importlib
import json
import shutil
import sys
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
