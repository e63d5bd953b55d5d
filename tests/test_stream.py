import importlib.util
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "stream.py"
CASE = ROOT / "tests" / "cases" / "stream" / "block.def"
CELLS = ("inv_1", "tap_1", "conb_1", "xor2_1", "gt1_1")
PLACED = ("otl12t__inv_1", "otl12t__tap_1", "otl12t__xor2_1")
TOP = "stream_test"

spec = importlib.util.spec_from_file_location("stream", SCRIPT)
stream = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stream)


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / "sky130A"
    paths = {"lef": root / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef",
             "map": root / "libs.tech" / "klayout" / "tech" / "sky130A.map"}
    for path in paths.values():
        assert path.is_file(), f"{path} is missing from the PDK"
    return paths


@pytest.fixture(scope="module")
def cell_gds():
    paths = {cell: ROOT / "build" / "gds" / f"otl12t__{cell}.gds" for cell in CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    assert not missing, f"cell GDS missing (run make cells): {', '.join(missing)}"
    return paths


def arguments(kit, cell_gds, def_path, out, gds=None, map_path=None):
    words = ["--def", str(def_path), "--top", TOP, "--out", str(out),
             "--map", str(kit["map"] if map_path is None else map_path),
             "--lef", str(kit["lef"]), "--lef", str(ROOT / "lef" / "unit12t.lef")]
    for cell in CELLS:
        words += ["--lef", str(ROOT / "lef" / f"otl12t__{cell}.lef")]
    for path in (cell_gds.values() if gds is None else gds):
        words += ["--gds", str(path)]
    return words


@pytest.fixture(scope="module")
def streamed(kit, cell_gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("stream") / "block.gds"
    run = subprocess.run([sys.executable, str(SCRIPT)] + arguments(kit, cell_gds, CASE, out),
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(out))
    return out, layout


@pytest.fixture(scope="module")
def tech(kit):
    return stream.read_lefs([kit["lef"]] + [ROOT / "lef" / f"otl12t__{cell}.lef" for cell in CELLS])


def shape_counts(layout, cell):
    counts = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        counts[(info.layer, info.datatype)] += cell.shapes(index).size()
    return +counts


def test_top_and_real_cells(streamed, cell_gds):
    _, layout = streamed
    assert [cell.name for cell in layout.top_cells()] == [TOP]
    top = layout.cell(TOP)
    for name in PLACED:
        source = db.Layout()
        source.read(str(cell_gds[name.removeprefix("otl12t__")]))
        assert shape_counts(layout, layout.cell(name)) == shape_counts(source, source.cell(name)), name
    others = {cell.name for cell in layout.each_cell()} - set(PLACED) - {TOP}
    assert others and all(name.startswith("VIA_") for name in others)
    placed = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert {name: placed[name] for name in PLACED} == {"otl12t__inv_1": 2, "otl12t__tap_1": 2, "otl12t__xor2_1": 1}


def test_wires_and_labels(streamed):
    _, layout = streamed
    counts = shape_counts(layout, layout.cell(TOP))
    # met2 holds five wires and the two pin shapes
    assert (counts[(67, 20)], counts[(68, 20)], counts[(69, 20)]) == (1, 3, 7)
    labels = {shape.text_string for shape in layout.cell(TOP).shapes(layout.find_layer(69, 5)).each() if shape.is_text()}
    assert labels == {"in", "out"}


def test_def_via_counts(tech):
    text = CASE.read_text()
    assert stream.def_via_counts(text, tech) == Counter(mcon=6, via=10)
    assert stream.def_via_counts(text.replace("DO 3 BY 1", "DO 3 BY 2"), tech) == Counter(mcon=6, via=13)


def test_vias_in_gds(streamed, tech, kit):
    _, layout = streamed
    cuts, _ = stream.read_map(kit["map"], tech.cut_layers)
    found = stream.gds_via_counts(layout, layout.cell(TOP), cuts, PLACED)
    assert found == Counter(mcon=6, via=10)
    assert cuts["mcon"] == (67, 44) and cuts["via"] == (68, 44)


def test_via_check_catches_missing_via(streamed, tech, kit, tmp_path):
    out, _ = streamed
    cuts, _ = stream.read_map(kit["map"], tech.cut_layers)
    assert "via    68/44" in stream.check_vias(out, CASE.read_text(), tech, cuts, TOP)

    # one single M1M2_PR taken out of a copy
    layout = db.Layout()
    layout.read(str(out))
    via = layout.cell("VIA_M1M2_PR").cell_index()
    next(instance for instance in layout.cell(TOP).each_inst()
         if instance.cell_index == via and not instance.is_regular_array()).delete()
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    with pytest.raises(stream.StreamError, match=r"via \(68/44\): 10 cuts in the DEF, 9 in the GDS"):
        stream.check_vias(broken, CASE.read_text(), tech, cuts, TOP)


def _edit(old, new):
    def make(folder):
        text = CASE.read_text()
        assert old in text
        path = folder / "bad.def"
        path.write_text(text.replace(old, new))
        return path
    return make


def _truncated(folder):
    path = folder / "bad.def"
    path.write_text(CASE.read_text()[:1800])
    return path


BAD_INPUTS = {
    "missing DEF": (lambda folder: folder / "none.def", {}, "DEF file .* does not exist"),
    "truncated DEF": (_truncated, {}, "truncated file"),
    "unusable line": (_edit("  - n1 ( inv0 Y )", "  wire n1 ;\n  - n1 ( inv0 Y )"), {}, "unexpected 'wire' in NETS"),
    "unknown via": (_edit("( 830 2210 ) L1M1_PR", "( 830 2210 ) L1M1_XX"), {}, "via L1M1_XX is defined neither"),
    "unknown layer": (_edit("NEW met2 ( 7115", "NEW met9 ( 7115"), {}, "No mapping for layer 'met9'"),
    "macro without LEF": (_edit("inv1 otl12t__inv_1", "inv1 otl12t__nand2_1"), {}, "otl12t__nand2_1, which no LEF"),
    "macro without GDS": (_edit("inv1 otl12t__inv_1", "inv1 otl12t__conb_1"), {"gds": ("inv_1", "tap_1", "xor2_1")},
                          "no GDS given for otl12t__conb_1"),
    "missing GDS": (lambda folder: CASE, {"gds_file": "none.gds"}, "GDS file .*none.gds does not exist"),
    "missing map": (lambda folder: CASE, {"map": "none.map"}, "layer map file .* does not exist"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_inputs(case, kit, cell_gds, tmp_path, capsys):
    make, change, message = BAD_INPUTS[case]
    def_path = make(tmp_path)
    gds = [cell_gds[cell] for cell in change.get("gds", CELLS)]
    if "gds_file" in change:
        gds.append(tmp_path / change["gds_file"])
    map_path = tmp_path / change["map"] if "map" in change else None
    out = tmp_path / "block.gds"
    out.write_text("left from an earlier run")

    assert stream.main(arguments(kit, cell_gds, def_path, out, gds, map_path)) == 1
    error = capsys.readouterr().err
    assert re.search(message, error), error
    assert "no GDS was written" in error
    assert not out.exists()


def test_exit_status(kit, cell_gds, tmp_path):
    out = tmp_path / "block.gds"
    run = subprocess.run([sys.executable, str(SCRIPT)] + arguments(kit, cell_gds, tmp_path / "none.def", out),
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "does not exist" in run.stderr and not out.exists()
