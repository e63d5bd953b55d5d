"""python3 -m studies.abutment: draw the cases, run Magic and the KLayout deck on the array, score otlibcheck."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from otlibcheck.template import TemplateError, load_template

from ..stages import Stages
from . import array as array_module
from . import audit, references, score
from .cases import generate, load_definitions
from .geometry import CellShapes, StudyError

ROOT = Path(__file__).resolve().parents[2]
OUTPUTS = ("cases.json", "array.gds", "array_flat.gds", "magic.tcl", "magic.log", "abutment_flat.ext",
           "klayout.log", "klayout.lyrdb", "report.json")


def _git(*arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def run_name():
    commit = _git("rev-parse", "--short", "HEAD") or "unknown commit"
    dirty = _git("status", "--porcelain", "--untracked-files=no")
    return f"python3 -m studies.abutment at {commit}{' with uncommitted changes' if dirty else ''}"


def families_table(definitions):
    rows = {}
    for family in definitions.families:
        tools = [score.REFERENCES[tool] for tool in score.REFERENCES if family.judges.get(tool)]
        rows[family.name] = (family.count, family.rule, tools)
    return rows


def study(arguments):
    stage = Stages()
    times = stage.times

    try:
        template = load_template(arguments.template)
    except TemplateError as error:
        raise StudyError(str(error)) from None
    definitions = load_definitions(arguments.cases, template)
    cases = generate(definitions, arguments.gds, template)
    stage("cases")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    # clear only what an earlier run wrote, so that a stray --out costs nothing else
    shutil.rmtree(out / "cells", ignore_errors=True)
    for name in OUTPUTS:
        (out / name).unlink(missing_ok=True)
    score.write_json(out / "cases.json", [case.as_dict() for case in cases])
    layers = {key: tuple(value) for key, value in template["layers"].items()}
    shapes = {name: CellShapes(name, Path(arguments.gds) / f"{name}.gds", layers) for name in definitions.cells}
    array = array_module.build(cases, shapes, definitions, template, out)
    stage("array")

    markers = {}
    markers["magic"], markers["klayout"], groups = references.run(array, out, arguments.threads)
    stage("references")

    try:
        reference, seen = score.reference_verdicts(cases, array, markers, groups, definitions.window)
    except LookupError as error:
        raise StudyError(str(error)) from None
    ours = audit.verdicts(cases, array, arguments.template)
    stage("otlibcheck")

    verdicts = {case.name: {"otlibcheck": ours[case.name][0], **reference[case.name]} for case in cases}
    table = score.score([(case.name, case.rule) for case in cases], verdicts)
    intent = score.intent_table(cases, verdicts)
    controls = [case.name for case in cases if case.kind == "control"
                and any(verdicts[case.name][tool] == score.FLAGGED for tool in score.REFERENCES)]
    run = run_name()
    rail = "judged by otlibcheck.checks.abutment.rail_junction"
    print()
    print(score.text_report(run, cases, table, intent, controls, families_table(definitions), rail))

    stage.total()
    payload = {
        "run": run, "seconds": times, "window": definitions.window, "rail_junctions": rail,
        "references": table, "as_drawn": intent, "controls_flagged": controls,
        "cases": [{**case.as_dict(), "verdicts": verdicts[case.name], "otlibcheck_rules": ours[case.name][1],
                   "markers": seen[case.name], "junction": vars(array.junctions[case.name])} for case in cases],
    }
    score.write_json(out / "report.json", payload)
    print(f"\nreport: {out / 'report.json'}, {times['total']:.1f} s in all")
    if controls:
        print(f"abutment study: control cases with a marker or merge in their window: {' '.join(controls)}",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m studies.abutment", description=__doc__)
    parser.add_argument("--cases", default=ROOT / "tests" / "cases" / "abutment", type=Path)
    parser.add_argument("--gds", default=ROOT / "build" / "gds", type=Path)
    parser.add_argument("--template", default=ROOT / "template" / "otl12t.toml", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "cases" / "abutment", type=Path)
    parser.add_argument("--threads", default=min(8, os.cpu_count() or 1), type=int,
                        help="threads of the KLayout deck")
    arguments = parser.parse_args(argv)
    try:
        return study(arguments)
    except StudyError as error:
        print(f"abutment study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
