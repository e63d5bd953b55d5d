"""Audit reports: a text table per cell and rule, JSON, and a KLayout marker database."""

import json
from dataclasses import dataclass, field

import klayout.db as db
import klayout.rdb as rdb


@dataclass
class Audit:
    """What one audit ran and found. declared maps each check to its RULES, or to None where it has none,
    and not_applicable holds the rules that a check did not run on a cell."""

    library: str
    manifest: str
    checks: list
    cells: list
    declared: dict
    findings: list
    not_applicable: list = field(default_factory=list)

    def __post_init__(self):
        # a rule that a check reports but does not declare still gets its rows
        records = list(self.findings) + list(self.not_applicable)
        self.checks = list(dict.fromkeys(list(self.checks) + [record.check for record in records]))
        self.rules = {check: list(self.declared.get(check) or []) for check in self.checks}
        for record in records:
            if record.rule not in self.rules[record.check]:
                self.rules[record.check].append(record.rule)
        self.undeclared = [check for check in self.checks if self.declared.get(check) is None]
        self.skipped = {}
        for record in self.not_applicable:
            key = (record.cell, record.check, record.rule)
            if key in self.skipped and self.skipped[key].reason != record.reason:
                raise ValueError(f"check {record.check} gives rule {record.rule} two reasons for not running "
                                 f"on {record.cell}")
            self.skipped[key] = record
        for finding in self.findings:
            if (finding.cell, finding.check, finding.rule) in self.skipped:
                raise ValueError(f"check {finding.check} reports findings of rule {finding.rule} on {finding.cell}, "
                                 f"where it says the rule did not run")

    def rows(self):
        """[(cell, label, findings, NotApplicable or None)] for each cell and each check.rule, in manifest and
        check order."""
        cells = list(dict.fromkeys(self.cells + [record.cell for record in self.findings + self.not_applicable]))
        grouped = {}
        for finding in self.findings:
            grouped.setdefault((finding.cell, finding.check, finding.rule), []).append(finding)
        rows = []
        for cell in cells:
            for check in self.checks:
                # a check with no rules at all still gets its row, so that every cell is listed
                for rule in self.rules[check] or [None]:
                    rows.append((cell, label(check, rule), grouped.get((cell, check, rule), []),
                                 self.skipped.get((cell, check, rule))))
        return rows

    def ordered_findings(self):
        return [finding for _, _, found, _ in self.rows() for finding in found]


def label(check, rule):
    return check if rule is None else f"{check}.{rule}"


def place_of(place):
    """A place as (x, y) or (x1, y1, x2, y2) in um; a box may also come as two points."""
    if place is None:
        return None
    flat = []
    for part in place:
        flat += list(part) if isinstance(part, (tuple, list)) else [part]
    if len(flat) not in (2, 4) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                          for value in flat):
        raise ValueError(f"place {place!r} is neither a point (x, y) nor a box (x1, y1, x2, y2)")
    return tuple(float(value) for value in flat)


def excess(finding):
    return abs(finding.measured - finding.limit)


def worst(findings):
    """The finding furthest past its limit, among those that have a measured value and a limit."""
    measured = [finding for finding in findings if finding.measured is not None and finding.limit is not None]
    return max(measured, key=excess) if measured else None


# text
def number(value, unit=""):
    return f"{value:g} {unit}".strip()


def place_text(finding):
    place = place_of(finding.place)
    if place is None:
        where = "-"
    elif len(place) == 2:
        where = f"({number(place[0])}, {number(place[1])})"
    else:
        where = f"({number(place[0])}, {number(place[1])}; {number(place[2])}, {number(place[3])})"
    return f"{finding.layer} {where}" if finding.layer else where


def value_text(finding):
    if finding.measured is None:
        return "-" if finding.limit is None else f"limit {number(finding.limit, finding.unit)}"
    if finding.limit is None:
        return number(finding.measured, finding.unit)
    return f"{number(finding.measured, finding.unit)} vs {number(finding.limit, finding.unit)}"


def columns(lines):
    widths = [max(len(line[index]) for line in lines) for index in range(len(lines[0]))]
    return ["  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines]


def text(audit):
    lines = [f"otlibcheck audit: library {audit.library}, manifest {audit.manifest}, "
             f"checks {' '.join(audit.checks) or 'none'}"]
    for check in audit.undeclared:
        lines.append(f"note: check {check} declares no RULES, so its rows show only the rules it reported")
    lines.append("")

    table = [("cell", "rule", "findings", "worst", "limit")]
    if audit.skipped:
        table[0] += ("note",)
    for cell, name, found, skipped in audit.rows():
        if skipped:
            row = (cell, name, "n/a", "", "", skipped.reason)
        elif not found:
            row = (cell, name, "clean", "", "")
        else:
            top = worst(found)
            row = (cell, name, str(len(found)), number(top.measured, top.unit) if top else "-",
                   number(top.limit, top.unit) if top else "-")
        table.append(row + ("",) * (len(table[0]) - len(row)))
    lines += columns(table)

    findings = audit.ordered_findings()
    if findings:
        lines += ["", "findings"]
        lines += columns([(finding.cell, label(finding.check, finding.rule), place_text(finding),
                           value_text(finding), finding.reason) for finding in findings])

    lines.append("")
    if audit.skipped:
        rows = "row" if len(audit.skipped) == 1 else "rows"
        lines.append(f"otlibcheck: {len(audit.skipped)} {rows} n/a, where a check did not run the rule on the cell "
                     f"(the note says why)")
    cells = {finding.cell for finding in findings}
    if findings:
        noun = "finding" if len(findings) == 1 else "findings"
        lines.append(f"otlibcheck: {len(findings)} {noun} in {len(cells)} of {len(audit.cells)} cells")
    else:
        lines.append(f"otlibcheck: no findings in {len(audit.cells)} cells")
    return "\n".join(lines) + "\n"


# JSON
def as_json(audit):
    summary = {}
    for cell, name, found, skipped in audit.rows():
        top = worst(found)
        summary.setdefault(cell, {})[name] = {
            "findings": len(found),
            "worst": None if top is None else {"measured": top.measured, "limit": top.limit, "unit": top.unit},
        }
        if skipped:
            summary[cell][name]["not_applicable"] = skipped.reason
    return {
        "library": audit.library,
        "manifest": audit.manifest,
        "checks": list(audit.checks),
        "cells": list(audit.cells),
        "rules": {check: list(audit.rules[check]) for check in audit.checks},
        "undeclared_rules": list(audit.undeclared),
        "findings": [finding.as_dict() for finding in audit.ordered_findings()],
        "not_applicable": [skipped.as_dict() for _, _, _, skipped in audit.rows() if skipped],
        "summary": summary,
    }


def write_json(audit, path):
    with open(path, "w") as stream:
        json.dump(as_json(audit), stream, indent=2)
        stream.write("\n")


# KLayout marker database
def markers(audit):
    database = rdb.ReportDatabase(audit.library)
    database.top_cell_name = audit.library
    database.generator = "otlibcheck"
    database.description = f"otlibcheck audit of {audit.manifest}"
    database.original_file = audit.manifest

    categories = {}
    for check in audit.checks:
        parent = database.create_category(check)
        parent.description = f"otlibcheck check {check}"
        categories[check, None] = parent
        for rule in audit.rules[check]:
            categories[check, rule] = database.create_category(parent, rule)

    cells = {}
    for cell, _, _, _ in audit.rows():
        if cell not in cells:
            cells[cell] = database.create_cell(cell)

    # a rule that did not run on a cell is an item of its own, tagged n/a, so the browser shows it beside the findings
    if audit.skipped:
        tag = database.tag_id("n/a")
        for cell, _, _, skipped in audit.rows():
            if skipped:
                item = database.create_item(cells[cell].rdb_id(), categories[skipped.check, skipped.rule].rdb_id())
                item.add_tag(tag)
                item.add_value(f"n/a: {skipped.reason}")

    for finding in audit.ordered_findings():
        item = database.create_item(cells[finding.cell].rdb_id(), categories[finding.check, finding.rule].rdb_id())
        place = place_of(finding.place)
        # rdb has no point value, so a point is kept as a box of zero size
        if place is not None:
            item.add_value(db.DBox(*place) if len(place) == 4 else db.DBox(db.DPoint(*place), db.DPoint(*place)))
        item.add_value(finding.reason)
        values = [f"{name} {number(value, finding.unit)}" for name, value in
                  (("measured", finding.measured), ("limit", finding.limit)) if value is not None]
        if values:
            item.add_value(", ".join(values))
        if finding.layer:
            item.add_value(f"layer {finding.layer}")
    return database


def write_markers(audit, path):
    markers(audit).save(str(path))
