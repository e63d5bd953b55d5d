"""OpenROAD's check_antennas on the routed block reads our LEF antenna areas."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEF = ROOT / "build" / "block" / "6_final.def"
LEFS = ROOT / "build" / "lef"
SHRINK = 1e-4


def tech_lef():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    if not path.is_file():
        pytest.fail(f"no technology LEF at {path}")
    return path


def shrunk(text):
    """Every gate area cut to SHRINK of itself, so the routed wires overload the gates."""
    found = re.sub(r"(ANTENNAGATEAREA\s+)(\S+)", lambda match: f"{match[1]}{float(match[2]) * SHRINK:.8f}", text)
    assert found != text, "the LEF holds no ANTENNAGATEAREA"
    return found


def violations(folder, cell_lefs):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not installed")
    if not DEF.is_file():
        pytest.fail(f"no routed block at {DEF}; run make block")
    script = folder / "antennas.tcl"
    lines = [f"read_lef {tech_lef()}", f"read_lef {LEFS / 'unit12t.lef'}", *(f"read_lef {lef}" for lef in cell_lefs),
             f"read_def {DEF}", 'puts "antenna violations [check_antennas]"']
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True, cwd=folder,
                          stdin=subprocess.DEVNULL)
    found = re.findall(r"(?m)^antenna violations (\d+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return int(found[0])


def cell_lefs():
    found = sorted(LEFS.glob("otl12t__*.lef"))
    if not found:
        pytest.fail(f"no cell LEF in {LEFS}; run make cells")
    return found


def test_routed_block_has_no_antenna_violation(tmp_path):
    assert violations(tmp_path, cell_lefs()) == 0


def test_check_sees_our_gate_areas(tmp_path):
    # with the gates a ten-thousandth of their size, every routed input must fail
    lefs = []
    for lef in cell_lefs():
        copy = tmp_path / lef.name
        text = lef.read_text()
        copy.write_text(shrunk(text) if "ANTENNAGATEAREA" in text else text)
        lefs.append(copy)
    assert violations(tmp_path, lefs) > 0
