"""The routed block: fill_1 and fill_2 in every gap, every row covered, and the printed figures true of its DEF."""

import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from conftest import Component, read_def
from library import registry

from otlibcheck.views import lef_text, macro_facts

ROOT = Path(__file__).resolve().parents[1]
DEF = ROOT / "build" / "block" / "6_final.def"
LOG = ROOT / "build" / "block" / "openroad.log"
NETLIST = ROOT / "block" / "otl12t_block.v"
LEFS = ROOT / "build" / "lef"
LIBRARY = tomllib.loads((ROOT / "signoff" / "otl12t.toml").read_text())["library"]
TAP = LIBRARY["tap"]
FILL = [cell.name for cell in registry.load() if cell.cell_class == "CORE SPACER"]

# tapcell names its taps and end caps so, and filler_placement its fill FILLER_
TAPCELL_PREFIXES = ("TAP_", "PHY_EDGE_")
FILL_PREFIX = "FILLER_"

spec = importlib.util.spec_from_file_location("stream", ROOT / "block" / "stream.py")
stream = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stream)

def instance_names(text):
    return set(re.findall(r"^\s*otl12t__\w+\s+(\w+)\s*\(", text, re.M))


def placement_problems(components, instances):
    """Components that are not a netlist instance, a tap of tapcell's or a fill cell of filler_placement's."""
    problems = []
    for component in components:
        if component.name.startswith(FILL_PREFIX):
            if component.master not in FILL:
                problems.append(f"{component.name} fills a gap with {component.master}")
        elif component.name.startswith(TAPCELL_PREFIXES):
            if component.master != TAP:
                problems.append(f"{component.name} is a {component.master}, not a tap")
        elif component.name not in instances:
            problems.append(f"{component.name} ({component.master}) is not in the netlist")
        elif component.master in FILL or component.master == TAP:
            problems.append(f"{component.name} is a netlist instance of {component.master}")
    missing = instances - {component.name for component in components}
    problems += [f"{name} is not placed" for name in sorted(missing)]
    return problems


def row_shortfalls(components, rows, widths):
    """Rows whose cells' widths do not add up to the row's own width."""
    covered = defaultdict(int)
    for component in components:
        for name, (x, y, width) in rows.items():
            if component.y == y and x <= component.x < x + width:
                covered[name] += widths[component.master]
    return {name: (width, covered[name]) for name, (x, y, width) in rows.items() if covered[name] != width}


def macro_widths(units):
    widths = {}
    for lef in sorted(LEFS.glob("otl12t__*.lef")):
        for name, macro in macro_facts(lef_text(lef)).items():
            widths[name] = round(macro.size[0] * units)
    return widths


def block_lefs():
    """The technology, site and cell LEFs that make block reads."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    cells = sorted(LEFS.glob("otl12t__*.lef"))
    if not cells:
        pytest.fail(f"no cell LEF in {LEFS}; run make cells")
    return [tech, LEFS / "unit12t.lef", *cells]


@pytest.fixture(scope="module")
def routed():
    if not DEF.is_file():
        pytest.fail(f"no routed block at {DEF}; run make block")
    return read_def(DEF.read_text())


def test_gaps_hold_fill_cells_only(routed):
    units, components, rows = routed
    assert placement_problems(components, instance_names(NETLIST.read_text())) == []
    masters = {component.master for component in components if component.name.startswith(FILL_PREFIX)}
    assert masters == set(FILL)


def test_every_row_covered(routed):
    units, components, rows = routed
    widths = macro_widths(units)
    assert set(FILL) | {TAP} <= set(widths)
    assert row_shortfalls(components, rows, widths) == {}


def test_removed_fill_leaves_a_shortfall(routed):
    units, components, rows = routed
    widths = macro_widths(units)
    dropped = next(component for component in components if component.name.startswith(FILL_PREFIX))
    row_name = next(name for name, (x, y, width) in rows.items() if y == dropped.y)
    left = [component for component in components if component is not dropped]
    assert row_shortfalls(left, rows, widths) == {row_name: (rows[row_name][2], rows[row_name][2] - widths[dropped.master])}


# the checks on made-up rows, at 1000 units a micron and 460-unit sites
WIDTHS = {TAP: 460, "otl12t__fill_1": 460, "otl12t__fill_2": 920, "otl12t__inv_1": 1380}
ROWS = {"ROW_0": (0, 0, 3680)}


def row(*cells):
    components, x = [], 0
    for name, master in cells:
        components.append(Component(name, master, x, 0))
        x += WIDTHS[master]
    return components


FULL = (("PHY_EDGE_ROW_0_Left_0", TAP), ("u_inv", "otl12t__inv_1"), ("FILLER_0_4", "otl12t__fill_2"),
        ("FILLER_0_6", "otl12t__fill_1"), ("PHY_EDGE_ROW_0_Right_0", TAP))


def test_full_row_passes():
    components = row(*FULL)
    assert placement_problems(components, {"u_inv"}) == []
    assert row_shortfalls(components, ROWS, WIDTHS) == {}


def test_tap_as_fill_refused():
    cells = list(FULL)
    cells[3] = ("FILLER_0_6", TAP)
    assert placement_problems(row(*cells), {"u_inv"}) == ["FILLER_0_6 fills a gap with otl12t__tap_1"]


def test_extra_tap_refused():
    cells = list(FULL)
    cells[3] = ("tap_extra", TAP)
    assert placement_problems(row(*cells), {"u_inv"}) == ["tap_extra (otl12t__tap_1) is not in the netlist"]


def test_unplaced_instance_refused():
    assert placement_problems(row(*FULL), {"u_inv", "u_buf"}) == ["u_buf is not placed"]


def test_one_site_gap_refused():
    components = row(*FULL)
    del components[3]
    components[-1].x = 3220
    assert row_shortfalls(components, ROWS, WIDTHS) == {"ROW_0": (3680, 3220)}


def test_empty_row_refused():
    assert row_shortfalls(row(*FULL), {**ROWS, "ROW_1": (0, 4080, 3680)}, WIDTHS) == {"ROW_1": (3680, 0)}


DEF_TEXT = """\
VERSION 5.8 ;
DESIGN fill_test ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 unit12t 0 0 N DO 8 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - PHY_EDGE_ROW_0_Left_0 otl12t__tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - FILLER_0_1 otl12t__fill_2 + SOURCE DIST + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
"""


def test_def_read():
    units, components, rows = read_def(DEF_TEXT)
    assert units == 1000
    assert components == [Component("PHY_EDGE_ROW_0_Left_0", TAP, 0, 0), Component("FILLER_0_1", "otl12t__fill_2", 460, 0)]
    assert rows == {"ROW_0": (0, 0, 3680)}


@pytest.mark.parametrize("old, new", [
    ("+ PLACED ( 460 0 ) N", "+ UNPLACED"),
    ("COMPONENTS 2 ;", "COMPONENTS 3 ;"),
    ("END COMPONENTS\n", ""),
    ("ROW ROW_0 unit12t 0 0 N DO 8 BY 1 STEP 460 0 ;\n", ""),
    ("UNITS DISTANCE MICRONS 1000 ;\n", ""),
])
def test_garbled_def_refused(old, new):
    assert old in DEF_TEXT
    with pytest.raises(ValueError):
        read_def(DEF_TEXT.replace(old, new))


# figures printed by make block
COUNT = r"(\d+)"
NUMBER = r"(\d+(?:\.\d+)?)"
CUTS = r"((?:\w+ \d+)(?:, \w+ \d+)*)"
LINES = {
    "cells": rf"cells {COUNT} from the netlist, {COUNT} taps, {COUNT} fill",
    "fill": r"fill ((?:\d+ \w+)(?:, \d+ \w+)*)",
    "rows": rf"rows {COUNT}, each covered end to end",
    "floating": rf"supply pins on no net {COUNT}",
    "utilisation": rf"utilisation {NUMBER}% of the core before fill",
    "wire": rf"wire length {NUMBER} um",
    "violations": rf"detail-route violations {COUNT}",
    "antennas": rf"antenna violations {COUNT}",
    "signal_cuts": rf"via cuts on signal nets: {CUTS}",
    "power_cuts": rf"via cuts on the power grid: {CUTS}",
}


def read_figures(text):
    """The figures of the 'block:' lines; ValueError when a line is missing, repeated or unreadable."""
    lines = re.findall(r"(?m)^block: (.*)$", text)
    figures = {}
    for key, pattern in LINES.items():
        found = [re.fullmatch(pattern, line) for line in lines]
        found = [match for match in found if match]
        if len(found) != 1:
            raise ValueError(f"{len(found)} 'block:' lines give the {key} figure")
        figures[key] = found[0].groups()
    if len(lines) != len(LINES):
        raise ValueError(f"{len(lines)} 'block:' lines, {len(LINES)} expected")

    cells, taps, fill = map(int, figures["cells"])
    fill_masters = {master: int(count) for count, master in re.findall(r"(\d+) (\w+)", figures["fill"][0])}
    if sum(fill_masters.values()) != fill:
        raise ValueError(f"the fill masters add up to {sum(fill_masters.values())}, not {fill}")

    def cuts(field):
        return {layer: int(count) for layer, count in re.findall(r"(\w+) (\d+)", field)}

    return {
        "cells": cells, "taps": taps, "fill": fill, "fill_masters": fill_masters,
        "rows": int(figures["rows"][0]), "floating": int(figures["floating"][0]), "utilisation": float(figures["utilisation"][0]),
        "wire": float(figures["wire"][0]), "violations": int(figures["violations"][0]),
        "antennas": int(figures["antennas"][0]),
        "signal_cuts": cuts(figures["signal_cuts"][0]), "power_cuts": cuts(figures["power_cuts"][0]),
    }


@pytest.fixture(scope="module")
def printed():
    if not LOG.is_file():
        pytest.fail(f"{LOG} is missing; run make block")
    return read_figures(LOG.read_text())


def test_counts_match_the_def(printed, routed):
    units, components, rows = routed
    taps = [component for component in components if component.name.startswith(TAPCELL_PREFIXES)]
    fill = Counter(component.master for component in components if component.name.startswith(FILL_PREFIX))
    assert printed["cells"] == len(instance_names(NETLIST.read_text()))
    assert printed["taps"] == len(taps)
    assert printed["fill_masters"] == dict(fill)
    assert printed["rows"] == len(rows)
    assert printed["cells"] + printed["taps"] + printed["fill"] == len(components)


def test_via_cuts_match_the_def(printed):
    counted = stream.def_via_counts(DEF.read_text(), stream.read_lefs(block_lefs()), str(DEF))
    printed_total = Counter(printed["signal_cuts"]) + Counter(printed["power_cuts"])
    assert printed_total == +counted
    assert printed["signal_cuts"]["mcon"] > 0


def test_block_is_clean(printed):
    assert printed["floating"] == 0
    assert printed["violations"] == 0
    assert printed["antennas"] == 0
    assert 0 < printed["utilisation"] < 100
    assert printed["wire"] > 0


LOG_TEXT = """\
[INFO DPL-0001] Placed 152 filler instances.
block: cells 42 from the netlist, 28 taps, 152 fill
block: fill 133 otl12t__fill_2, 19 otl12t__fill_1
block: rows 6, each covered end to end
block: supply pins on no net 0
block: utilisation 63.5% of the core before fill
block: wire length 841.4 um
block: detail-route violations 0
block: antenna violations 0
block: via cuts on signal nets: mcon 118, via 104, via2 0, via3 0, via4 0
block: via cuts on the power grid: mcon 0, via 160, via2 128, via3 128, via4 0
"""


def test_figures_read():
    figures = read_figures(LOG_TEXT)
    assert figures["fill_masters"] == {"otl12t__fill_2": 133, "otl12t__fill_1": 19}
    assert figures["power_cuts"] == {"mcon": 0, "via": 160, "via2": 128, "via3": 128, "via4": 0}
    assert (figures["cells"], figures["taps"], figures["wire"]) == (42, 28, 841.4)


@pytest.mark.parametrize("old, new, message", [
    ("block: wire length 841.4 um\n", "", "wire figure"),
    ("wire length 841.4 um", "wire length  um", "wire figure"),
    ("antenna violations 0", "antenna violations unknown", "antennas figure"),
    ("19 otl12t__fill_1", "18 otl12t__fill_1", "add up to 151"),
    ("block: rows 6", "block: rows 6, each covered end to end\nblock: rows 6", "rows figure"),
    ("[INFO", "block: something else\n[INFO", "11 'block:' lines"),
    ("supply pins on no net 0", "supply pins on no net", "floating figure"),
])
def test_garbled_figures_refused(old, new, message):
    assert old in LOG_TEXT
    with pytest.raises(ValueError, match=re.escape(message)):
        read_figures(LOG_TEXT.replace(old, new, 1))


# the flow's own refusals, on a copy of the run
def openroad(folder, script, environment=None):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not installed")
    return subprocess.run(["openroad", "-exit", "-no_init", str(script)], env=environment, cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)


def run_flow(folder, fill_cells):
    liberty = ROOT / "build" / "lib" / "otl12t__tt_025C_1v80.lib"
    if not liberty.is_file():
        pytest.fail(f"no Liberty at {liberty}; run make char")
    makefile = (ROOT / "Makefile").read_text()
    settings = {name: re.search(rf"^{name}\s*:=\s*(\S+)", makefile, re.M)[1] for name in ("BLOCK_ROWS", "BLOCK_WIDTH")}
    pitch = tomllib.loads((ROOT / "template" / "otl12t.toml").read_text())["taps"]["pitch"]
    tech, site, *cells = block_lefs()
    environment = {
        **os.environ,
        "TECH_LEF": str(tech), "SITE_LEF": str(site), "CELL_LEFS": " ".join(str(lef) for lef in cells),
        "LIBERTY": str(liberty), "NETLIST": str(NETLIST), "TOP": "otl12t_block", "OUT": str(folder),
        "TAP_CELL": TAP, "FILL_CELLS": fill_cells, "TAP_PITCH": str(pitch),
        "CORE_WIDTH": settings["BLOCK_WIDTH"], "CORE_ROWS": settings["BLOCK_ROWS"],
    }
    return openroad(folder, ROOT / "block" / "flow.tcl", environment)


def test_flow_refuses_odd_gaps_without_fill_1(tmp_path):
    done = run_flow(tmp_path, "otl12t__fill_2")
    assert done.returncode != 0
    assert "[ERROR DPL-0002] Could not fill gap of" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    assert "block: cells" not in done.stdout


def test_flow_refuses_taps_as_fill(tmp_path):
    done = run_flow(tmp_path, f"otl12t__fill_2 {TAP}")
    assert done.returncode != 0
    taps = re.search(r"(?m)^flow: fill added \d+ cells, \d+ of them fill cells, and the taps went from (\d+) to (\d+)$",
                     done.stdout + done.stderr)
    assert taps and int(taps[2]) > int(taps[1]), done.stdout[-2000:] + done.stderr[-2000:]
    assert "block: cells" not in done.stdout


def tcl_shortfalls(folder, def_text):
    """What figures.tcl's row_shortfalls finds in a DEF, one line a row."""
    (folder / "block.def").write_text(def_text)
    lines = [f"read_lef {lef}" for lef in block_lefs()]
    lines += [f"read_def {folder / 'block.def'}", f"source {ROOT / 'block' / 'figures.tcl'}",
              'puts "shortfalls [llength [row_shortfalls [ord::get_db_block]]]"',
              'foreach found [row_shortfalls [ord::get_db_block]] { puts "shortfall $found" }']
    (folder / "rows.tcl").write_text("\n".join(lines) + "\n")
    done = openroad(folder, folder / "rows.tcl")
    assert done.returncode == 0 and re.search(r"(?m)^shortfalls \d+$", done.stdout), done.stdout[-2000:] + done.stderr[-2000:]
    return re.findall(r"(?m)^shortfall (.*)$", done.stdout)


def test_flow_row_check_finds_a_missing_fill(tmp_path, routed):
    units, components, rows = routed
    text = DEF.read_text()
    assert tcl_shortfalls(tmp_path, text) == []

    # the same DEF less one fill cell
    line = re.search(r"(?m)^\s*- (FILLER_\S+) (\S+) .*\n", text)
    dropped = next(component for component in components if component.name == line[1])
    row_name, (x, y, width) = next((name, extent) for name, extent in rows.items() if extent[1] == dropped.y)
    count = len(components)
    cut = text.replace(line[0], "").replace(f"COMPONENTS {count} ;", f"COMPONENTS {count - 1} ;")
    covered = width - macro_widths(units)[dropped.master]
    assert tcl_shortfalls(tmp_path, cut) == [f"{row_name} has {width} dbu and {covered} dbu of cells"]
