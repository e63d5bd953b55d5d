"""python3 -m studies.pin_access: draw the case cells, route them in one block with OpenROAD, score otlibcheck."""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from otlibcheck.template import TemplateError, load_template

from studies.abutment.geometry import StudyError
from studies.abutment.score import write_json

from ..stages import Stages
from . import audit, block as block_module, router, score
from .cases import Generator, load_definitions, write_cells

ROOT = Path(__file__).resolve().parents[2]
OUTPUTS = ("cases.json", "block.def", "pin_access.toml", "route.log", "route_drc.rpt", "route.def", "report.json")
# what the study reads from the tree, for the note on uncommitted files
READS = ("studies", "otlibcheck", "tests/cases/pin_access", "template", "library/otl12t.toml")


def _git(*arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None


def run_name():
    commit = (_git("rev-parse", "--short", "HEAD") or "").strip() or "unknown commit"
    status = _git("status", "--porcelain", "--", *READS) or ""
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    name = f"python3 -m studies.pin_access at {commit}"
    return (f"{name} with uncommitted {', '.join(changed)}" if changed else name), commit, changed


def kit_tech_lef():
    """The technology LEF that library/otl12t.toml names."""
    manifest = ROOT / "library" / "otl12t.toml"
    try:
        text = tomllib.loads(manifest.read_text())["library"]["tech_lef"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{manifest}: cannot read its tech_lef ({error})") from None
    if "PDK_ROOT" in text and "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(os.path.expandvars(text))


def study(arguments):
    stage = Stages()
    times = stage.times

    try:
        template = load_template(arguments.template)
    except TemplateError as error:
        raise StudyError(str(error)) from None
    definitions = load_definitions(arguments.cases)
    tech_lef = Path(arguments.tech_lef) if arguments.tech_lef else kit_tech_lef()
    if not tech_lef.is_file():
        raise StudyError(f"{tech_lef}: the technology LEF is missing")
    generator = Generator(definitions, arguments.gds, arguments.lef, template)
    cases = generator.cases()
    stage("cases")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    # clear only what an earlier run wrote, so that a stray --out costs nothing else
    shutil.rmtree(out / "cells", ignore_errors=True)
    for name in OUTPUTS:
        (out / name).unlink(missing_ok=True)
    write_cells(cases, generator.cells, out / "cells")
    write_json(out / "cases.json", [case.as_dict() for case in cases])
    block = block_module.build(cases, generator.cells, definitions, template, out)
    manifest = block_module.write_manifest(cases, arguments.template, tech_lef, arguments.lef, out / "cells", out)
    stage("block")

    result = router.run(block, cases, tech_lef, Path(arguments.lef) / "unit12t.lef",
                        Path(arguments.lef) / f"{definitions.tap}.lef", out / "cells", out, arguments.script)
    reference = router.verdicts(cases, generator.cells, block, result, definitions.rules, definitions.window)
    stage("router")

    pins = list(reference)
    audit_error = None
    try:
        ours = audit.verdicts(manifest, set(pins))
    except StudyError as error:
        audit_error = str(error)
        ours = {key: (None, f"not run: {audit_error}") for key in pins}
    stage("otlibcheck")

    verdicts = {key: {"otlibcheck": ours[key], "router": (reference[key]["verdict"], reference[key]["reason"])}
                for key in pins}
    edited = {(case.name, case.pin) for case in cases}
    tables = {"edited": score.agreement([key for key in pins if key in edited], verdicts),
              "other": score.agreement([key for key in pins if key not in edited], verdicts)}
    intent = score.intent_table(cases, verdicts)
    run, commit, changed = run_name()
    print()
    print(score.text_report(run, definitions, cases, tables, intent, audit_error))

    stage.total()
    by_case = {case.name: case for case in cases}
    payload = {
        "run": run, "commit": commit, "uncommitted": changed, "seconds": times, "window": definitions.window,
        "block": {"die": [value / 1000 for value in block.die], "rows": block.rows, "taps": block.taps,
                  "pin_access_rounds": max([*result.rounds.values(), *result.patterns.values(), 0]) + 1,
                  "markers": [vars(marker) for marker in result.markers]},
        "otlibcheck_error": audit_error, "pins": tables, "as_drawn": intent,
        "cases": [{**by_case[name].as_dict(),
                   "pins": {pin: {"edited": pin == by_case[name].pin,
                                  "otlibcheck": {"verdict": verdicts[name, pin]["otlibcheck"][0],
                                                 "reason": verdicts[name, pin]["otlibcheck"][1]},
                                  "router": reference[name, pin]}
                            for case_name, pin in pins if case_name == name}}
                  for name in by_case],
    }
    write_json(out / "report.json", payload)
    print(f"\nreport: {out / 'report.json'}, {times['total']:.1f} s in all")
    if audit_error:
        print(f"pin-access study: {audit_error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m studies.pin_access", description=__doc__)
    parser.add_argument("--cases", default=ROOT / "tests" / "cases" / "pin_access", type=Path)
    parser.add_argument("--gds", default=ROOT / "build" / "gds", type=Path)
    parser.add_argument("--lef", default=ROOT / "build" / "lef", type=Path)
    parser.add_argument("--template", default=ROOT / "template" / "otl12t.toml", type=Path)
    parser.add_argument("--tech-lef", type=Path, help="the kit's technology LEF (by default the one that "
                                                      "library/otl12t.toml names)")
    parser.add_argument("--out", default=ROOT / "build" / "cases" / "pin_access", type=Path)
    parser.add_argument("--script", default=router.SCRIPT, type=Path, help="the OpenROAD script")
    arguments = parser.parse_args(argv)
    try:
        return study(arguments)
    except StudyError as error:
        print(f"pin-access study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
