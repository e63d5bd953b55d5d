"""Starting ngspice for the characteriser and the benches: one run folder and one thread each."""

import os
import re
import shutil
import subprocess
from pathlib import Path

# ngspice-45 starts two OpenMP threads a run unless num_threads is set in its start-up file
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

ERRORS = re.compile(
    r"^\s*(?:error\b|fatal\b)|failed!|simulation\(s\) aborted|timestep too small|no such command|"
    r"is not a valid .* line|unable to open|could not find a valid modelname|too (?:few|many) parameters|"
    r"unknown subckt|unknown model|no such vector|singular matrix|source stepping failed|transient op started",
    re.IGNORECASE)

# ngspice tries dynamic gmin, true gmin and source stepping in turn, then falls back to a
# transient op, which is not a DC solution; a failed step is fine if a later one completes
STEP_FAILED = re.compile(r"gmin stepping failed", re.IGNORECASE)
STEP_DONE = re.compile(r"stepping completed", re.IGNORECASE)
CONVERGENCE = re.compile(r"singular matrix|stepping failed|transient op started", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def first_error(text):
    """The first line of an ngspice log that reports an error or an unrecovered failed step, or None."""
    failed = None
    for line in text.splitlines():
        if ERRORS.search(line):
            return line.strip()
        if STEP_FAILED.search(line):
            failed = failed or line.strip()
        elif STEP_DONE.search(line):
            failed = None
    return failed


def check_log(text, gmin=None):
    line = first_error(text)
    if line is None:
        return
    if gmin is not None and CONVERGENCE.search(line):
        raise SpiceError(f"the operating point did not converge at gmin {gmin:g} (ngspice: {line})")
    raise SpiceError(f"ngspice: {line}")


def run(deck_file, log_file, folder, minutes, environ=None):
    """Run one deck in batch mode in its own folder and return the log's text."""
    environ = os.environ if environ is None else environ
    program = shutil.which("ngspice", path=environ.get("PATH"))
    if program is None:
        raise SpiceError("ngspice is not installed")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = dict(environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        with open(log_file, "w") as log:
            done = subprocess.run([program, "-b", str(Path(deck_file).resolve())], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice had not finished after {minutes} minutes; see {log_file}") from None
    text = Path(log_file).read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} ({first_error(text) or 'no error line'}); see {log_file}")
    return text
