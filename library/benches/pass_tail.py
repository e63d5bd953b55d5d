"""Supply energy of an SPL cell's pass-node tail (python3 -m library.benches.pass_tail CELL)."""

import math
import os
import sys
from pathlib import Path

from library import spice
from library.benches import pass_swing
from library.char import deck as char_deck
from library.char.__main__ import CharError, read_settings

# the characteriser's first table point, where signoff checks the energy
SLEW = 10e-12
LOAD = 0.5e-15
HORIZON = 1e-6
MAX_STEP = 1e-9
MINUTES = 10


class TailError(Exception):
    pass


def window_end(settle, slew=SLEW):
    """Where the characteriser's energy window of this edge ends."""
    return char_deck.EDGE_START + char_deck.ramp(slew) + settle


def tail_energy(times, amperes, standing, vdd, window, horizon):
    """Supply energy beyond the DC current that the characteriser's window leaves out, in J.

    amperes is the current out of the supply, times from the deck's start. The window
    counts the current at its end as standing, so that part of it is missed too.
    """
    if len(times) != len(amperes) or len(times) < 2:
        raise TailError("the transient has too few points")
    if not all(math.isfinite(value) for value in (*times, *amperes, standing)):
        raise TailError("the transient holds a value that is not a number")
    if not times[0] <= window < horizon <= times[-1]:
        raise TailError(f"the run from {times[0]:g} to {times[-1]:g} s does not hold {window:g} to {horizon:g} s")

    def at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment:
                share = (moment - times[index - 1]) / (times[index] - times[index - 1])
                return amperes[index - 1] + share * (amperes[index] - amperes[index - 1])
        return amperes[-1]

    # trapezoids from the window's end to the horizon, the ends interpolated
    inside = [(time, current) for time, current in zip(times, amperes) if window < time < horizon]
    points = [(window, at(window)), *inside, (horizon, at(horizon))]
    after = sum((right[1] + left[1] - 2 * standing) / 2 * (right[0] - left[0]) for left, right in zip(points, points[1:]))
    within = (at(window) - standing) * (window - times[0])
    return vdd * after, vdd * within


def deck(cell, ports, inputs, transitions, vdd, header, netlist, table_file, settle, title):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f".option {char_deck.OPTIONS}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    saved = []

    # an edge that leaves X high, and a copy held in the state after it for the DC current
    for number, step in enumerate(transitions, 1):
        after = dict(step.others) | {step.pin: step.rising}
        for copy, levels in (("e", None), ("s", after)):
            name = f"{copy}{number}"
            nets = {pin: f"{pin.lower()}{name}" for pin in inputs} | {pass_swing.OUTPUT: f"y{name}", pass_swing.NODE: f"x{name}"}
            nets |= {"VPWR": f"p{name}", "VPB": f"p{name}"}
            lines += [f"* {step.name} {'edge' if copy == 'e' else 'after it, held'}", f"Vp{name} p{name} 0 {vdd:g}"]
            for pin in inputs:
                if levels is not None:
                    lines.append(f"V{pin.lower()}{name} {nets[pin]} 0 {vdd * levels[pin]:g}")
                elif pin == step.pin:
                    first, last = (0, vdd) if step.rising else (vdd, 0)
                    edge = char_deck.EDGE_START
                    lines.append(f"V{pin.lower()}{name} {nets[pin]} 0 pwl(0 {first:g} {edge:g} {first:g} "
                                 f"{edge + char_deck.ramp(SLEW):g} {last:g})")
                else:
                    lines.append(f"V{pin.lower()}{name} {nets[pin]} 0 {vdd * dict(step.others)[pin]:g}")
            lines += [f"X{name} {pass_swing.connections(ports, inputs, nets)} {cell}", f"C{name} y{name} 0 {LOAD:g}"]
        control += [f"let standing{number} = -i(vps{number})", f"print standing{number}"]
        saved.append(f"i(vpe{number})")

    stop = char_deck.EDGE_START + HORIZON
    control += [f"tran {MAX_STEP / 100:g} {stop:g} 0 {MAX_STEP:g}", f"wrdata {table_file} " + " ".join(saved), ".endc"]
    return "\n".join([*lines, "", *control, ".end", ""])


def standing_currents(log, count):
    """The DC supply current of each held copy."""
    currents = []
    for number in range(1, count + 1):
        try:
            currents.append(char_deck.printed(log, f"standing{number}"))
        except char_deck.DeckError as error:
            raise TailError(str(error)) from None
    return currents


def measure(cell, environ):
    try:
        inputs, function = pass_swing.pass_node(cell)
        header = Path(pass_swing.setting(environ, "SIGNOFF_HEADER")).resolve()
        source = Path(pass_swing.setting(environ, "SIGNOFF_NETLIST"))
        folder = Path(pass_swing.setting(environ, "SIGNOFF_DIR")).resolve()
        vdd = float(pass_swing.setting(environ, "SIGNOFF_VDD"))
        netlist, ports = pass_swing.with_node_port(source.read_text(), cell)
        settings = read_settings()
    except (pass_swing.BenchError, CharError, OSError, UnicodeDecodeError) as error:
        raise TailError(str(error)) from None
    except ValueError:
        raise TailError(f"SIGNOFF_VDD is not a supply voltage: {environ['SIGNOFF_VDD']}") from None
    if not vdd > 0:
        raise TailError(f"SIGNOFF_VDD is not a supply voltage: {vdd:g}")
    if not header.is_file():
        raise TailError(f"no model header at {header}")
    corner = environ.get("SIGNOFF_CORNER", f"{vdd:g} V")

    folder.mkdir(parents=True, exist_ok=True)
    netlist_file, deck_file = folder / "pass_tail_cell.spice", folder / "pass_tail.sp"
    table_file, log_file = folder / "pass_tail.txt", folder / "pass_tail.log"
    table_file.unlink(missing_ok=True)
    transitions = pass_swing.rising_transitions(inputs, function)
    netlist_file.write_text(netlist)
    deck_file.write_text(deck(cell, ports, inputs, transitions, vdd, header, netlist_file, table_file, settings.settle,
                              f"pass_tail {cell} at {corner}"))

    try:
        log = spice.run(deck_file, log_file, folder, MINUTES, environ)
        spice.check_log(log, char_deck.GMIN)
        standing = standing_currents(log, len(transitions))
        names = [f"i(vpe{number})" for number in range(1, len(transitions) + 1)]
        times, columns = char_deck.read_table(table_file.read_text(), names)
    except (spice.SpiceError, char_deck.DeckError, OSError) as error:
        raise TailError(f"{error}; see {log_file}") from None

    figures = {}
    window = window_end(settings.settle)
    for number, step in enumerate(transitions, 1):
        amperes = [-value for value in columns[f"i(vpe{number})"]]
        after, within = tail_energy(times, amperes, standing[number - 1], vdd, window, char_deck.EDGE_START + HORIZON)
        figures[f"tail_{step.name}"] = (after + within) * 1e15
        figures[f"window_{step.name}"] = within * 1e15
    figures["tail"] = largest(figures)
    return figures


def largest(figures):
    tails = {name: value for name, value in figures.items() if name.startswith("tail_")}
    if not tails or not all(math.isfinite(value) for value in tails.values()):
        raise TailError(f"no usable tail among {', '.join(figures) or 'no figures'}")
    return max(tails.values())


def main(argv=None, environ=None):
    return pass_swing.run_command("pass_tail", measure, (TailError, OSError), argv, environ)


if __name__ == "__main__":
    sys.exit(main())
