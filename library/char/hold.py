"""Hold-time study: one table point from the DC operating point and after finite holds.

The characteriser takes every state from its DC operating point, as signoff's arcs decks do
for a combinational cell. Here the same edge is also made a fixed time after the state was
entered, by each input that can enter it, so that the creep of a high pass node shows as a
difference in delay.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import arcs, corners, deck, runner

CELL = "otl12t__xor2_1"
STATE = {"A": 1, "B": 1}
MOVING = "A"
SLEW = 40e-12
LOAD = 1.083e-15
HOLDS = (2e-9, 20e-9)
SETTLE = 8e-9
MAX_STEP = 50e-12


@dataclass(frozen=True)
class Lane:
    hold: float
    entered_by: str

    @property
    def name(self):
        return "from DC" if self.hold is None else f"after {self.hold * 1e9:g} ns, entered by {self.entered_by}"


def lanes(inputs, holds=HOLDS):
    return [Lane(None, None)] + [Lane(hold, pin) for hold in holds for pin in inputs]


def edge_middle(lane, slew):
    """When the measured edge crosses half the swing."""
    if lane.hold is None:
        return deck.EDGE_START + deck.DELAY_SHARE * deck.ramp(slew)
    return deck.EDGE_START + deck.DELAY_SHARE * deck.ramp(slew) + lane.hold


def source_points(lane, pin, state, moving, slew, vdd):
    """PWL points of one input: the entering edge, if any, then the measured edge."""
    level, half = state[pin], deck.DELAY_SHARE * deck.ramp(slew)
    start = level if pin != lane.entered_by else 1 - level
    points = [(0.0, start)]
    if pin == lane.entered_by:
        points += [(deck.EDGE_START, start), (deck.EDGE_START + deck.ramp(slew), level)]
    if pin == moving:
        middle = edge_middle(lane, slew)
        points += [(middle - half, level), (middle + half, 1 - level)]
    return " ".join(f"{time:.6g} {vdd * value:g}" for time, value in points)


def deck_text(cell, ports, inputs, output, state, moving, slew, load, vdd, holds, settle, max_step):
    study = lanes(inputs, holds)
    stop = max(edge_middle(lane, slew) for lane in study) + deck.ramp(slew) + settle
    lines = [f"* hold study of {cell}", '.include "header.spice"', '.include "cell.spice"', f".option {deck.OPTIONS}"]
    for number, lane in enumerate(study):
        lines += ["", f"* {lane.name}", f"x{number} {' '.join(deck.node(number, port) for port in ports)} {cell}"]
        for port in ports:
            if port.upper() in deck.POWER:
                lines.append(f"{deck.source(number, port)} {deck.node(number, port)} 0 {vdd if deck.POWER[port.upper()] == 'vdd' else 0:g}")
        for pin in inputs:
            lines.append(f"{deck.source(number, pin)} {deck.node(number, pin)} 0 pwl({source_points(lane, pin, state, moving, slew, vdd)})")
        lines.append(f"c{number}_{output.lower()} {deck.node(number, output)} 0 {load:.6g}")
    saved = " ".join(f"v({deck.node(number, output)})" for number in range(len(study)))
    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran {max_step / 10:.6g} {stop:.6g} 0 {max_step:.6g}", f"wrdata hold.txt {saved}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), study


def study(corner, netlist_text, folder, cell=CELL, functions=None, state=STATE, moving=MOVING, slew=SLEW, load=LOAD,
          holds=HOLDS, settle=SETTLE, max_step=MAX_STEP):
    """[(lane, delay, transition)] of one edge, from DC first, then after each hold."""
    functions = functions or {"Y": "(A&!B) | (!A&B)"}
    (output, function), = functions.items()
    inputs = arcs.cell_inputs(functions)
    tree = arcs.expr.parse(function)
    after = dict(state) | {moving: 1 - state[moving]}
    rising = bool(arcs.expr.evaluate(tree, after))
    if arcs.expr.evaluate(tree, state) == rising:
        raise deck.DeckError(f"{moving} from {state} does not switch {output}")

    ports = deck.subckt_ports(netlist_text, cell)
    folder = Path(folder)
    runner.prepare(folder, corner, netlist_text)
    text, chosen = deck_text(cell, ports, inputs, output, state, moving, slew, load, corner.vdd, holds, settle, max_step)
    (folder / "hold.sp").write_text(text)
    log = runner.ngspice(folder / "hold.sp", folder / "hold.log", folder)
    deck.check_log(log)
    names = [f"v({deck.node(number, output)})" for number in range(len(chosen))]
    times, columns = deck.read_table((folder / "hold.txt").read_text(), names)

    found = []
    for number, lane in enumerate(chosen):
        wave = columns[names[number]]
        what = f"{lane.name}: {output}"
        middle = deck.last_crossing(times, wave, deck.DELAY_SHARE * corner.vdd, rising, what)
        low = deck.last_crossing(times, wave, deck.SLEW_LOW * corner.vdd, rising, what)
        high = deck.last_crossing(times, wave, deck.SLEW_HIGH * corner.vdd, rising, what)
        found.append((lane, middle - edge_middle(lane, slew), abs(high - low)))
    return found


def parse_state(text, inputs=tuple(STATE)):
    """{pin: level} from "A=0,B=1", naming every input once."""
    state = {}
    for item in text.split(","):
        pin, equals, level = item.strip().partition("=")
        if not equals or pin not in inputs or level not in ("0", "1") or pin in state:
            raise deck.DeckError(f"the state {text!r} must give each of {', '.join(inputs)} once as 0 or 1, as in A=1,B=1")
        state[pin] = int(level)
    if set(state) != set(inputs):
        raise deck.DeckError(f"the state {text!r} leaves out {', '.join(sorted(set(inputs) - set(state)))}")
    return state


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m library.char.hold", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--state", default="A=1,B=1", help="input levels before the edge (default A=1,B=1)")
    parser.add_argument("--moving", default=MOVING, help="the input whose edge is measured (default A)")
    parser.add_argument("--hold", type=float, action="append", metavar="NS",
                        help="time from entering the state to the edge, in ns (default 2 and 20)")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/char/hold")
    options = parser.parse_args(argv)
    try:
        corner = next(corner for corner in corners.load_corners() if corner.name == options.corner)
    except StopIteration:
        print(f"hold: no locked corner {options.corner}", file=sys.stderr)
        return 1
    holds = tuple(hold * 1e-9 for hold in options.hold) if options.hold else HOLDS
    try:
        state = parse_state(options.state)
        if options.moving not in state:
            raise deck.DeckError(f"{options.moving} is not an input of {CELL}")
        if not all(0 < hold < math.inf for hold in holds):
            raise deck.DeckError("every hold must be a finite time longer than 0 ns")
        netlist = (Path(options.netlists) / f"{CELL}.spice").read_text()
        found = study(corner, netlist, Path(options.work) / corner.name, state=state, moving=options.moving, holds=holds)
    except (OSError, deck.DeckError, runner.RunError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    levels = " ".join(f"{pin}={level}" for pin, level in state.items())
    print(f"hold study: {CELL} {options.moving} {'fall' if state[options.moving] else 'rise'} from {levels}, "
          f"slew {SLEW * 1e12:g} ps, load {LOAD * 1e15:g} fF, {corner.name}")
    reference = found[0][1]
    for lane, delay, transition in found:
        print(f"  {lane.name:28} delay {delay * 1e12:8.2f} ps ({(delay - reference) * 1e12:+.2f} ps), transition {transition * 1e12:8.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
