import klayout.db as db
import pytest

from library.benches import fill_wells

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


def run(tmp_path, gds_folder):
    return fill_wells.main(["--gds", str(gds_folder), "--workdir", str(tmp_path / "run")])


def rows():
    _, _, found = fill_wells.read_config()
    return found


# built fills at every corner
def test_fills_pass(tmp_path, fills, ngspice, capsys):
    assert run(tmp_path, fills) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "fill_wells: PASS"
    assert out.count(" pass") == 12


def test_fill_without_nwell_fails(tmp_path, fills, ngspice, template, capsys):
    path = fills / "otl12t__fill_1.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.find_layer(*template.layer("nwell"))).clear()
    layout.write(str(path))
    assert run(tmp_path, fills) == 1
    out = capsys.readouterr().out
    assert "fill_1_capacitance below" in out
    assert "fill_2_capacitance below" not in out


# limits, each just passed
@pytest.mark.parametrize("row", rows(), ids=lambda row: row["name"])
@pytest.mark.parametrize("bound, step, verdict", [("max", 1e-3, "above"), ("min", -1e-3, "below")])
def test_just_past_a_limit(row, bound, step, verdict):
    edge = row[bound]
    assert fill_wells.judge({row["figure"]: edge}, [row])[0][2] == "pass"
    assert fill_wells.judge({row["figure"]: edge + step}, [row])[0][2] == verdict


def test_tiny_negative_leakage_passes():
    leakage = [row for row in rows() if row["unit"] == "fA"]
    assert leakage
    for row in leakage:
        assert fill_wells.judge({row["figure"]: -1e-6}, [row])[0][2] == "pass"


# ngspice against the extracted capacitors
def test_hand_sum_of_capacitors():
    parsed = fill_wells.parse_ext(EXT)
    assert fill_wells.hand_capacitance(parsed) == pytest.approx(0.008246 + 0.006153 + 0.099318 + 0.188496, rel=1e-4)


@pytest.mark.parametrize("ratio, caught", [(1.019, False), (1.021, True), (0.979, True), (2.0, True), (0.5, True)])
def test_hand_comparison(ratio, caught):
    hands = {"otl12t__fill_1": 0.3022, "otl12t__fill_2": 0.4682}
    figures = {"fill_1_cap": 0.3022 * ratio, "fill_2_cap": 0.4682}
    assert bool(fill_wells.hand_faults(figures, hands)) == caught


# netlist from the extraction
def test_wells_become_ports():
    netlist, faults = fill_wells.fill_netlist("otl12t__fill_1", fill_wells.parse_ext(EXT))
    assert faults == []
    assert ".subckt otl12t__fill_1 VGND VNB VPB VPWR" in netlist
    assert "VPB VNB 188.496e-18" in netlist


def test_nwell_tied_to_a_rail_is_a_fault():
    _, faults = fill_wells.fill_netlist("otl12t__fill_1", fill_wells.parse_ext(EXT + 'equiv "VPWR" "VPB"\n'))
    assert faults == ["otl12t__fill_1: VPB and VPWR are one node"]


def test_device_is_a_fault():
    text = EXT + 'device msubckt sky130_fd_pr__nfet_01v8 10 10 20 20 "VNB" "VPWR" 30 0 "VGND" 30 0 "VPWR" 30 0\n'
    _, faults = fill_wells.fill_netlist("otl12t__fill_1", fill_wells.parse_ext(text))
    assert faults == ["otl12t__fill_1: Magic's extraction holds 1 device lines, and a fill has none"]


def test_unnamed_nwell_is_a_fault():
    _, faults = fill_wells.fill_netlist("otl12t__fill_1", fill_wells.parse_ext(EXT.replace('"VPB"', '"a_n38_442#"')))
    assert faults == ["otl12t__fill_1: no node VPB, so the nwell label did not reach Magic's extraction"]


# bad input
def test_missing_gds(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "none") == 2
    assert "no such GDS" in capsys.readouterr().out


def test_missing_figure():
    row = rows()[0]
    assert fill_wells.judge({}, [row])[0][2] == "missing"


def test_garbled_ext():
    with pytest.raises(fill_wells.FillError, match="unparsed line"):
        fill_wells.parse_ext(EXT + "nonsense here\n", "probe.ext")
    with pytest.raises(fill_wells.FillError, match="garbled cap line"):
        fill_wells.parse_ext(EXT + 'cap "VPWR" "VGND" lots\n', "probe.ext")


def test_config_without_fill_rows(tmp_path):
    config = tmp_path / "otl12t.toml"
    config.write_text('[[bench]]\nname = "fill"\ndeck = "library/benches/fill.sp"\n')
    with pytest.raises(fill_wells.FillError, match="no \\[\\[spec\\]\\] row"):
        fill_wells.read_config(config)
