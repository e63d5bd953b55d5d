import os
from pathlib import Path

import pytest

from library import area, registry
from otlibcheck.views import macro_facts

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "cells.rst"

LEF = """MACRO probe_2
  CLASS CORE ;
  SIZE 0.920 BY 4.080 ;
  SITE unit12t ;
END probe_2
"""

SPICE = """.subckt probe_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR0 Y VGND sky130_fd_pr__res_generic_po w=0.48 l=0.045
.ends
"""


def test_macro_reads_size_and_sites():
    assert area.macro(macro_facts(LEF), "probe_2", "probe.lef", area.site_widths()) == (0.92, 4.08, 2)


@pytest.mark.parametrize("text, message", [
    ("", "has no MACRO probe_2"),
    (LEF.replace("  SIZE 0.920 BY 4.080 ;\n", ""), "has no readable SIZE"),
    (LEF.replace("  SITE unit12t ;\n", ""), "has no SITE"),
    (LEF.replace("0.920", "0.92a"), "has no readable SIZE"),
    (LEF.replace("0.920", "0.925"), "not whole unit12t sites"),
    (LEF.replace("unit12t", "nokit"), "site nokit"),
])
def test_macro_refuses(text, message):
    with pytest.raises(area.AreaError, match=message):
        area.macro(macro_facts(text), "probe_2", "probe.lef", area.site_widths())


def test_site_widths_of_both_templates():
    assert area.site_widths() == {"unit12t": 0.46, "unithd": 0.46}


def test_garbled_template_fails(tmp_path):
    (tmp_path / "template.toml").write_text("[site]\nname = \"unit12t\"\n")
    with pytest.raises(area.AreaError, match="can't read the site"):
        area.site_widths([tmp_path / "template.toml"])


def test_devices_counts_multipliers_and_passes_over_resistors():
    assert area.devices(SPICE, "probe_2", "probe.spice") == 3


@pytest.mark.parametrize("text, message", [
    (SPICE.replace("probe_2", "probe_3"), "has no subcircuit probe_2"),
    (SPICE.replace("XR0 Y VGND sky130_fd_pr__res_generic_po", "C0 Y VGND"), "not a transistor"),
    (SPICE.replace("m=2", "m=two"), "m = two"),
])
def test_devices_refuses(text, message):
    with pytest.raises(area.AreaError, match=message):
        area.devices(text, "probe_2", "probe.spice")


@pytest.fixture
def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return os.environ["PDK_ROOT"]


def test_xor2_against_a_hand_calculation(pdk_root):
    # 13 sites of 0.46 um on a 4.08 um row against 7 sites on the kit's 2.72 um row
    [(_, mine, theirs, ratio)] = area.rows([registry.find("xor2_1")], ROOT / "lef", pdk_root)
    assert mine.area == pytest.approx(13 * 0.46 * 4.08, abs=1e-9)
    assert theirs.area == pytest.approx(3.22 * 2.72, abs=1e-9)
    assert ratio == pytest.approx(24.3984 / 8.7584, rel=1e-6)
    assert (mine.devices, theirs.devices) == (11, 10)


def test_missing_lef_fails(tmp_path, pdk_root):
    with pytest.raises(area.AreaError, match="can't read"):
        area.rows([registry.find("inv_1")], tmp_path, pdk_root)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(area.AreaError, match="can't read"):
        area.rows([registry.find("inv_1")], ROOT / "lef", tmp_path)


def test_the_document_holds_the_generated_table(pdk_root, capsys):
    assert area.main(["--rst"]) == 0
    assert capsys.readouterr().out.strip() in DOC.read_text()
