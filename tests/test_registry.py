import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import conftest
from library import registry
from library.benches import pass_swing
from library.benches.pass_swing import BenchError
from library.char.__main__ import read_cells
from otlibcheck.manifest import load_manifest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "otl12t.toml").read_text())
CELLS = registry.load()
BY_NAME = {cell.name: cell for cell in CELLS}
SITE, ROW = 0.46, 4.08

PROBE = '''
[[cell]]
name = "otl12t__probe_1"
sites = 2
pins = { A = "INPUT", B = "INPUT", Y = "OUTPUT" }
functions = { Y = "A&B" }
pass_nodes = { X = "!(A&B)" }
max_capacitance = 0.02
'''


# every cell's own files
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_cell_has_generator_schematic_and_model(cell):
    missing = [suffix for suffix in (".py", ".spice", ".v") if not (ROOT / "library" / "cells" / f"{cell.name}{suffix}").is_file()]
    assert missing == []


def lef_facts(cell):
    path = ROOT / "build" / "lef" / f"{cell.name}.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing (run make cells)")
    text = path.read_text()
    size = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    kind = re.search(r"(?m)^\s*CLASS\s+([^;]+?)\s*;", text)
    pins = dict(re.findall(r"(?ms)^\s*PIN\s+(\S+)\s*\n\s*DIRECTION\s+(\S+)\s*;", text))
    return (float(size[1]), float(size[2])), kind[1], pins


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_built_lef_agrees_with_the_registry(cell):
    size, kind, pins = lef_facts(cell)
    assert size == pytest.approx((cell.sites * SITE, ROW), abs=1e-6)
    assert kind == cell.cell_class
    signal = {pin: direction for pin, direction in pins.items() if pin not in ("VPWR", "VGND", "VPB", "VNB")}
    assert signal == cell.pins


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell.pass_nodes], ids=lambda cell: cell.short)
def test_output_inverter_restores_the_pass_node(cell):
    (output,) = cell.outputs
    assert cell.truth(cell.functions[output]) == {levels: 1 - value for levels, value in cell.truth(cell.pass_nodes["X"]).items()}


# signoff's own lists
def test_signoff_cells_are_the_registry():
    assert CONFIG["library"]["cells"] == [cell.name for cell in CELLS]


def test_signoff_tap_is_the_welltap():
    assert [cell.name for cell in CELLS if cell.cell_class == "CORE WELLTAP"] == [CONFIG["library"]["tap"]]


def test_signoff_own_extractions_are_the_registry():
    stated = {entry["name"]: entry["extracted"] for entry in CONFIG.get("cell", []) if "extracted" in entry}
    assert stated == {cell.name: f"build/extracted_own/{cell.name}.spice" for cell in CELLS if cell.extracted == "own"}


def test_signoff_stand_in_benches_are_the_registry():
    stated = {entry["name"]: (entry["bench"], entry["reason"]) for entry in CONFIG.get("cell", [])}
    assert stated == {cell.name: (cell.bench, cell.reason) for cell in CELLS if cell.bench}


def bench_names(cell, benches):
    """signoff's name for each bench of a cell: a deck bench keeps its own, a command bench adds the cell."""
    names = []
    for kind in cell.benches:
        if "deck" in benches.get(kind, {}):
            names.append(kind)
        else:
            names.append(f"{kind}_{cell.short}")
    return names


def test_signoff_benches_are_the_registry():
    benches = {entry["name"]: entry for entry in CONFIG["bench"]}
    claimed = []
    for cell in CELLS:
        for kind, name in zip(cell.benches, bench_names(cell, benches)):
            assert name in benches, f"{cell.name}: no [[bench]] {name}"
            entry = benches[name]
            if "command" in entry:
                assert entry["command"] == f"python3 -m library.benches.{kind} {cell.name}"
                assert entry["cell"] == [cell.name]
            claimed.append(name)
    assert sorted(set(claimed)) == sorted(benches)


def test_signoff_spec_rows_are_the_registry():
    benches = {entry["name"]: entry for entry in CONFIG["bench"]}
    rows = {entry["name"]: entry["figure"] for entry in CONFIG["spec"]}
    claimed = [row for cell in CELLS for row in cell.spec]
    assert sorted(claimed) == sorted(rows)
    for cell in CELLS:
        for row in cell.spec:
            assert rows[row].split(".")[0] in bench_names(cell, benches), f"{row} is judged by a bench not of {cell.name}"


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell.bench], ids=lambda cell: cell.short)
def test_every_stand_in_bench_judges_its_own_cell(cell):
    # signoff passes a stand-in bench on any binding row of that bench, so each cell owns its rows
    rows = {entry["name"]: entry["figure"] for entry in CONFIG["spec"]}
    assert cell.bench in cell.benches
    assert [row for row in cell.spec if rows[row].split(".")[0] == cell.bench] != []


# a cell added to a copy of the registry reaches every reader
@pytest.fixture
def probe_registry(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(registry.REGISTRY.read_text() + PROBE)
    return path


def test_probe_reaches_the_makefile(probe_registry):
    run = subprocess.run(["make", "-n", "cells", f"REGISTRY={probe_registry}"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "library/cells/$cell.py" in run.stdout
    assert re.search(r"for cell in [^;]*\botl12t__probe_1\b", run.stdout)


@pytest.mark.parametrize("text", ["[[cell]\n", registry.REGISTRY.read_text() + '[[cell]]\nname = "otl12t__x_1"\nsites = "three"\n'],
                         ids=["garbled", "garbled last entry"])
def test_makefile_refuses_an_unreadable_registry(tmp_path, text):
    (tmp_path / "cells.toml").write_text(text)
    run = subprocess.run(["make", "-n", "cells", f"REGISTRY={tmp_path / 'cells.toml'}"], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert "no cells read from" in run.stderr
    assert "otl12t__inv_1" not in run.stdout


def test_probe_reaches_the_manifest(probe_registry, tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    for cell in registry.load(probe_registry):
        for suffix in (".gds", ".lef"):
            (views / f"{cell.name}{suffix}").write_text("")
    manifest = tmp_path / "otl12t.toml"
    manifest.write_text("[library]\n"
                        'name = "otl12t"\n'
                        f'template = "{ROOT}/template/otl12t.toml"\n'
                        'tech_lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"\n'
                        'lef = "views/{cell}.lef"\n'
                        'gds = "views/{cell}.gds"\n'
                        f'cells = "{probe_registry}"\n')
    assert "otl12t__probe_1" in load_manifest(manifest).cells


def test_probe_reaches_the_characteriser(probe_registry):
    _, cells = read_cells(probe_registry)
    assert cells["otl12t__probe_1"] == {"functions": {"Y": "A&B"}, "max_capacitance": 0.02}


def test_probe_reaches_the_benches(probe_registry):
    inputs, function = pass_swing.pass_node("otl12t__probe_1", probe_registry)
    assert inputs == ("A", "B")
    assert [function(a, b) for a in (False, True) for b in (False, True)] == [True, True, True, False]


def test_probe_reaches_the_tests(probe_registry):
    assert "probe_1" in conftest.registered(probe_registry)


def test_bench_refuses_a_cell_with_no_pass_node():
    with pytest.raises(BenchError, match="no pass node X"):
        pass_swing.pass_node("otl12t__inv_1")


# the registry's own checks
def test_names_command(capsys):
    assert registry.main(["names"]) == 0
    assert capsys.readouterr().out.split() == [cell.name for cell in CELLS]


def test_names_of_a_class_widest_first(capsys):
    assert registry.main(["--class", "CORE SPACER", "names"]) == 0
    assert capsys.readouterr().out.split() == ["otl12t__fill_2", "otl12t__fill_1"]


def test_names_of_an_absent_class_fail(tmp_path, capsys):
    path = write(tmp_path, INV)
    assert registry.main(["--file", str(path), "--class", "CORE WELLTAP", "names"]) == 1
    assert "no cell of class CORE WELLTAP" in capsys.readouterr().err


def test_block_takes_its_tap_and_fill_from_the_registry():
    run = subprocess.run(["make", "-n", "-o", "char", "block"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert 'TAP_CELL=otl12t__tap_1 FILL_CELLS="otl12t__fill_2 otl12t__fill_1"' in run.stdout


def test_names_command_fails_on_a_missing_registry(tmp_path, capsys):
    assert registry.main(["--file", str(tmp_path / "absent.toml"), "names"]) == 1
    assert "can't read the cell registry" in capsys.readouterr().err


def write(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


INV = '[[cell]]\nname = "otl12t__inv_1"\nsites = 3\npins = { A = "INPUT", Y = "OUTPUT" }\nfunctions = { Y = "!A" }\n'


@pytest.mark.parametrize("text, message", [
    ("[[cell]\nname = ", "can't read the cell registry"),
    ('[library]\nname = "x"\n', "holds \\[\\[cell\\]\\] tables and nothing else"),
    (INV + INV, "otl12t__inv_1 is listed twice"),
    (INV.replace("otl12t__inv_1", "nokit__inv_1"), "must start with otl12t__"),
    (INV + "colour = 1\n", "unknown key colour"),
    (INV.replace("sites = 3", "sites = 0"), "sites must be a whole number"),
    (INV.replace("sites = 3", "sites = 2.5"), "sites must be a whole number"),
    (INV.replace('"!A"', '"!C"'), "reads C, which is not an input"),
    (INV.replace('"!A"', '"!(A"'), "functions Y"),
    (INV.replace('Y = "!A"', 'Z = "!A"'), "names Z, which is not an output"),
    (INV.replace('Y = "OUTPUT"', 'Y = "OUTPUT", Z = "OUTPUT"'), "must give every output"),
    (INV.replace('"INPUT"', '"INOUT"'), "INPUT or OUTPUT"),
    (INV + "max_capacitance = 0\n", "max_capacitance must be a load"),
    (INV + "max_capacitance = -0.001\n", "max_capacitance must be a load"),
    (INV + 'pass_nodes = { Y = "A" }\n', "names Y, which is not a free node name"),
    (INV + 'bench = "fill"\nreason = "none"\n', "takes no bench"),
    ('[[cell]]\nname = "otl12t__fill_1"\nsites = 1\nbench = "fill"\n', "bench and reason"),
    ('[[cell]]\nname = "otl12t__fill_1"\nsites = 1\n', "needs a bench and reason"),
    (INV + 'spec = ["a", "a"]\n', "distinct names"),
    (INV + 'spec = ["a"]\n' + INV.replace("inv_1", "inv_2") + 'spec = ["a"]\n', "claimed by two cells"),
    (INV.replace("sites = 3", 'sites = 3\nclass = "CORE ANTENNACELL"'), "class 'CORE ANTENNACELL'"),
])
def test_registry_refuses(tmp_path, text, message):
    with pytest.raises(registry.RegistryError, match=message):
        registry.load(write(tmp_path, text))


def test_registry_takes_the_least_load_just_past_zero(tmp_path):
    (cell,) = registry.load(write(tmp_path, INV + "max_capacitance = 0.0001\n"))
    assert cell.max_capacitance == 0.0001
