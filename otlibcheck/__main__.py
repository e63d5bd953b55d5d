"""otlibcheck command line."""

import argparse
import contextlib
import sys
import traceback
from pathlib import Path

from . import report
from .checks import CHECKS
from .findings import Finding, InputError, NotApplicable
from .views import load_library


class AuditError(Exception):
    """An audit that cannot finish. Its text is FILE[:LINE]: message."""


def parser():
    parser = argparse.ArgumentParser(prog="otlibcheck", description="Standard-cell library audit on klayout.db")
    commands = parser.add_subparsers(dest="command", required=True)
    audit = commands.add_parser("audit", help="audit the library that a manifest describes")
    audit.add_argument("manifest", help="library manifest (TOML)")
    audit.add_argument("--check", action="extend", nargs="+", metavar="NAME",
                       help=f"checks to run, of {', '.join(CHECKS)} (all by default)")
    audit.add_argument("--json", metavar="FILE", help="write the findings as JSON")
    audit.add_argument("--markers", metavar="FILE", help="write a KLayout marker database (.lyrdb)")
    return parser


def module_of(run):
    return sys.modules.get(run.__module__)


def declared_rules(run):
    """A check's RULES, from the function or else from its module; None where there are none."""
    rules = getattr(run, "RULES", None)
    if rules is None:
        rules = getattr(module_of(run), "RULES", None)
    return None if rules is None else list(rules)


def problem(finding, name):
    if not isinstance(finding, Finding):
        return f"returned {finding!r}, which is not a Finding"
    if finding.check != name:
        return f"returned a finding of check {finding.check}"
    for key in ("measured", "limit"):
        value = getattr(finding, key)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            return f"returned a finding whose {key} is {value!r}"
    try:
        report.place_of(finding.place)
    except (TypeError, ValueError) as error:
        return f"returned a finding whose {error}"
    return None


def skip_problem(record, name, cells):
    if not isinstance(record, NotApplicable):
        return f"gave {record!r} as a rule that did not run, which is not a NotApplicable"
    if record.check != name:
        return f"gave a rule of check {record.check} as one that did not run"
    if not (isinstance(record.rule, str) and record.rule and isinstance(record.reason, str) and record.reason):
        return f"says rule {record.rule!r} did not run on {record.cell} without a rule name and a reason"
    if record.cell not in cells:
        return f"says rule {record.rule} did not run on {record.cell!r}, which the manifest does not list"
    return None


def called(name, library, function):
    try:
        return list(function(library))
    except InputError as error:
        raise AuditError(f"{error} (check {name})") from None
    except Exception as error:
        # a crash is a bug in the check, so its traceback goes out with the one-line verdict
        traceback.print_exc()
        raise AuditError(f"{library.manifest.path}: check {name} failed: {type(error).__name__}: {error}") from None


def run_check(name, library):
    """(findings, rules that did not run) of one check. A check module may define not_applicable(library)."""
    run = CHECKS[name]
    found = called(name, library, run)
    for finding in found:
        wrong = problem(finding, name)
        if wrong:
            raise AuditError(f"{library.manifest.path}: check {name} {wrong}")
    skipping = getattr(module_of(run), "not_applicable", None)
    skipped = called(name, library, skipping) if skipping else []
    for record in skipped:
        wrong = skip_problem(record, name, library.cells)
        if wrong:
            raise AuditError(f"{library.manifest.path}: check {name} {wrong}")
    return found, skipped


def audit(manifest, names):
    try:
        library = load_library(manifest)
    except InputError as error:
        raise AuditError(str(error)) from None
    except Exception as error:
        traceback.print_exc()
        raise AuditError(f"{manifest}: the library could not be loaded: {type(error).__name__}: {error}") from None

    declared, findings, skipped = {}, [], []
    for name in names:
        declared[name] = declared_rules(CHECKS[name])
        found, not_run = run_check(name, library)
        findings += found
        skipped += not_run
    try:
        return report.Audit(library.manifest.name, str(library.manifest.path), list(names), list(library.cells),
                            declared, findings, skipped)
    except ValueError as error:
        raise AuditError(f"{library.manifest.path}: {error}") from None


def write(writer, result, path):
    try:
        writer(result, path)
    except (OSError, RuntimeError) as error:
        raise AuditError(f"{path}: cannot write ({getattr(error, 'strerror', None) or error})") from None


def remove(path):
    try:
        path.unlink(missing_ok=True)
    except OSError as error:
        raise AuditError(f"{path}: cannot remove the old report ({error.strerror or error})") from None


def main(argv=None):
    args = parser().parse_args(argv)
    outputs = [Path(path) for path in (args.json, args.markers) if path]

    try:
        # stale reports go first, so that a failed run leaves none behind
        for path in outputs:
            remove(path)
        unknown = [name for name in args.check or [] if name not in CHECKS]
        if unknown:
            raise AuditError(f"unknown check {', '.join(unknown)}; the checks are {', '.join(CHECKS)}")
        names = [name for name in CHECKS if args.check is None or name in args.check]

        result = audit(args.manifest, names)
        if args.json:
            write(report.write_json, result, args.json)
        if args.markers:
            write(report.write_markers, result, args.markers)
    except AuditError as error:
        for path in outputs:
            with contextlib.suppress(OSError):
                path.unlink(missing_ok=True)
        print(f"otlibcheck: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(report.text(result))
    return 1 if result.findings else 0


if __name__ == "__main__":
    sys.exit(main())
