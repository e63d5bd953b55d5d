import pytest

from conftest import TEMPLATE
from otlibcheck.template import TemplateError, load_template


def variant(tmp_path, *edits):
    """Copy the shipped template with each (old, new) line swapped once."""
    text = TEMPLATE.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "otl12t.toml"
    path.write_text(text)
    return path


def refused(path, match):
    with pytest.raises(TemplateError, match=match) as caught:
        load_template(path)
    assert str(path) in str(caught.value)
    assert caught.value.path == path


def test_shipped_template_loads(template):
    assert template["site"]["name"] == "unit12t"
    assert template.site_width == 0.46
    assert template.row_height == 4.08
    assert template.track_y(10) == 3.57
    assert template.track_x(2) == 1.15


# file level
def test_missing_file(tmp_path):
    refused(tmp_path / "absent.toml", "cannot read")


def test_garbled_file(tmp_path):
    path = tmp_path / "otl12t.toml"
    path.write_text("library = [otl12t\nsite = \n")
    refused(path, "not valid TOML")


def test_missing_key(tmp_path):
    refused(variant(tmp_path, ('symmetry = "Y"\n', "")), r"missing key \[site\] symmetry")


# manufacturing grid
def test_site_width_off_grid(tmp_path):
    refused(variant(tmp_path, ("width = 0.46\n", "width = 0.462\n")), "off the 0.005 um manufacturing grid")


def test_site_width_on_grid(tmp_path):
    # 0.465 clears the grid check and stops at the track pitch. A whole
    # 0.465 site cannot load, because its mid-site track would sit off grid.
    refused(variant(tmp_path, ("width = 0.46\n", "width = 0.465\n")), "vertical_pitch must equal")


def test_wider_site_on_grid_loads(tmp_path):
    path = variant(tmp_path,
                   ("width = 0.46\n", "width = 0.47\n"),
                   ("vertical_pitch = 0.46\n", "vertical_pitch = 0.47\n"),
                   ("vertical_offset = 0.23\n", "vertical_offset = 0.235\n"),
                   ("pitch = 28.52\n", "pitch = 29.14\n"))
    assert load_template(path).site_width == 0.47


# edge margins
def test_poly_margin_under_half_spacing(tmp_path):
    refused(variant(tmp_path, ("poly = 0.105\n", "poly = 0.100\n")), "edge_margin.poly = 0.1 is under half")


def test_poly_margin_at_half_spacing(template):
    assert template.margin("poly") == 0.105


# latch-up reach
def test_tap_pitch_past_reach(tmp_path):
    path = variant(tmp_path, ("pitch_sites = 62\n", "pitch_sites = 66\n"),
                   ("pitch = 28.52\n", "pitch = 30.36\n"))
    refused(path, "latch-up reach")


def test_tap_pitch_inside_reach(tmp_path):
    path = variant(tmp_path, ("pitch_sites = 62\n", "pitch_sites = 65\n"),
                   ("pitch = 28.52\n", "pitch = 29.9\n"))
    assert load_template(path)["taps"]["pitch"] / 2 == pytest.approx(14.95)


# nwell width
def test_nwell_under_least_width(tmp_path):
    refused(variant(tmp_path, ("y_w = 2.21\n", "y_w = 3.245\n")), "nwell narrower than 0.84 um")


def test_nwell_at_least_width(tmp_path):
    # An ntap island needs 0.38 um on each side and 0.38 um of its own, so
    # a 0.84 um nwell must clear the width check and stop at the island.
    refused(variant(tmp_path, ("y_w = 2.21\n", "y_w = 3.24\n")), "ntap_island")


# tap implant islands
@pytest.mark.parametrize("old, new", [
    ("ptap_island = [0.38, 1.83]", "ptap_island = [0.38, 1.835]"),
    ("ntap_island = [2.59, 3.70]", "ntap_island = [2.585, 3.70]"),
])
def test_tap_island_near_y_w(tmp_path, old, new):
    refused(variant(tmp_path, (old, new)), "keeps less than 0.38 um from y_w")


def test_tap_island_at_implant_rule(template):
    y_w = template.y_w
    assert y_w - template["wells"]["tap"]["ptap_island"][1] == pytest.approx(0.38)
    assert template["wells"]["tap"]["ntap_island"][0] - y_w == pytest.approx(0.38)


# lvtn.3b along a diffusion, as Magic measures it
def test_lvt_gate_distance_under_kit_rule(tmp_path):
    path = variant(tmp_path, ("gate_distance_along_diffusion = 0.415\n", "gate_distance_along_diffusion = 0.41\n"))
    refused(path, r"lvtn.gate_distance_along_diffusion = 0.41 is under the kit's 0.415")


def test_lvt_gate_distance_at_kit_rule(template):
    assert template["lvtn"]["gate_distance_along_diffusion"] == 0.415


# nan and inf are TOML floats
@pytest.mark.parametrize("old, new, key", [
    ("height = 4.08\n", "height = nan\n", "site.height"),
    ("y_w = 2.21\n", "y_w = inf\n", "wells.y_w"),
    ("ptap_island = [0.38, 1.83]\n", "ptap_island = [0.38, -inf]\n", r"wells.tap.ptap_island\[1\]"),
    ("nwell_side_overhang = 0.19\n", "nwell_side_overhang = 1e300\n", "wells.nwell_side_overhang"),
    ("pitch_sites = 62\n", "pitch_sites = 1_000_001\n", "taps.pitch_sites"),
])
def test_non_finite_length(tmp_path, old, new, key):
    refused(variant(tmp_path, (old, new)), f"{key} = .* is not a finite number within 1e\\+06")
