import json
import shutil
from pathlib import Path

import pytest

from otlibcheck.template import load_template
from studies.abutment.geometry import StudyError
from studies.pin_access import __main__ as study
from studies.pin_access import router
from otlibcheck.checks import lef_gds
from otlibcheck.views import load_library
from studies.definitions import CaseError
from studies.pin_access.block import write_manifest
from studies.pin_access.cases import Generator, generate, load_definitions, write_cells
from studies.pin_access.score import CLEAN, FLAGGED, agreement

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"
TEMPLATE = ROOT / "template" / "otl12t.toml"
GDS, LEF = ROOT / "build" / "gds", ROOT / "build" / "lef"


# inputs that cannot be read
def test_missing_definitions_fail(tmp_path, capsys):
    assert study.main(["--cases", str(tmp_path / "nowhere"), "--out", str(tmp_path / "out")]) == 1
    assert "cannot read the case definitions" in capsys.readouterr().err


def test_garbled_definitions_fail(tmp_path, capsys):
    assert study.main(["--cases", str(CASES / "garbled"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "garbled/families.toml" in error and "not TOML" in error


def test_failing_openroad_run_fails(tmp_path, capsys):
    script = tmp_path / "broken.tcl"
    script.write_text('puts stderr "deliberate failure of a test script"\nexit 3\n')
    arguments = ["--cases", str(CASES / "small"), "--out", str(tmp_path / "out"), "--script", str(script)]
    assert study.main(arguments) == 1
    error = capsys.readouterr().err
    assert "OpenROAD failed with exit status 3" in error and "deliberate failure" in error


def test_missing_lef_fails(tmp_path, capsys):
    lef = tmp_path / "lef"
    shutil.copytree(LEF, lef)
    (lef / "otl12t__tap_1.lef").unlink()
    arguments = ["--cases", str(CASES / "small"), "--out", str(tmp_path / "out"), "--lef", str(lef)]
    assert study.main(arguments) == 1
    assert "otl12t__tap_1.lef is missing" in capsys.readouterr().err


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(StudyError, match="openroad is not on PATH"):
        router._tool()


# reports
def test_marker_report(tmp_path):
    report = tmp_path / "route_drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net:pa_001_A net:pa_002_Y\n"
                      "\tbbox = (14.1150, 6.1750) - (14.1750, 6.4050) on Layer met1\n")
    [marker] = router.read_markers(report, 1)
    assert (marker.kind, marker.sources, marker.layer) == ("Short", ("net:pa_001_A", "net:pa_002_Y"), "met1")
    assert marker.box == (14.115, 6.175, 14.175, 6.405)
    with pytest.raises(StudyError, match="holds 1 markers, and the router counted 2"):
        router.read_markers(report, 2)
    report.write_text("violation type: Short\n\tbbox = (14.1150, 6.1750) - on Layer met1\n")
    with pytest.raises(StudyError, match="cannot read the line"):
        router.read_markers(report, 1)


# scoring
def test_score_by_hand():
    pins = [("pa_001", "A"), ("pa_001", "Y"), ("pa_002", "B"), ("pa_003", "Y"), ("pa_004", "HI")]
    verdicts = {
        ("pa_001", "A"): {"otlibcheck": (FLAGGED, "no landing"), "router": (FLAGGED, "DRT-0073")},
        ("pa_001", "Y"): {"otlibcheck": (FLAGGED, "pad near the rail"), "router": (CLEAN, "routed")},
        ("pa_002", "B"): {"otlibcheck": (CLEAN, "a legal landing"), "router": (FLAGGED, "DRT-0073")},
        ("pa_003", "Y"): {"otlibcheck": (CLEAN, "a legal landing"), "router": (None, "open net")},
        ("pa_004", "HI"): {"otlibcheck": (None, "not run"), "router": (CLEAN, "routed")},
    }
    table = agreement(pins, verdicts)
    assert (table["judged"], table["agree"]) == (3, 1)
    assert table["agreement"] == pytest.approx(1 / 3, rel=1e-12)
    assert table["not_judged"] == [{"case": "pa_003", "pin": "Y", "reason": "open net"}]
    assert table["not_audited"] == [{"case": "pa_004", "pin": "HI", "reason": "not run"}]
    assert table["disagreements"] == [
        {"case": "pa_001", "pin": "Y", "otlibcheck": FLAGGED, "router": CLEAN,
         "otlibcheck_reason": "pad near the rail", "router_reason": "routed"},
        {"case": "pa_002", "pin": "B", "otlibcheck": CLEAN, "router": FLAGGED,
         "otlibcheck_reason": "a legal landing", "router_reason": "DRT-0073"},
    ]
    assert agreement([], verdicts)["agreement"] is None


# generation
def test_generation_is_deterministic():
    template = load_template(TEMPLATE)
    definitions = load_definitions(CASES / "small")
    first = [case.as_dict() for case in generate(definitions, GDS, LEF, template)]
    second = [case.as_dict() for case in generate(definitions, GDS, LEF, template)]
    assert first == second
    assert [case["intent"] for case in first] == ["clean", "violating"] * 3
    assert [case["value"] for case in first] == [0.17, 0.165, 0.14, 0.135, 0.14, 0.135]
    assert [case["layer"] for case in first] == ["li1"] * 4 + ["met1"] * 2


def test_strap_family_needs_the_via_rules(tmp_path):
    text = (CASES / "small" / "families.toml").read_text()
    assert text.count("via = 0.15\n") == 1
    (tmp_path / "families.toml").write_text(text.replace("via = 0.15\n", ""))
    with pytest.raises(CaseError, match="family met1_strap needs \\[rules\\] via and via_met1_enclosure"):
        load_definitions(tmp_path)


def test_strap_cells_keep_their_views_equal(tmp_path):
    # each width of the committed family, clean and violating, drawn and audited by lef_gds
    text = (CASES / "families.toml").read_text()
    assert text.count("count = 20\nseed = 3108\n") == 1
    (tmp_path / "families.toml").write_text(text.replace("count = 20\nseed = 3108\n", "count = 4\nseed = 3108\n"))
    definitions = load_definitions(tmp_path)
    definitions.families = [family for family in definitions.families if family.kind == "strap"]
    generator = Generator(definitions, GDS, LEF, load_template(TEMPLATE))
    cases = generator.cases()
    assert [case.intent for case in cases] == ["clean", "violating"] * 2
    assert [round(case.shapes[0][3] - case.shapes[0][1], 3) for case in cases] == [0.14, 0.14, 0.265, 0.265]
    write_cells(cases, generator.cells, tmp_path / "cells")
    manifest = write_manifest(cases, TEMPLATE, study.kit_tech_lef(), LEF, tmp_path / "cells", tmp_path)
    library = load_library(manifest)
    assert lef_gds.run(library) == []
    for case in cases:
        lef = (tmp_path / "cells" / f"{case.name}.lef").read_text()
        block = lef[lef.index(f"  PIN {case.pin}\n"):lef.index(f"  END {case.pin}\n")]
        port = block[block.index("    PORT\n"):]
        assert "LAYER met1 ;" in port and "LAYER li1 ;" not in port
        nets, unlabelled, clashes = library.cells[case.name].gds_pins("met1")
        assert case.pin in nets and (unlabelled.is_empty(), clashes) == (True, [])


def test_committed_families_draw_about_two_hundred_cases():
    definitions = load_definitions(CASES)
    counts = [family.count for family in definitions.families]
    assert 190 <= sum(counts) <= 220 and all(count % 2 == 0 for count in counts)


# one small block through OpenROAD
def test_small_block(tmp_path):
    out = tmp_path / "run"
    assert study.main(["--cases", str(CASES / "small"), "--out", str(out)]) == 0
    report = json.loads((out / "report.json").read_text())
    edited = {case["name"]: case["pins"][case["pin"]] for case in report["cases"]}
    assert [edited[name]["router"]["verdict"] for name in sorted(edited)] == [CLEAN, FLAGGED] * 3
    assert edited["pa_002"]["router"]["reason"] == "no access point (DRT-0073)"
    assert all(pin["otlibcheck"]["verdict"] in (CLEAN, FLAGGED) for case in report["cases"]
               for pin in case["pins"].values())
