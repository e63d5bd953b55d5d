"""otlibcheck's verdict on each case, from the abutment check run on the two cells of the case."""

from pathlib import Path

import klayout.db as db

from otlibcheck.checks import abutment
from otlibcheck.findings import InputError
from otlibcheck.manifest import load_template
from otlibcheck.views import CellView, Macro

from .geometry import StudyError
from .score import CLEAN, FLAGGED

def view(path, cell, template):
    """A GDS-only CellView. The abutment check reads no LEF, so the LEF fields stay empty."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StudyError(f"{path}: {error}") from None
    found = layout.cell(cell)
    if found is None:
        raise StudyError(f"{path} holds no cell {cell}")
    return CellView(cell, Path(path), layout, found, None, None, None, Macro(), template)


def names_rule(finding, names):
    kit_rule = (finding.extra or {}).get("kit_rule")
    return kit_rule in names or finding.rule in names


def _rail_findings(case, views, rules):
    """Findings of one junction across a shared rail, by the check's own rail placement.

    The check puts the cell that breaks a margin above the rail, unflipped in x,
    so the pair is mirrored about a vertical line where that cell is flipped.
    """
    edited = case.edited or "upper"
    other = "upper" if edited == "lower" else "lower"
    flips = case.flips
    mirrored = {slot: flips[slot] in ("FN", "S") for slot in flips}
    top_at_rail = {"lower": flips["lower"] in ("N", "FN"), "upper": flips["upper"] in ("FS", "S")}
    edge = "top" if top_at_rail[edited] else "bottom"
    other_flip = "FN" if mirrored[edited] != mirrored[other] else "N"

    dbu = views[edited].gds.dbu
    widths = {slot: views[slot].gds_boundary().width() for slot in (edited, other)}
    starts = {"lower": 0, "upper": round(case.offset / dbu)}
    if mirrored[edited]:
        offset = starts[edited] + widths[edited] - starts[other] - widths[other]
    else:
        offset = starts[other] - starts[edited]
    return abutment.rail_junction(views[edited], views[other], edge, other_flip, offset * dbu, rules)


def verdicts(cases, array, template_path):
    """{case: (verdict, [kit rules found])}; the verdict is None where otlibcheck does not judge the case."""
    try:
        from otlibcheck.rules import load_rules
        rules = load_rules()
        template = load_template(template_path)
    except InputError as error:
        raise StudyError(f"otlibcheck cannot load its rules or template: {error}") from None
    except ImportError as error:
        raise StudyError(f"otlibcheck has no rule set loader ({error})") from None

    found = {}
    for case in cases:
        views = {slot: view(*array.views[(case.name, slot)], template) for slot in case.cells}
        try:
            if case.orientation == "side":
                findings = abutment.junction(views["left"], views["right"], case.flips["left"], case.flips["right"],
                                             rules)
            else:
                findings = _rail_findings(case, views, rules)
        except NotImplementedError:
            raise StudyError("otlibcheck.checks.abutment.junction is not implemented") from None
        except InputError as error:
            raise StudyError(f"otlibcheck could not read case {case.name}: {error}") from None
        kit_rules = sorted({(finding.extra or {}).get("kit_rule") or finding.rule for finding in findings})
        if case.kind == "control":
            flagged = bool(findings)
        else:
            flagged = any(names_rule(finding, case.audit) for finding in findings)
        found[case.name] = (FLAGGED if flagged else CLEAN, kit_rules)
    return found
