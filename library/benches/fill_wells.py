"""The fill bench on Magic's own extraction of the fill cells, wells tied as in a row.

signoff's extracted fill cells keep the wells as internal nets that the VPB and
VNB ports never reach, so its fill bench reads floating wells. Magic's own
extraction names the nwell node VPB and the substrate VNB from the labels, so
this check makes those nodes the ports and runs library/benches/fill.sp on
that netlist at every locked corner, against the limits of signoff's fill rows.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from library import spice
from library.benches import tap_ties
from library.char import corners

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "otl12t.toml"
BENCH = "fill"
PORTS = ("VGND", "VNB", "VPB", "VPWR")
POWER_SIDE = {"VPWR", "VPB"}
GROUND_SIDE = {"VGND", "VNB"}

# each fill and the bench figure of its capacitance
CELLS = {"otl12t__fill_1": "fill_1_cap", "otl12t__fill_2": "fill_2_cap"}

# ngspice against the sum of the extracted capacitors
HAND_TOLERANCE = 0.02

MINUTES = 5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s*,\s*{NUMBER})?\s*$")


class FillError(Exception):
    pass


# Magic's .ext
def parse_ext(text, source="ext"):
    """Ports, node classes and capacitors (pairs of class names, aF) of a flat .ext file."""
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    ports, devices, to_substrate, coupling = set(), [], [], []
    substrate = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        where = f"{source}:{number}"
        if keyword not in tap_ties.KNOWN:
            raise FillError(f"{where}: unparsed line: {line.strip()}")
        names = [word.strip('"') for word in words[1:]]
        try:
            if keyword == "port":
                ports.add(names[0])
                find(names[0])
            elif keyword == "node":
                find(names[0])
                to_substrate.append((names[0], float(names[2])))
            elif keyword == "substrate":
                substrate = names[0]
                find(substrate)
            elif keyword in ("equiv", "merge"):
                parent[find(names[0])] = find(names[1])
            elif keyword == "cap":
                coupling.append((names[0], names[1], float(names[2])))
            elif keyword in ("fet", "device"):
                devices.append(line.strip())
        except (IndexError, ValueError):
            raise FillError(f"{where}: garbled {keyword} line: {line.strip()}") from None

    capacitors = [(first, substrate, value) for first, value in to_substrate if substrate and value]
    capacitors += coupling
    classes = {}
    for name in list(parent):
        classes.setdefault(find(name), set()).add(name)
    return {"ports": ports, "devices": devices, "substrate": substrate, "classes": classes,
            "capacitors": [(find(first), find(second), value) for first, second, value in capacitors]}


def net_name(members):
    """A class's name in the netlist: its port name where it has one."""
    named = sorted(members & set(PORTS))
    return named[0] if named else re.sub(r"[^\w]", "_", sorted(members)[0])


def fill_netlist(cell, parsed):
    """(subcircuit text, faults): the wells become the VNB and VPB ports."""
    faults = []
    if parsed["devices"]:
        faults.append(f"{cell}: Magic's extraction holds {len(parsed['devices'])} device lines, and a fill has none")
    for rail in ("VGND", "VPWR"):
        if rail not in parsed["ports"]:
            faults.append(f"{cell}: {rail} is not a port of Magic's extraction")
    known = set().union(*parsed["classes"].values()) if parsed["classes"] else set()
    if "VPB" not in known:
        faults.append(f"{cell}: no node VPB, so the nwell label did not reach Magic's extraction")
    if parsed["substrate"] != "VNB":
        faults.append(f"{cell}: the substrate is {parsed['substrate'] or 'not named'}, not VNB")
    for members in parsed["classes"].values():
        shared = sorted(members & set(PORTS))
        if len(shared) > 1:
            faults.append(f"{cell}: {' and '.join(shared)} are one node")
    if faults:
        return None, faults

    names = {root: net_name(members) for root, members in parsed["classes"].items()}
    lines = [f"* {cell} from Magic's own extraction, wells as ports", f".subckt {cell} {' '.join(PORTS)}"]
    for index, (first, second, value) in enumerate(parsed["capacitors"]):
        if first != second:
            lines.append(f"C{index} {names[first]} {names[second]} {value:g}e-18")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", []


def hand_capacitance(parsed):
    """VPWR to VGND in fF with the wells tied: the capacitors from the VPWR side to the VGND side."""
    names = {root: net_name(members) for root, members in parsed["classes"].items()}
    total = 0.0
    for first, second, value in parsed["capacitors"]:
        ends = {names[first], names[second]}
        if not ends <= set(PORTS):
            raise FillError(f"a capacitor reaches the inner node {sorted(ends - set(PORTS))[0]}, "
                            "so the sum of capacitors is not the tied capacitance")
        if ends & POWER_SIDE and ends & GROUND_SIDE:
            total += value
    return total * 1e-3


# signoff's bench and rows
def read_config(path=CONFIG):
    """(deck path, spice options, rows) of the fill bench in signoff's configuration."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FillError(f"can't read {path}: {error}") from None
    decks = [bench.get("deck") for bench in table.get("bench", []) if bench.get("name") == BENCH]
    if len(decks) != 1 or not decks[0]:
        raise FillError(f"{path}: no single [[bench]] {BENCH} with a deck")
    rows = []
    for row in table.get("spec", []):
        figure = str(row.get("figure", ""))
        if not figure.startswith(f"{BENCH}."):
            continue
        if "min" not in row and "max" not in row:
            raise FillError(f"{path}: row {row.get('name')} has no limit")
        rows.append({"name": row.get("name", figure), "figure": figure.split(".", 1)[1], "min": row.get("min"),
                     "max": row.get("max"), "unit": row.get("unit", "")})
    if not rows:
        raise FillError(f"{path}: no [[spec]] row reads the {BENCH} bench")
    return ROOT / decks[0], table.get("spice", {}).get("options", ""), rows


# ngspice
def deck_text(deck, options):
    """The deck with the corner's models, the netlist and the options after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise FillError("the fill deck has no title line")
    added = ['.include "header.spice"', '.include "cells.spice"']
    if options:
        added.append(f".option {options}")
    return "\n".join([lines[0], *added, *lines[1:]]) + "\n"


def figures_of(log):
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def simulate(deck, options, netlist, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner))
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck_text(deck, options))
    log = spice.run(folder / "run.sp", folder / "run.log", folder, MINUTES)
    spice.check_log(log)
    return figures_of(log)


def judge(figures, rows):
    """(row, value, verdict) for each row; a missing figure fails."""
    found = []
    for row in rows:
        value = figures.get(row["figure"])
        if value is None:
            found.append((row, None, "missing"))
            continue
        low = row["min"] is not None and value < row["min"]
        high = row["max"] is not None and value > row["max"]
        found.append((row, value, "below" if low else "above" if high else "pass"))
    return found


def hand_faults(figures, hands):
    faults = []
    for cell, figure in CELLS.items():
        simulated, hand = figures.get(figure), hands[cell]
        if simulated is None:
            continue
        if hand <= 0 or abs(simulated - hand) > HAND_TOLERANCE * hand:
            faults.append(f"{cell}: {figure} is {simulated:.4g} fF, the extracted capacitors sum to {hand:.4g} fF")
    return faults


def limits(row):
    low = "" if row["min"] is None else f"{row['min']:g}"
    high = "" if row["max"] is None else f"{row['max']:g}"
    return f"[{low}, {high}] {row['unit']}".rstrip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--corner", action="append", help="a locked corner (default: every one)")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "fill_wells"))
    args = parser.parse_args(argv)
    workdir = Path(args.workdir)

    faults = []
    try:
        deck_path, options, rows = read_config(args.config)
        deck = deck_path.read_text()
        netlists, hands = [], {}
        for cell in CELLS:
            ext = tap_ties.extract(Path(args.gds) / f"{cell}.gds", cell, workdir / cell)
            parsed = parse_ext(ext.read_text(), str(ext))
            netlist, found = fill_netlist(cell, parsed)
            faults += found
            if netlist:
                netlists.append(netlist)
                hands[cell] = hand_capacitance(parsed)
        if faults:
            for fault in faults:
                print(f"fill_wells: {fault}")
            print("fill_wells: FAIL")
            return 1
        every = corners.load_corners()
        chosen = [corner for corner in every if not args.corner or corner.name in args.corner]
        unknown = set(args.corner or []) - {corner.name for corner in every}
        if unknown or not chosen:
            raise FillError(f"no locked corner {', '.join(sorted(unknown)) or 'chosen'}")
        for corner in chosen:
            figures = simulate(deck, options, "".join(netlists), corner, workdir / corner.name)
            for row, value, verdict in judge(figures, rows):
                shown = "missing" if value is None else f"{value:.4g}"
                print(f"fill_wells: {corner.name} {row['name']} {shown} {limits(row)} {verdict}")
                if verdict != "pass":
                    faults.append(f"{corner.name} {row['name']} {verdict}")
            for cell, figure in CELLS.items():
                if figure in figures:
                    print(f"fill_wells: {corner.name} {cell} {figures[figure]:.4g} fF by ngspice, "
                          f"{hands[cell]:.4g} fF from the extracted capacitors")
            faults += [f"{corner.name} {fault}" for fault in hand_faults(figures, hands)]
    except (FillError, tap_ties.TieError, corners.CornerError, spice.SpiceError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"fill_wells: ERROR {error}")
        return 2
    for fault in faults:
        print(f"fill_wells: {fault}")
    print(f"fill_wells: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
