"""Extraction of a cell with no devices whose wells are ports (python3 -m library.extract_wells).

signoff's extraction of a fill keeps the wells as inner nets that the VPB and
VNB ports never reach. Magic's own extraction names the nwell node VPB and the
substrate VNB from the labels, so we write its capacitors with those nodes as
the ports, and signoff simulates this netlist (extracted in signoff/otl12t.toml).
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from library import registry
from library.benches import tap_ties

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "extracted_own"
PORTS = ("VGND", "VNB", "VPB", "VPWR")
POWER_SIDE = {"VPWR", "VPB"}
GROUND_SIDE = {"VGND", "VNB"}


class FillError(Exception):
    pass


# Magic's .ext
def parse_ext(text, source="ext"):
    """Ports, node classes and capacitors (pairs of class names, aF) of a flat .ext file."""
    try:
        find, ports, names = tap_ties.parse_ext(text, source)
    except tap_ties.TieError as error:
        raise FillError(str(error)) from None

    devices, to_substrate, coupling = [], [], []
    substrate = None
    for number, line in enumerate(text.splitlines(), 1):
        words = [word.strip('"') for word in line.split()]
        try:
            if words and words[0] == "node":
                to_substrate.append((words[1], float(words[3])))
            elif words and words[0] == "substrate":
                substrate = words[1]
            elif words and words[0] == "cap":
                coupling.append((words[1], words[2], float(words[3])))
                names |= {words[1], words[2]}
            elif words and words[0] in ("fet", "device"):
                devices.append(line.strip())
        except (IndexError, ValueError):
            raise FillError(f"{source}:{number}: garbled {words[0]} line: {line.strip()}") from None

    capacitors = [(first, substrate, value) for first, value in to_substrate if substrate and value]
    capacitors += coupling
    classes = {}
    for name in names:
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
    lines = [f"* {cell}: written by library/extract_wells.py from Magic's extraction, wells as ports",
             f".subckt {cell} {' '.join(PORTS)}"]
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


def extract(cell, gds_folder, out, workdir):
    """Write out/CELL.spice; (path, hand capacitance in fF) or FillError."""
    ext = tap_ties.extract(Path(gds_folder) / f"{cell}.gds", cell, Path(workdir) / cell)
    parsed = parse_ext(ext.read_text(), str(ext))
    netlist, faults = fill_netlist(cell, parsed)
    if faults:
        raise FillError("; ".join(faults))
    path = Path(out) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist)
    return path, hand_capacitance(parsed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m library.extract_wells")
    parser.add_argument("cells", nargs="*", help="cells to extract (default: every registry cell with extracted = \"own\")")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--out", default=str(OUT), help="folder for CELL.spice")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "extract_wells"))
    args = parser.parse_args(argv)
    try:
        cells = args.cells or [cell.name for cell in registry.load() if cell.extracted == "own"]
        if not cells:
            raise FillError("no cell to extract")
        for cell in cells:
            path, hand = extract(cell, args.gds, args.out, args.workdir)
            print(f"extract_wells: wrote {path}, {hand:.4g} fF from VPWR and VPB to VGND and VNB")
    except (FillError, registry.RegistryError, tap_ties.TieError, OSError, subprocess.TimeoutExpired) as error:
        print(f"extract_wells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
