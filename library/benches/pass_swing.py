"""Pass-node swing and output inverter trip of an SPL cell (python3 -m library.benches.pass_swing CELL)."""

import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from library import registry, spice
from library.char import expr

NODE = "X"
OUTPUT = "Y"
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

LOAD = "5f"
EDGE_START = 100e-12
RAMP = 50e-12
DELAY = 1e-9
TIME_STEP = 5e-12
STOP = EDGE_START + RAMP + DELAY + 100e-12
SWEEP_STEP = 1e-3
MINUTES = 10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Transition:
    """One input changes while the others hold, and the pass node goes from 0 to 1."""

    pin: str
    rising: bool
    others: tuple

    @property
    def name(self):
        held = "".join(f"_{pin.lower()}{int(level)}" for pin, level in self.others)
        return f"high_{self.pin.lower()}_{'rise' if self.rising else 'fall'}{held}"


def pass_node(cell, path=registry.REGISTRY):
    """The inputs of an SPL cell and its pass node X as a function of their levels, from the registry."""
    try:
        entry = registry.find(cell, path)
    except registry.RegistryError as error:
        raise BenchError(str(error)) from None
    if NODE not in entry.pass_nodes:
        raise BenchError(f"{cell} is not an SPL cell: the registry gives it no pass node {NODE}")
    tree = expr.parse(entry.pass_nodes[NODE])
    inputs = entry.inputs
    return inputs, lambda *levels: bool(expr.evaluate(tree, dict(zip(inputs, levels))))


def rising_transitions(inputs, function):
    found = []
    for levels in itertools.product((False, True), repeat=len(inputs)):
        if function(*levels):
            continue
        for index, pin in enumerate(inputs):
            after = list(levels)
            after[index] = not levels[index]
            if function(*after):
                others = tuple((other, level) for other, level in zip(inputs, levels) if other != pin)
                found.append(Transition(pin, after[index], others))
    return sorted(found, key=lambda step: (inputs.index(step.pin), not step.rising, step.others))


def least(figures):
    if not figures:
        raise BenchError("no pass-node level to take the least of")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{', '.join(bad)} is not a number")
    return min(figures.items(), key=lambda item: item[1])


def crossing(xs, ys, level, what):
    """The first x at which ys reaches level, interpolated between sweep points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError(f"{what}: the sweep has too few points")
    for index in range(1, len(xs)):
        before, after = ys[index - 1] - level, ys[index] - level
        if before == 0:
            return xs[index - 1]
        if before * after <= 0:
            return xs[index - 1] + (xs[index] - xs[index - 1]) * before / (before - after)
    raise BenchError(f"{what}: the sweep from {xs[0]:g} to {xs[-1]:g} V never reaches {level:g} V")


def check_log(text):
    try:
        spice.check_log(text)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def parse_measures(text, names):
    """{name: value} of the measures named, from an ngspice log."""
    check_log(text)
    values = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip().lower()
        if name not in names:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s*", words[1]) if len(words) == 2 else None
        if not match:
            raise BenchError(f"unparsed ngspice line: {line.strip()}")
        values[name] = float(match[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def parse_sweep(text, columns):
    """{column: [values]} from a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the sweep file is empty")
    header = [word.lower() for word in lines[0].split()]
    missing = [column for column in columns if column not in header]
    if missing:
        raise BenchError(f"the sweep file has no column {', '.join(missing)}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BenchError(f"unparsed sweep line: {line.strip()}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise BenchError("the sweep file has fewer than two points")
    return {column: [row[header.index(column)] for row in rows] for column in columns}


def with_node_port(text, cell, node=NODE):
    """The netlist with node added to the ports of cell. Returns the text and the new port list."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")

    # header with its continuation lines
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    words = " ".join([lines[start], *(line[1:] for line in lines[start + 1:end])]).split()
    ports, settings = [], []
    for word in words[2:]:
        if settings or "=" in word or word.lower() == "params:":
            settings.append(word)
        else:
            ports.append(word)
    if node.lower() in (port.lower() for port in ports):
        raise BenchError(f"{node} is already a port of {cell}")

    # body up to the matching .ends
    depth, found, close = 0, False, None
    for index in range(end, len(lines)):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                close = index
                break
            depth -= 1
        elif depth == 0 and not keyword.startswith("."):
            nodes = itertools.takewhile(lambda word: "=" not in word, words[1:])
            found = found or node.lower() in (word.lower() for word in nodes)
    if close is None:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    if not found:
        raise BenchError(f"the subcircuit {cell} has no node {node}")

    header = " ".join([".subckt", cell, *ports, node, *settings])
    return "\n".join([*lines[:start], header, *lines[end:]]) + "\n", [*ports, node]


def connections(ports, inputs, nets):
    """Instance nodes for the ports, from {port: net} of the signals and the rails."""
    known = RAILS | {port.upper(): net for port, net in nets.items()}
    unknown = [port for port in ports if port.upper() not in known]
    if unknown:
        raise BenchError(f"port {', '.join(unknown)} has no place in this bench (inputs {', '.join(inputs)})")
    return " ".join(known[port.upper()] for port in ports)


def deck(cell, ports, inputs, transitions, vdd, header, netlist, sweep_file, title):
    half = vdd / 2
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "", f"Vpwr vpwr 0 {vdd:g}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran {TIME_STEP:g} {STOP:g}"]

    # one copy for each transition
    for number, step in enumerate(transitions, 1):
        nets = {pin: f"{pin.lower()}{number}" for pin in inputs} | {OUTPUT: f"y{number}", NODE: f"x{number}"}
        lines.append(f"* {step.name}")
        for pin, level in step.others:
            lines.append(f"V{pin.lower()}{number} {nets[pin]} 0 {vdd * level:g}")
        first, last = (0, vdd) if step.rising else (vdd, 0)
        lines.append(f"V{step.pin.lower()}{number} {nets[step.pin]} 0 pwl(0 {first:g} {EDGE_START:g} {first:g} "
                     f"{EDGE_START + RAMP:g} {last:g})")
        lines.append(f"Xcopy{number} {connections(ports, inputs, nets)} {cell}")
        lines.append(f"Cload{number} y{number} 0 {LOAD}")
        # meas can't offset a time that another meas found, so the time goes through a vector
        control += [f"meas tran edge{number} when v({nets[step.pin]})={half:g} cross=1",
                    f"let late{number} = edge{number} + {DELAY:g}",
                    f"meas tran {step.name} find v(x{number}) at=$&late{number}"]

    # output inverter alone, its input driven
    nets = {pin: "0" for pin in inputs} | {OUTPUT: "ys", NODE: "xs"}
    lines += ["* output inverter sweep", "Vsweep xs 0 0", f"Xsweep {connections(ports, inputs, nets)} {cell}"]
    control += [f"dc vsweep 0 {vdd:g} {SWEEP_STEP:g}", f"wrdata {sweep_file} v(xs) v(ys)", ".endc"]
    return "\n".join([*lines, "", *control, ".end", ""])


def figures(levels, xs, ys, vdd):
    _, swing = least(levels)
    trip = crossing(xs, [y - x for x, y in zip(xs, ys)], 0, "output inverter trip")
    x10 = crossing(xs, ys, 0.1 * vdd, "output at 10% of VDD")
    return {**levels, "swing": swing, "trip": trip, "x10": x10, "margin": swing - x10, "trip_margin": swing - trip}


def setting(environ, name):
    value = environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench from signoff, or set it as signoff would")
    return value


def run_ngspice(deck_file, log_file, folder, environ):
    try:
        return spice.run(deck_file, log_file, folder, MINUTES, environ)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def measure(cell, environ):
    inputs, function = pass_node(cell)
    header = Path(setting(environ, "SIGNOFF_HEADER")).resolve()
    source = Path(setting(environ, "SIGNOFF_NETLIST"))
    folder = Path(setting(environ, "SIGNOFF_DIR")).resolve()
    try:
        vdd = float(setting(environ, "SIGNOFF_VDD"))
    except ValueError:
        vdd = math.nan
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD is not a supply voltage: {environ['SIGNOFF_VDD']}")
    corner = environ.get("SIGNOFF_CORNER", f"{vdd:g} V")

    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"can't read the netlist {source}: {error}") from None
    netlist, ports = with_node_port(text, cell)
    if not header.is_file():
        raise BenchError(f"no model header at {header}")

    folder.mkdir(parents=True, exist_ok=True)
    netlist_file, deck_file = folder / "pass_swing_cell.spice", folder / "pass_swing.sp"
    sweep_file, log_file = folder / "pass_swing_sweep.txt", folder / "pass_swing.log"
    sweep_file.unlink(missing_ok=True)
    transitions = rising_transitions(inputs, function)
    netlist_file.write_text(netlist)
    deck_file.write_text(deck(cell, ports, inputs, transitions, vdd, header, netlist_file, sweep_file,
                              f"pass_swing {cell} at {corner}"))

    log = run_ngspice(deck_file, log_file, folder, environ)
    try:
        levels = parse_measures(log, [step.name for step in transitions])
        if not sweep_file.is_file():
            raise BenchError("ngspice wrote no sweep file")
        sweep = parse_sweep(sweep_file.read_text(), ["v(xs)", "v(ys)"])
    except BenchError as error:
        raise BenchError(f"{error}; see {log_file}") from None
    return figures(levels, sweep["v(xs)"], sweep["v(ys)"], vdd)


def run_command(name, measure, errors, argv=None, environ=None):
    """A signoff command bench: one cell named on the command line, figures printed as name = value."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m library.benches.{name} CELL", file=sys.stderr)
        return 2
    try:
        values = measure(argv[0], os.environ if environ is None else environ)
    except errors as error:
        print(f"{name}: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for figure, value in values.items():
        print(f"{figure} = {value:.4f}")
    return 0


def main(argv=None, environ=None):
    return run_command("pass_swing", measure, (BenchError, OSError), argv, environ)


if __name__ == "__main__":
    sys.exit(main())
