"""ngspice runs of the characteriser: one folder and one thread for each, a pool that shares the cores."""

import shutil
import time
from pathlib import Path

from .. import spice
from . import corners, deck

MINUTES = 30

RunError = spice.SpiceError


def prepare(folder, corner, netlist_text, pdk_root=None):
    """A clean run folder with the model header and the netlist."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corners.header(corner, pdk_root))
    (folder / "cell.spice").write_text(netlist_text)


def ngspice(deck_file, log_file, folder):
    return spice.run(deck_file, log_file, folder, MINUTES)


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
