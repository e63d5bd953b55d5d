import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from library import extract_wells, spice
from library.char import corners

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "otl12t.toml").read_text())

EXT = """port "VGND" 2 0 -17 92 17 li
port "VPWR" 3 0 799 92 833 li
node "VGND" 35 117.575 0 -48 m1 0 0
node "VPWR" 35 99.3177 0 768 m1 0 0
node "VPB" 2115 188.496 -38 442 nw 0 0
substrate "VNB" 0 0 -1073741817 -1073741817 space 0 0
cap "VGND" "VPB" 6.15257
cap "VPWR" "VPB" 24.4101
cap "VPWR" "VGND" 8.24616
"""


@pytest.fixture
def fills(build_cell):
    gds_path, _ = build_cell("fill_1")
    build_cell("fill_2")
    return gds_path.parent


def run(tmp_path, gds_folder, *cells):
    return extract_wells.main(["--gds", str(gds_folder), "--out", str(tmp_path / "out"), "--workdir", str(tmp_path / "run"),
                               *cells])


def row(name):
    [found] = [entry for entry in CONFIG["spec"] if entry["name"] == name]
    return found


# built fills
def test_fills_are_written_with_their_wells_as_ports(tmp_path, fills, capsys):
    assert run(tmp_path, fills) == 0
    for cell in ("otl12t__fill_1", "otl12t__fill_2"):
        text = (tmp_path / "out" / f"{cell}.spice").read_text()
        assert f".subckt {cell} VGND VNB VPB VPWR" in text
    assert capsys.readouterr().out.count("extract_wells: wrote") == 2


def test_fill_without_nwell_falls_below_its_row(tmp_path, fills, template):
    # the tied figure of a good fill_1 lies inside its row, and with its nwell cleared it falls below the least
    least = row("fill_1_capacitance")["min"]
    _, good = extract_wells.extract("otl12t__fill_1", fills, tmp_path / "good", tmp_path / "run")
    path = fills / "otl12t__fill_1.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.find_layer(*template.layer("nwell"))).clear()
    layout.write(str(path))
    _, bare = extract_wells.extract("otl12t__fill_1", fills, tmp_path / "bare", tmp_path / "run")
    assert bare < least <= good


def test_tied_capacitance_by_ngspice(tmp_path, fills, ngspice):
    # the fill_1 bench at tt on our netlist, against the sum of its capacitors between the tied sides
    netlist, hand = extract_wells.extract("otl12t__fill_1", fills, tmp_path / "out", tmp_path / "run")
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.load_corners()[0]))
    deck = (ROOT / "library" / "benches" / "fill_1.sp").read_text().replace("{vdd}", "1.8").splitlines()
    run_deck = tmp_path / "run.sp"
    run_deck.write_text("\n".join([deck[0], f'.include "{header}"', f'.include "{netlist}"', *deck[1:]]) + "\n")
    log = spice.run(run_deck, tmp_path / "run.log", tmp_path, 5)
    capacitance = float(re.search(r"^capacitance\s*=\s*(\S+)", log, re.M)[1])
    print(f"\nfill_1 tied capacitance: ngspice {capacitance:.4f} fF, capacitors {hand:.4f} fF")
    assert capacitance == pytest.approx(hand, rel=0.02)
    assert hand == pytest.approx(0.302, rel=0.05)


# ngspice against the extracted capacitors
def test_hand_sum_of_capacitors():
    parsed = extract_wells.parse_ext(EXT)
    assert extract_wells.hand_capacitance(parsed) == pytest.approx(0.008246 + 0.006153 + 0.099318 + 0.188496, rel=1e-4)


# netlist from the extraction
def test_wells_become_ports():
    netlist, faults = extract_wells.fill_netlist("otl12t__fill_1", extract_wells.parse_ext(EXT))
    assert faults == []
    assert ".subckt otl12t__fill_1 VGND VNB VPB VPWR" in netlist
    assert "VPB VNB 188.496e-18" in netlist


def test_nwell_tied_to_a_rail_is_a_fault():
    _, faults = extract_wells.fill_netlist("otl12t__fill_1", extract_wells.parse_ext(EXT + 'equiv "VPWR" "VPB"\n'))
    assert faults == ["otl12t__fill_1: VPB and VPWR are one node"]


def test_device_is_a_fault():
    text = EXT + 'device msubckt sky130_fd_pr__nfet_01v8 10 10 20 20 "VNB" "VPWR" 30 0 "VGND" 30 0 "VPWR" 30 0\n'
    _, faults = extract_wells.fill_netlist("otl12t__fill_1", extract_wells.parse_ext(text))
    assert faults == ["otl12t__fill_1: Magic's extraction holds 1 device lines, and a fill has none"]


def test_unnamed_nwell_is_a_fault():
    _, faults = extract_wells.fill_netlist("otl12t__fill_1", extract_wells.parse_ext(EXT.replace('"VPB"', '"a_n38_442#"')))
    assert faults == ["otl12t__fill_1: no node VPB, so the nwell label did not reach Magic's extraction"]


# bad input
def test_missing_gds(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "none", "otl12t__fill_1") == 1
    assert "no such GDS" in capsys.readouterr().err


def test_garbled_ext():
    with pytest.raises(extract_wells.FillError, match="unparsed line"):
        extract_wells.parse_ext(EXT + "nonsense here\n", "probe.ext")
    with pytest.raises(extract_wells.FillError, match="garbled cap line"):
        extract_wells.parse_ext(EXT + 'cap "VPWR" "VGND" lots\n', "probe.ext")


def test_inner_node_stops_the_hand_sum():
    with pytest.raises(extract_wells.FillError, match="inner node"):
        extract_wells.hand_capacitance(extract_wells.parse_ext(EXT + 'node "a_1_1#" 1 2.0 0 0 li 0 0\ncap "VPWR" "a_1_1#" 3.0\n'))
