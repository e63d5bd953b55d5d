import json
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from otlibcheck.__main__ import main
from otlibcheck.checks import CHECKS
from otlibcheck.findings import Finding, NotApplicable
from otlibcheck.manifest import load_manifest

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "library" / "otl12t.toml"
CELLS = ["otl12t__inv_1", "otl12t__tap_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]


@pytest.fixture
def views(tmp_path):
    """Copies of the built views and the template, and a writer of manifests that name them."""
    for cell in CELLS:
        path = ROOT / "build" / "gds" / f"{cell}.gds"
        assert path.is_file(), f"{path} is missing (run make cells)"
    shutil.copytree(ROOT / "build" / "lef", tmp_path / "lef")
    shutil.copytree(ROOT / "build" / "gds", tmp_path / "gds")
    shutil.copy(ROOT / "template" / "otl12t.toml", tmp_path / "template.toml")
    tech_lef = load_manifest(MANIFEST).tech_lef

    def manifest(text=None, **changes):
        entries = {
            "name": '"probe"',
            "template": f'"{tmp_path}/template.toml"',
            "tech_lef": f'"{tech_lef}"',
            "lef": f'["{tmp_path}/lef/unit12t.lef", "{tmp_path}/lef/{{cell}}.lef"]',
            "gds": f'"{tmp_path}/gds/{{cell}}.gds"',
            "cells": "[" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        } | changes
        path = tmp_path / "probe.toml"
        path.write_text(text or "[library]\n" + "".join(f"{key} = {value}\n" for key, value in entries.items()))
        return path

    return manifest


def stub(*found):
    def run(library):
        return list(found)
    return run


def test_our_library_is_clean(capsys):
    assert main(["audit", str(MANIFEST)]) == 0
    out = capsys.readouterr().out
    rows = [line.split()[0] for line in out.splitlines() if line.startswith("otl12t__")]
    built = load_manifest(MANIFEST).cells
    assert set(rows) == set(built)
    assert out.splitlines()[-1] == f"otlibcheck: no findings in {len(built)} cells"


def test_findings_exit_1(views, monkeypatch, capsys, tmp_path):
    found = Finding("otl12t__xor2_1", "probe", "edge", "probe finding", place=(0.0, 0.0, 0.46, 4.08),
                    measured=0.185, limit=0.19)
    monkeypatch.setitem(CHECKS, "probe", stub(found))
    json_path, markers = tmp_path / "audit.json", tmp_path / "audit.lyrdb"
    assert main(["audit", str(views()), "--check", "probe", "--json", str(json_path), "--markers", str(markers)]) == 1

    out = capsys.readouterr().out
    assert re.search(r"^otl12t__xor2_1\s+probe\.edge\s+1\s+0\.185 um\s+0\.19 um$", out, re.M)
    assert out.splitlines()[-1] == "otlibcheck: 1 finding in 1 of 5 cells"
    assert json_path.is_file() and markers.is_file()


def test_unknown_check(views, capsys):
    assert main(["audit", str(views()), "--check", "nokit"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "nokit" in err and "grid, lef_gds" in err


def missing_file(tmp_path, manifest):
    (tmp_path / "gds" / "otl12t__gt1_1.gds").unlink()
    path = manifest()
    return path, [f"{path}: gds {tmp_path}/gds/otl12t__gt1_1.gds does not exist"]


def garbled_lef(tmp_path, manifest):
    lef = tmp_path / "lef" / "otl12t__inv_1.lef"
    lines = lef.read_text().splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if line.strip().startswith("RECT"))
    lines[index] = re.sub(r"RECT (\S+) (\S+) (\S+)", r"RECT \1 \2 zz", lines[index])
    lef.write_text("".join(lines))
    return manifest(), [f"{lef}:{index + 1}: "]


def gds_without_cell(tmp_path, manifest):
    gds = tmp_path / "gds" / "otl12t__inv_1.gds"
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("otl12t__inv_1").name = "otl12t__inv_2"
    layout.write(str(gds))
    path = manifest()
    return path, [f"{path}: ", "otl12t__inv_1"]


def no_boundary(tmp_path, manifest):
    gds = tmp_path / "gds" / "otl12t__xor2_1.gds"
    layout = db.Layout()
    layout.read(str(gds))
    layout.clear_layer(layout.find_layer(235, 4))
    layout.write(str(gds))
    return manifest(), [f"{gds}: cell otl12t__xor2_1 has no boundary"]


def template_without_key(tmp_path, manifest):
    template = tmp_path / "template.toml"
    text, count = re.subn(r"^vertical_pitch = .*\n", "", template.read_text(), flags=re.M)
    assert count == 1
    template.write_text(text)
    return manifest(), [f"{template}: ", "tracks.vertical_pitch", "(check grid)"]


def manifest_not_toml(tmp_path, manifest):
    path = manifest('[library]\nname = "probe"\ntemplate = = "template.toml"\n')
    return path, [f"{path}:3: ", "not TOML"]


def unknown_key(tmp_path, manifest):
    path = manifest(colour='"red"')
    return path, [f"{path}: ", "unknown colour"]


@pytest.mark.parametrize("fault", [missing_file, garbled_lef, gds_without_cell, no_boundary,
                                   template_without_key, manifest_not_toml, unknown_key])
def test_bad_input_exits_2(fault, views, tmp_path, capsys):
    json_path, markers = tmp_path / "audit.json", tmp_path / "audit.lyrdb"
    json_path.write_text("stale")
    markers.write_text("stale")
    path, expected = fault(tmp_path, views)

    assert main(["audit", str(path), "--json", str(json_path), "--markers", str(markers)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("otlibcheck: ") and len(err.splitlines()) == 1
    for text in expected:
        assert text in err
    assert not json_path.exists() and not markers.exists()


def test_check_crash_exits_2(views, monkeypatch, capsys):
    def crash(library):
        raise RuntimeError("no such layer")

    monkeypatch.setitem(CHECKS, "crash", crash)
    path = views()
    assert main(["audit", str(path)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.splitlines()[-1] == f"otlibcheck: {path}: check crash failed: RuntimeError: no such layer"


def test_check_returning_no_finding_exits_2(views, monkeypatch, capsys):
    monkeypatch.setitem(CHECKS, "probe", stub("otl12t__inv_1 is wrong"))
    assert main(["audit", str(views()), "--check", "probe"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "is not a Finding" in err


# rules that do not run on a cell read n/a, never clean
def test_rules_that_do_not_apply_read_n_a(tmp_path, capsys):
    json_path, markers = tmp_path / "audit.json", tmp_path / "audit.lyrdb"
    assert main(["audit", str(MANIFEST), "--json", str(json_path), "--markers", str(markers)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^otl12t__inv_1\s+wells\.tie\s+n/a\s+ties are checked on tap cells only$", out, re.M)
    assert re.search(r"^otl12t__tap_1\s+wells\.reach\s+n/a\s+a tap cell is where the reach is measured from$",
                     out, re.M)
    assert re.search(r"^otl12t__tap_1\s+wells\.tie\s+clean$", out, re.M)
    assert re.search(r"^otl12t__inv_1\s+wells\.reach\s+clean$", out, re.M)

    summary = json.loads(json_path.read_text())["summary"]
    assert summary["otl12t__inv_1"]["wells.tie"]["not_applicable"] == "ties are checked on tap cells only"
    assert "not_applicable" not in summary["otl12t__tap_1"]["wells.tie"]
    database = rdb.ReportDatabase()
    database.load(str(markers))
    cells = {database.cell_by_id(item.cell_id()).name() for item in database.category_by_path("wells.tie").each_item()}
    assert cells == set(load_manifest(MANIFEST).cells) - {"otl12t__tap_1"}


def boundary_height(gds, cell, height):
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.cell(cell).shapes(layout.find_layer(235, 4))
    width = db.Region(shapes).bbox().width()
    shapes.clear()
    shapes.insert(db.DBox(0, 0, width * layout.dbu, height))
    layout.write(str(gds))


@pytest.mark.parametrize("height, placed", [(4.085, False), (4.075, False), (4.08, True)])
def test_cell_off_the_row_height_is_a_finding(views, tmp_path, capsys, height, placed):
    boundary_height(tmp_path / "gds" / "otl12t__conb_1.gds", "otl12t__conb_1", height)
    assert main(["audit", str(views())]) == (0 if placed else 1)
    out = capsys.readouterr().out
    table = out.split("\n\n")[1].splitlines()
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in table if line.startswith("otl12t__conb_1 ")}
    if placed:
        assert rows["otl12t__conb_1", "abutment.placement"] == ["clean"]
        return
    assert rows["otl12t__conb_1", "grid.height"][:2] == ["1", "0.005"]
    assert rows["otl12t__conb_1", "abutment.placement"][:2] == ["1", "0.005"]
    assert rows["otl12t__conb_1", "abutment.spacing"][0] == "n/a"
    assert f"the cell is {height:g} um high, not one 4.08 um row" in out


def test_check_that_skips_a_cell_the_manifest_lacks(views, monkeypatch, capsys):
    module = sys.modules[__name__]
    monkeypatch.setitem(CHECKS, "probe", stub())
    monkeypatch.setattr(module, "not_applicable", lambda library: [NotApplicable("otl12t__nokit_1", "probe", "edge",
                                                                                 "probe")], raising=False)
    assert main(["audit", str(views()), "--check", "probe"]) == 2
    assert "otl12t__nokit_1" in capsys.readouterr().err
