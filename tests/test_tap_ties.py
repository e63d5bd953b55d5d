import klayout.db as db
import pytest

from library.benches import tap_ties

TAP = "otl12t__tap_1"


def without_licon(source, target, template, keep_above):
    """Copy of the tap with one tie's licon taken out."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(TAP)
    index = layout.find_layer(*template.layer("licon"))
    y_w = round(template.y_w / layout.dbu)
    for shape in list(cell.shapes(index).each()):
        above = shape.bbox().bottom > y_w
        if above != keep_above:
            cell.shapes(index).erase(shape)
    layout.write(str(target))
    return target


@pytest.fixture
def tap_gds(build_cell):
    gds_path, _ = build_cell("tap_1")
    return gds_path


def run(tmp_path, gds, cell=TAP):
    return tap_ties.main(["--gds", str(gds), "--cell", cell, "--workdir", str(tmp_path / "run")])


# built tap
def test_tap_ties_pass(tmp_path, tap_gds, capsys):
    assert run(tmp_path, tap_gds) == 0
    assert "PASS" in capsys.readouterr().out


def test_cell_without_taps_fails(tmp_path, build_cell, capsys):
    gds_path, _ = build_cell("inv_1")
    assert run(tmp_path, gds_path, "otl12t__inv_1") == 1
    out = capsys.readouterr().out
    assert "VPB is not on the VPWR node" in out
    assert "VNB is not on the VGND node" in out


# one tie cut, each way
@pytest.mark.parametrize("keep_above, broken, intact", [
    (False, "VPB", "VNB"),
    (True, "VNB", "VPB"),
])
def test_one_tie_cut(tmp_path, tap_gds, template, capsys, keep_above, broken, intact):
    gds = without_licon(tap_gds, tmp_path / "cut.gds", template, keep_above)
    assert run(tmp_path, gds) == 1
    out = capsys.readouterr().out
    assert f"{broken} is not on" in out
    assert f"{intact} is not on" not in out


# bad input
def test_missing_gds(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "none.gds") == 2
    assert "no such GDS" in capsys.readouterr().out


def test_garbled_ext():
    with pytest.raises(tap_ties.TieError, match="unparsed line"):
        tap_ties.parse_ext('port "VPWR" 3 0 0 1 1 li\nnonsense here\n', "probe.ext")


def test_short_between_rails():
    text = 'port "VPWR" 1\nport "VGND" 2\nequiv "VPWR" "VPB"\nequiv "VGND" "VNB"\nmerge "VPWR" "VGND"\n'
    assert tap_ties.judge(text) == ["VPWR and VGND are one node"]


def test_ties_from_equiv_lines():
    text = 'node "VPWR" 1\nequiv "VPWR" "VPB"\nsubstrate "VGND" 0\nequiv "VGND" "VNB"\n'
    assert tap_ties.judge(text) == []
