import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from otlibcheck.template import load_template
from studies.abutment import __main__ as study
from studies.abutment import references
from studies.abutment.cases import generate, load_definitions
from studies.abutment.geometry import Junction, StudyError
from studies.abutment.references import Marker
from studies.abutment.score import CLEAN, FLAGGED, drc_verdict, in_window, score

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "abutment"
TEMPLATE = ROOT / "template" / "otl12t.toml"
GDS = ROOT / "build" / "gds"


# definitions that cannot be read
def test_missing_definitions_fail(tmp_path, capsys):
    assert study.main(["--cases", str(tmp_path / "nowhere"), "--out", str(tmp_path / "out")]) == 1
    assert "cannot read the case definitions" in capsys.readouterr().err


def test_garbled_definitions_fail(tmp_path, capsys):
    assert study.main(["--cases", str(CASES / "garbled"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "garbled/families.toml" in error and "not TOML" in error


def test_family_without_its_distance_fails(tmp_path):
    text = (CASES / "small" / "families.toml").read_text().replace("violating = 0.165\n", "")
    (tmp_path / "families.toml").write_text(text)
    with pytest.raises(StudyError, match="family li1: a spacing family needs violating"):
        load_definitions(tmp_path, load_template(TEMPLATE))


def committed_text(old, new):
    text = (CASES / "families.toml").read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ('violating = { "poly.7" = 0.245, "poly.8" = 0.125, "licon.11" = 0.05 }',
     'violating = { "poly.7" = 0.245, "poly.8" = 0.125 }', "violating must give a length for each of the modes"),
    ('audit = ["poly.7", "poly.8", "licon.11"]', 'audit = ["poly.7", "poly.8"]', "audit does not name the mode licon.11"),
    ("spare = [0.3, 0.2]\n", "", "a gate family needs spare"),
    ("tongue = 0.86\n", "", "a nwell_tongue family needs tongue"),
    ("tongue = 0.86\n", "tongue = -0.86\n", "tongue must be a positive length"),
])
def test_garbled_gate_and_tongue_families_fail(tmp_path, old, new, message):
    (tmp_path / "families.toml").write_text(committed_text(old, new))
    with pytest.raises(StudyError, match=message):
        load_definitions(tmp_path, load_template(TEMPLATE))


def test_gate_cases_take_their_rules_in_turn():
    template = load_template(TEMPLATE)
    definitions = load_definitions(CASES, template)
    definitions.families = [family for family in definitions.families if family.name in ("gate", "ndiff_nwell")]
    cases = [case.as_dict() for case in generate(definitions, GDS, template)]
    gate = [case for case in cases if case["family"] == "gate"]
    assert [case["rule"] for case in gate[:6]] == ["poly.7", "poly.7", "poly.8", "poly.8", "licon.11", "licon.11"]
    assert [case["distance"] for case in gate[:6]] == [0.25, 0.245, 0.13, 0.125, 0.055, 0.05]
    assert all(case["judges"] == {"magic": [case["rule"]]} and case["audit"] == [case["rule"]] for case in gate)
    tongue = [case for case in cases if case["family"] == "ndiff_nwell"]
    assert {case["distance"] for case in tongue} == {0.34, 0.335}
    assert all(case["judges"] == {"magic": ["diff/tap.9"]} for case in tongue)
    # each tongue case adds an n+ diffusion to the edited cell and nwell to the other
    assert all(sorted((edit["slot"] == case["edited"], edit["layer"]) for edit in case["edits"])
               == [(False, "nwell"), (True, "diff")] for case in tongue)


# windows
JUNCTION = Junction(10.0, 20.0, 10.0, 24.08)


def marker(rule, left, bottom, right, top):
    return Marker("klayout", (rule,), rule, (left, bottom, right, top))


def test_window_edge():
    assert in_window(JUNCTION, (11.27, 21.0, 11.5, 21.2), 1.27)
    assert not in_window(JUNCTION, (11.275, 21.0, 11.5, 21.2), 1.27)
    assert in_window(JUNCTION, (8.5, 21.0, 8.73, 21.2), 1.27)
    assert not in_window(JUNCTION, (9.0, 25.351, 9.5, 25.6), 1.27)


def test_window_takes_either_order():
    case = SimpleNamespace(name="li1_001", kind="spacing", judges={"klayout": ["li.3"]})
    near, far = marker("li.3", 11.27, 21.0, 11.5, 21.2), marker("li.3", 11.28, 22.0, 11.5, 22.2)
    assert drc_verdict(case, "klayout", [near, far], JUNCTION, 1.27) == FLAGGED
    assert drc_verdict(case, "klayout", [far, near], JUNCTION, 1.27) == FLAGGED
    assert drc_verdict(case, "klayout", [far], JUNCTION, 1.27) == CLEAN
    other_rule = marker("m1.2", 10.0, 21.0, 10.1, 21.2)
    assert drc_verdict(case, "klayout", [other_rule, far], JUNCTION, 1.27) == CLEAN
    assert drc_verdict(case, "magic", [near], JUNCTION, 1.27) is None


# scoring
def test_score_by_hand():
    cases = [("a", "li.3"), ("b", "li.3"), ("c", "npc.2"), ("d", "lvtn.3a"), ("e", "poly.2")]
    verdicts = {
        "a": {"otlibcheck": FLAGGED, "magic": FLAGGED, "klayout": FLAGGED, "extraction": None},
        "b": {"otlibcheck": CLEAN, "magic": FLAGGED, "klayout": CLEAN, "extraction": None},
        "c": {"otlibcheck": FLAGGED, "magic": None, "klayout": FLAGGED, "extraction": None},
        "d": {"otlibcheck": FLAGGED, "magic": CLEAN, "klayout": None, "extraction": None},
        "e": {"otlibcheck": None, "magic": FLAGGED, "klayout": FLAGGED, "extraction": None},
    }
    table = score(cases, verdicts)

    magic = table["magic"]
    assert (magic["judged"], magic["agree"], magic["not_judged"], magic["not_audited"]) == (3, 1, 1, 1)
    assert magic["agreement"] == pytest.approx(1 / 3, rel=1e-12)
    assert magic["disagreements"] == [
        {"case": "b", "otlibcheck": CLEAN, "reference": FLAGGED, "rule": "li.3"},
        {"case": "d", "otlibcheck": FLAGGED, "reference": CLEAN, "rule": "lvtn.3a"},
    ]
    klayout = table["klayout"]
    assert (klayout["judged"], klayout["agree"], klayout["not_judged"], klayout["not_judged_cases"]) == (3, 3, 1, ["d"])
    assert klayout["agreement"] == 1.0 and klayout["disagreements"] == []
    extraction = table["extraction"]
    assert (extraction["judged"], extraction["not_judged"], extraction["agreement"]) == (0, 5, None)


def test_magic_rule_names():
    assert references.magic_rules("Local interconnect spacing < 0.17um (li.3)") == ("li.3",)
    text = "Distance from precision resistor to N+ diffusion < 0.525um (rpm.3 + rpm.6 + nsd.5a)"
    assert references.magic_rules(text) == ("rpm.3", "rpm.6", "nsd.5a")
    assert references.magic_rules("no rule named here") == ()


def test_deck_log_must_show_every_group():
    whole = "\n".join(references.KLAYOUT_SECTIONS) + "\n" + "\n".join(
        f"START: {group}\nEND: {group}" for group in references.KLAYOUT_GROUPS)
    references.check_klayout_log(whole, "klayout.log")
    with pytest.raises(StudyError, match="FEOL section"):
        references.check_klayout_log(whole.replace("FEOL section", ""), "klayout.log")
    with pytest.raises(StudyError, match=r"95/20 \(npc\)"):
        references.check_klayout_log(whole.replace("END: 95/20 (npc)", ""), "klayout.log")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(StudyError, match="magic is not on PATH"):
        references._tool("magic")


# generation
def test_generation_is_deterministic():
    template = load_template(TEMPLATE)
    definitions = load_definitions(CASES / "small", template)
    first = [case.as_dict() for case in generate(definitions, GDS, template)]
    second = [case.as_dict() for case in generate(definitions, GDS, template)]
    assert first == second
    assert [case["intent"] for case in first] == ["clean", "violating", "clean"]
    assert [case["distance"] for case in first[:2]] == [0.17, 0.165]


def test_committed_families_draw_about_two_hundred_cases():
    template = load_template(TEMPLATE)
    definitions = load_definitions(CASES, template)
    counts = [family.count for family in definitions.families]
    assert 200 <= sum(counts) <= 240
    drawn = [family for family in definitions.families if family.kind != "control"]
    assert all(family.count % 2 == 0 for family in drawn)


# one small array through Magic and the KLayout deck
def test_small_array(tmp_path):
    out = tmp_path / "run"
    assert study.main(["--cases", str(CASES / "small"), "--out", str(out)]) == 0
    report = json.loads((out / "report.json").read_text())
    verdicts = {case["name"]: case["verdicts"] for case in report["cases"]}
    assert verdicts["li1_001"] == {"otlibcheck": CLEAN, "magic": CLEAN, "klayout": CLEAN, "extraction": None}
    assert verdicts["li1_002"] == {"otlibcheck": FLAGGED, "magic": FLAGGED, "klayout": FLAGGED, "extraction": None}
    assert verdicts["control_001"] == {"otlibcheck": CLEAN, "magic": CLEAN, "klayout": CLEAN, "extraction": CLEAN}
    assert report["references"]["magic"]["agreement"] == 1.0
