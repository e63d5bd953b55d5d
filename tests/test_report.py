import json
import re

import klayout.rdb as rdb
import pytest

from otlibcheck.findings import Finding, NotApplicable
from otlibcheck.report import Audit, text, write_json, write_markers

CELLS = ["t__inv_1", "t__xor2_1", "t__tap_1"]


def finding(rule, measured=None, limit=None, cell="t__xor2_1", check="wells", place=(0.1, 0.2, 0.5, 0.8), **more):
    return Finding(cell, check, rule, f"{rule} probe", place=place, measured=measured, limit=limit, **more)


def audit(findings, declared=None, skipped=()):
    declared = {"wells": ("nwell_edge", "implant_edge"), "grid": None} if declared is None else declared
    return Audit("probe", "probe.toml", list(declared), CELLS, declared, findings, list(skipped))


def skip(rule, cell="t__inv_1", reason="runs on taps only"):
    return NotApplicable(cell, "wells", rule, reason)


def table(report):
    """{(cell, rule): [findings, worst, limit]} from the text table."""
    lines = report.split("\n\n")[1].splitlines()
    assert lines[0].split() == ["cell", "rule", "findings", "worst", "limit"]
    rows = {}
    for line in lines[1:]:
        words = re.split(r"\s{2,}", line)
        rows[words[0], words[1]] = words[2:]
    return rows


def test_row_for_every_cell_and_rule():
    report = text(audit([finding("nwell_edge", 0.185, 0.19)]))
    rows = table(report)
    # grid declares no rules and found nothing, so it keeps one row a cell
    assert sorted(rows) == sorted((cell, rule) for cell in CELLS for rule in ("wells.nwell_edge", "wells.implant_edge", "grid"))
    assert rows["t__xor2_1", "wells.nwell_edge"] == ["1", "0.185 um", "0.19 um"]
    assert rows["t__inv_1", "wells.nwell_edge"] == ["clean"]
    assert "note: check grid declares no RULES" in report
    assert report.splitlines()[-1] == "otlibcheck: 1 finding in 1 of 3 cells"


def test_columns_aligned():
    report = text(audit([finding("nwell_edge", 0.185, 0.19, cell="t__inv_1"), finding("implant_edge", 0.0123456, 0.0)]))
    header, *rows = report.split("\n\n")[1].splitlines()
    for word in ("rule", "findings", "worst", "limit"):
        start = header.index(word)
        assert all(row[start - 2:start] == "  " and row[start] != " " for row in rows if len(row) > start)


@pytest.mark.parametrize("values, limit, expected", [
    ((0.20, 0.10), 0.27, "0.1 um"),
    ((4.085, 4.1), 4.08, "4.1 um"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_findings(values, limit, expected, order):
    found = [finding("nwell_edge", value, limit) for value in values][::order]
    assert table(text(audit(found)))["t__xor2_1", "wells.nwell_edge"][:2] == ["2", expected]


def test_undeclared_rules_come_from_findings():
    report = text(audit([finding("offgrid", 0.0025, 0.0, check="grid", cell="t__tap_1")]))
    rows = table(report)
    assert rows["t__tap_1", "grid.offgrid"][0] == "1"
    assert rows["t__inv_1", "grid.offgrid"] == ["clean"]
    assert not any(rule == "grid" for _, rule in rows)


def test_findings_listed_one_a_line():
    found = [finding("nwell_edge", 0.185, 0.19, layer="nwell"), finding("implant_edge", place=None, cell="t__inv_1")]
    report = text(audit(found))
    lines = report.split("\n\n")[2].splitlines()
    assert lines[0] == "findings" and len(lines) == 3
    assert re.split(r"\s{2,}", lines[1]) == ["t__inv_1", "wells.implant_edge", "-", "-", "implant_edge probe"]
    assert re.split(r"\s{2,}", lines[2]) == ["t__xor2_1", "wells.nwell_edge", "nwell (0.1, 0.2; 0.5, 0.8)",
                                             "0.185 um vs 0.19 um", "nwell_edge probe"]


def test_clean_library():
    report = text(audit([]))
    assert "findings\n" not in report
    assert report.splitlines()[-1] == "otlibcheck: no findings in 3 cells"


def test_json_round_trip(tmp_path):
    found = [finding("nwell_edge", 0.20, 0.19), finding("nwell_edge", 0.25, 0.19),
             finding("implant_edge", place=(1.0, 2.0), cell="t__inv_1")]
    path = tmp_path / "audit.json"
    write_json(audit(found), path)
    data = json.loads(path.read_text())

    assert (data["library"], data["manifest"], data["checks"], data["cells"]) == ("probe", "probe.toml", ["wells", "grid"], CELLS)
    assert data["rules"] == {"wells": ["nwell_edge", "implant_edge"], "grid": []}
    assert sorted(map(json.dumps, data["findings"])) == sorted(json.dumps(item.as_dict()) for item in found)
    assert data["summary"]["t__xor2_1"]["wells.nwell_edge"] == {
        "findings": 2, "worst": {"measured": 0.25, "limit": 0.19, "unit": "um"}}
    assert data["summary"]["t__inv_1"]["wells.implant_edge"] == {"findings": 1, "worst": None}
    assert data["summary"]["t__tap_1"]["grid"] == {"findings": 0, "worst": None}


def test_marker_database(tmp_path):
    found = [finding("nwell_edge", 0.185, 0.19), finding("nwell_edge", 0.18, 0.19, cell="t__inv_1", place=(0.3, 0.4)),
             finding("implant_edge", place=None), finding("offgrid", 0.0025, 0.0, check="grid", cell="t__tap_1")]
    path = tmp_path / "audit.lyrdb"
    write_markers(audit(found), path)

    database = rdb.ReportDatabase()
    database.load(str(path))
    assert database.top_cell_name == "probe"
    assert database.num_items() == len(found)
    assert database.category_by_path("wells.nwell_edge").num_items() == 2
    assert database.category_by_path("wells.implant_edge").num_items() == 1
    assert database.category_by_path("grid.offgrid").num_items() == 1

    items = {}
    for item in database.each_item():
        category = database.category_by_id(item.category_id()).path()
        cell = database.cell_by_id(item.cell_id()).name()
        items[category, cell] = [value.to_s() for value in item.each_value()]
    assert items["wells.nwell_edge", "t__xor2_1"] == [
        "box: (0.1,0.2;0.5,0.8)", "text: 'nwell_edge probe'", "text: 'measured 0.185 um, limit 0.19 um'"]
    assert items["wells.nwell_edge", "t__inv_1"][0] == "box: (0.3,0.4;0.3,0.4)"
    assert items["wells.implant_edge", "t__xor2_1"] == ["text: 'implant_edge probe'"]


# rules that did not run on a cell
def test_not_applicable_row_reads_n_a_with_its_reason():
    report = text(audit([finding("nwell_edge", 0.185, 0.19)], skipped=[skip("implant_edge")]))
    lines = report.split("\n\n")[1].splitlines()
    assert lines[0].split() == ["cell", "rule", "findings", "worst", "limit", "note"]
    rows = {tuple(re.split(r"\s{2,}", line)[:2]): re.split(r"\s{2,}", line)[2:] for line in lines[1:]}
    assert rows["t__inv_1", "wells.implant_edge"] == ["n/a", "runs on taps only"]
    assert rows["t__xor2_1", "wells.implant_edge"] == ["clean"]
    assert rows["t__xor2_1", "wells.nwell_edge"] == ["1", "0.185 um", "0.19 um"]
    assert "otlibcheck: 1 row n/a, where" in report
    assert report.splitlines()[-1] == "otlibcheck: 1 finding in 1 of 3 cells"


def test_not_applicable_in_json(tmp_path):
    path = tmp_path / "audit.json"
    write_json(audit([], skipped=[skip("implant_edge"), skip("nwell_edge", cell="t__tap_1", reason="a tap")]), path)
    data = json.loads(path.read_text())
    assert data["summary"]["t__inv_1"]["wells.implant_edge"] == {
        "findings": 0, "worst": None, "not_applicable": "runs on taps only"}
    assert data["summary"]["t__inv_1"]["wells.nwell_edge"] == {"findings": 0, "worst": None}
    assert data["not_applicable"] == [
        {"cell": "t__inv_1", "check": "wells", "rule": "implant_edge", "reason": "runs on taps only"},
        {"cell": "t__tap_1", "check": "wells", "rule": "nwell_edge", "reason": "a tap"}]


def test_not_applicable_in_the_marker_database(tmp_path):
    path = tmp_path / "audit.lyrdb"
    write_markers(audit([finding("nwell_edge", 0.185, 0.19)], skipped=[skip("implant_edge")]), path)
    database = rdb.ReportDatabase()
    database.load(str(path))
    [item] = list(database.category_by_path("wells.implant_edge").each_item())
    assert database.cell_by_id(item.cell_id()).name() == "t__inv_1"
    assert [value.to_s() for value in item.each_value()] == ["text: 'n/a: runs on taps only'"]
    assert item.has_tag(database.tag_id("n/a"))
    assert database.category_by_path("wells.nwell_edge").num_items() == 1


def test_not_applicable_rule_with_findings_is_refused():
    with pytest.raises(ValueError, match="where it says the rule did not run"):
        audit([finding("implant_edge", cell="t__inv_1")], skipped=[skip("implant_edge")])


def test_two_reasons_for_one_row_are_refused():
    with pytest.raises(ValueError, match="two reasons"):
        audit([], skipped=[skip("implant_edge"), skip("implant_edge", reason="other")])
