import shutil
from pathlib import Path

import pytest

from otlibcheck.findings import InputError
from otlibcheck.manifest import load_manifest, load_template
from otlibcheck.views import load_library, macro_facts

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "library" / "otl12t.toml"
TEMPLATE = ROOT / "template" / "otl12t.toml"


def manifest_text(**changes):
    entries = {
        "name": '"probe"',
        "template": f'"{TEMPLATE}"',
        "tech_lef": '"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"',
        "lef": f'["{ROOT}/build/lef/unit12t.lef", "{ROOT}/build/lef/{{cell}}.lef"]',
        "gds": f'"{ROOT}/build/gds/{{cell}}.gds"',
        "cells": '["otl12t__inv_1"]',
    } | changes
    return "[library]\n" + "".join(f"{key} = {value}\n" for key, value in entries.items() if value is not None)


def write(tmp_path, text):
    path = tmp_path / "probe.toml"
    path.write_text(text)
    return path


def test_our_manifest_loads():
    manifest = load_manifest(MANIFEST)
    assert manifest.name == "otl12t"
    assert len(manifest.gds) == len(manifest.cells) == 8
    assert manifest.lef[0].name == "unit12t.lef" and len(manifest.lef) == 9
    assert manifest.template.number("site.height") == 4.08


def test_paths_relative_to_manifest(tmp_path):
    (tmp_path / "views").mkdir()
    shutil.copy(ROOT / "build" / "gds" / "otl12t__inv_1.gds", tmp_path / "views")
    manifest = load_manifest(write(tmp_path, manifest_text(gds='"views/{cell}.gds"')))
    assert manifest.gds == [tmp_path / "views" / "otl12t__inv_1.gds"]


def test_single_file_for_many_cells(tmp_path):
    text = manifest_text(gds=f'"{ROOT}/build/gds/otl12t__inv_1.gds"', cells='["otl12t__inv_1", "otl12t__xor2_1"]')
    assert len(load_manifest(write(tmp_path, text)).gds) == 1


@pytest.mark.parametrize("changes, message", [
    ({"gds": '"/nonexistent/{cell}.gds"'}, "gds /nonexistent/otl12t__inv_1.gds does not exist"),
    ({"tech_lef": '"$NOKIT_ROOT/nokit.tlef"'}, "$NOKIT_ROOT is not set"),
    ({"template": '"/nonexistent/template.toml"'}, "does not exist"),
    ({"cells": "[]"}, "cells must be a list"),
    ({"cells": None}, "lacks cells"),
    ({"colour": '"red"'}, "unknown colour"),
    ({"lef": "3"}, "lef must be a path"),
    ({"gds": f'"{ROOT}/build/gds/nokit_*.gds"'}, "matches no file"),
])
def test_bad_manifest(tmp_path, changes, message):
    with pytest.raises(InputError, match=message.replace("$", r"\$")) as error:
        load_manifest(write(tmp_path, manifest_text(**changes)))
    assert error.value.path.endswith("probe.toml")


def test_manifest_not_toml(tmp_path):
    with pytest.raises(InputError, match="not TOML") as error:
        load_manifest(write(tmp_path, "[library\nname = 1\n"))
    assert error.value.line == 1


def test_missing_manifest(tmp_path):
    with pytest.raises(InputError, match="cannot read the manifest"):
        load_manifest(tmp_path / "absent.toml")


def test_template_key_named(tmp_path):
    text = TEMPLATE.read_text().replace("vertical_pitch = 0.46\n", "")
    path = tmp_path / "template.toml"
    path.write_text(text)
    template = load_template(path)
    with pytest.raises(InputError, match="no tracks.vertical_pitch") as error:
        template.number("tracks.vertical_pitch")
    assert error.value.path == str(path)


@pytest.mark.parametrize("value", ["0", "-0.46", '"wide"', "true"])
def test_template_number_refused(tmp_path, value):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE.read_text().replace("width = 0.46", f"width = {value}"))
    with pytest.raises(InputError, match="site.width must be a positive number"):
        load_template(path).number("site.width")


def test_template_layer_refused(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE.read_text().replace("li1 = [67, 20]", 'li1 = [67, "x"]'))
    with pytest.raises(InputError, match="layers.li1 must be"):
        load_template(path).layer("li1")


def test_macro_facts():
    text = "VERSION 5.7 ;\nMACRO a_1\n  SIZE 1.380 BY 4.080 ;\n  SITE unit12t ;\nEND a_1\nMACRO b_2\n  SIZE 0.46 BY 2.72 ;\nEND b_2\n"
    facts = macro_facts(text)
    assert facts["a_1"].site == "unit12t" and facts["a_1"].size == (1.38, 4.08) and facts["a_1"].line == 2
    assert facts["b_2"].site is None and facts["b_2"].line == 6


def test_library_views():
    library = load_library(MANIFEST)
    inv = library.cells["otl12t__inv_1"]
    assert inv.gds_boundary() == inv.lef_outline()
    assert sorted(inv.lef_pins("li1")) == sorted(inv.gds_pins("li1")[0]) == ["A", "VGND", "VPWR", "Y"]


def test_cell_missing_from_gds(tmp_path):
    text = manifest_text(gds=f'"{ROOT}/build/gds/otl12t__inv_1.gds"', cells='["otl12t__inv_1", "otl12t__xor2_1"]')
    with pytest.raises(InputError, match="no GDS of the manifest names cell otl12t__xor2_1"):
        load_library(write(tmp_path, text))


def test_macro_in_two_lefs(tmp_path):
    shutil.copy(ROOT / "build" / "lef" / "otl12t__inv_1.lef", tmp_path / "again.lef")
    text = manifest_text(lef=f'["{ROOT}/build/lef/{{cell}}.lef", "{tmp_path}/again.lef"]')
    with pytest.raises(InputError, match="macro otl12t__inv_1 is also in"):
        load_library(write(tmp_path, text))


@pytest.mark.parametrize("value, accepted", [("0", True), ("-0.005", False)])
def test_template_offset_may_be_zero(tmp_path, value, accepted):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE.read_text().replace("vertical_offset = 0.23", f"vertical_offset = {value}"))
    template = load_template(path)
    if accepted:
        assert template.number("tracks.vertical_offset", zero=True) == 0
    else:
        with pytest.raises(InputError, match="non-negative"):
            template.number("tracks.vertical_offset", zero=True)
    with pytest.raises(InputError, match="positive"):
        template.number("tracks.vertical_offset")


# nan and inf are TOML floats, refused where the template loads
@pytest.mark.parametrize("old, new, key", [
    ("height = 4.08\n", "height = nan\n", "site.height = nan"),
    ("height = 4.08\n", "height = +inf\n", "site.height = inf"),
    ("ptap_island = [0.38, 1.83]\n", "ptap_island = [0.38, -inf]\n", "wells.tap.ptap_island[1] = -inf"),
    ("landing_size = 0.17\n", "landing_size = 1e300\n", "pins.landing_size = 1e+300"),
    ("landing_size = 0.17\n", "landing_size = 1000000.005\n", "pins.landing_size = 1000000.005"),
])
def test_template_with_an_unusable_number(tmp_path, old, new, key):
    template = tmp_path / "template.toml"
    text = TEMPLATE.read_text()
    assert text.count(old) == 1
    template.write_text(text.replace(old, new))
    with pytest.raises(InputError) as caught:
        load_template(template)
    assert str(caught.value).startswith(f"{template}: ") and key in str(caught.value)


def test_non_finite_template_fails_the_audit(tmp_path, capsys):
    from otlibcheck.__main__ import main
    template = tmp_path / "template.toml"
    template.write_text(TEMPLATE.read_text().replace("height = 4.08\n", "height = nan\n"))
    assert main(["audit", str(write(tmp_path, manifest_text(template=f'"{template}"')))]) == 2
    error = capsys.readouterr().err
    assert str(template) in error and "site.height = nan" in error


# a LEF layer that no LEF defines
def lef_with(tmp_path, old, new):
    text = (ROOT / "build" / "lef" / "otl12t__inv_1.lef").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "otl12t__inv_1.lef"
    path.write_text(text.replace(old, new))
    line = text[:text.index(old)].count("\n") + 1 + old[:old.index("LAYER")].count("\n")
    return path, line


@pytest.mark.parametrize("old, new", [
    ("    PORT\n      LAYER li1 ;\n        RECT 0.145", "    PORT\n      LAYER li7 ;\n        RECT 0.145"),
    ("ANTENNAGATEAREA 0.247500 LAYER li1 ;", "ANTENNAGATEAREA 0.247500 LAYER li7 ;"),
    # LEF lets a statement run over lines
    ("ANTENNAGATEAREA 0.247500 LAYER li1 ;", "ANTENNAGATEAREA 0.247500 LAYER\n      li7 ;"),
    ("    PORT\n      LAYER li1 ;\n        RECT 0.145", "    PORT\n      LAYER li7\n      ;\n        RECT 0.145"),
])
def test_lef_layer_that_is_not_defined(tmp_path, capsys, old, new):
    from otlibcheck.__main__ import main
    lef, line = lef_with(tmp_path, old, new)
    manifest = write(tmp_path, manifest_text(lef=f'["{ROOT}/build/lef/unit12t.lef", "{lef}"]'))
    assert main(["audit", str(manifest)]) == 2
    assert f"{lef}:{line}: macro otl12t__inv_1 uses LAYER li7" in capsys.readouterr().err


def test_lef_layer_defined_in_a_manifest_lef(tmp_path):
    lef, _ = lef_with(tmp_path, "    PORT\n      LAYER li1 ;\n        RECT 0.145", "    PORT\n      LAYER li7 ;\n        RECT 0.145")
    extra = tmp_path / "li7.lef"
    extra.write_text("VERSION 5.7 ;\nLAYER li7\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n  PITCH 0.46 ;\n"
                     "  WIDTH 0.17 ;\nEND li7\n\nEND LIBRARY\n")
    library = load_library(write(tmp_path, manifest_text(lef=f'["{extra}", "{ROOT}/build/lef/unit12t.lef", "{lef}"]')))
    assert "A" in library.cells["otl12t__inv_1"].lef_pins("li7")


def test_template_number_at_the_largest_loads(tmp_path):
    template = tmp_path / "template.toml"
    template.write_text(TEMPLATE.read_text().replace("landing_size = 0.17\n", "landing_size = 1000000.0\n"))
    assert load_template(template).number("pins.landing_size") == 1e6
