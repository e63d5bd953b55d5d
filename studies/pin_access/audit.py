"""otlibcheck's verdict on every signal pin of the case cells, from its pin_access check on their manifest."""

import traceback

from otlibcheck.findings import InputError
from otlibcheck.views import load_library

from studies.abutment.geometry import StudyError
from studies.abutment.score import CLEAN, FLAGGED


def verdicts(manifest, pins):
    """{(cell, pin): (verdict, reason)} for the given pins; a finding on any other pin is an error."""
    try:
        from otlibcheck.checks import pin_access
    except ImportError as error:
        raise StudyError(f"otlibcheck has no pin_access check ({error})") from None
    try:
        library = load_library(manifest)
        findings = list(pin_access.run(library))
    except InputError as error:
        raise StudyError(f"otlibcheck could not read the case cells: {error}") from None
    except Exception as error:
        # a crash is a bug in the check, so its traceback goes out with the one-line verdict
        traceback.print_exc()
        raise StudyError(f"otlibcheck's pin_access check failed: {type(error).__name__}: {error}") from None

    flagged = {}
    for finding in findings:
        pin = (finding.extra or {}).get("pin")
        if pin is None:
            raise StudyError(f"a pin_access finding on {finding.cell} names no pin: {finding.reason}")
        if (finding.cell, pin) not in pins:
            raise StudyError(f"a pin_access finding names {finding.cell} pin {pin}, which is no signal pin of a case")
        flagged.setdefault((finding.cell, pin), []).append(finding)
    found = {}
    for key in pins:
        if key in flagged:
            found[key] = (FLAGGED, " ".join(finding.reason for finding in flagged[key]))
        else:
            found[key] = (CLEAN, "a legal landing")
    return found
