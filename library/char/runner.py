"""ngspice runs: one folder and one thread for each, a pool that shares the cores."""

import os
import shutil
import subprocess
import time
from pathlib import Path

from . import corners, deck

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
MINUTES = 30


class RunError(RuntimeError):
    pass


def prepare(folder, corner, netlist_text, pdk_root=None):
    """A clean run folder with the model header, the netlist and the start-up file."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corners.header(corner, pdk_root))
    (folder / "cell.spice").write_text(netlist_text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def ngspice(deck_file, log_file, folder):
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice is not installed")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        with open(log_file, "w") as log:
            done = subprocess.run([program, "-b", deck_file.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice had not finished after {MINUTES} minutes; see {log_file}") from None
    text = Path(log_file).read_text(errors="replace")
    if done.returncode != 0:
        first = next((line.strip() for line in text.splitlines() if deck.NGSPICE_ERRORS.search(line)), "no error line")
        raise RunError(f"ngspice exited with {done.returncode} ({first}); see {log_file}")
    return text


def simulate(plan, corner, netlist_text, folder, settle, max_step, pdk_root=None):
    """(results of every copy, seconds of ngspice) for one cell at one corner."""
    folder = Path(folder)
    prepare(folder, corner, netlist_text, pdk_root)
    deck_file, log_file = folder / "char.sp", folder / "char.log"
    deck_file.write_text(deck.text(plan, corner.vdd, "header.spice", "cell.spice", settle, max_step,
                                   f"characterisation of {plan.cell} at {corner.name}"))
    started = time.monotonic()
    log = ngspice(deck_file, log_file, folder)
    seconds = time.monotonic() - started
    try:
        return deck.results(plan, log, lambda name: (folder / name).read_text(), corner.vdd), seconds
    except deck.DeckError as error:
        raise RunError(f"{plan.cell} at {corner.name}: {error}; see {log_file}") from None
