"""One ngspice deck for one cell at one corner.

The deck holds a few copies of the cell (lanes), each with its own supplies, inputs and
load. A DC operating point gives the leakage of every input state, then one transient
for each table point moves every lane at once: each lane is one side state of an arc at
the same slew and load. Each transient starts from the DC operating point of its states.
"""

import math
import re
from dataclasses import dataclass, field

from .. import spice
from . import arcs, expr

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SUPPLIES = ("VPWR", "VPB")

# straight ramp, 20% to 80% is the slew
SLEW_SPAN = 0.6
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# every input edge starts here, from the DC operating point
EDGE_START = 50e-12
# signoff drives its leading edges at 50 ps, and the pin capacitance is taken at that slew
CAP_SLEW = 50e-12
SETTLED = 0.01
# More lanes in one transient cost more than they save, since every lane takes every time point of the others.
MAX_LANES = 8
# A pass node held high is carried only by subthreshold current, so any larger gmin sets its
# level, and with it the leakage and the next edge. signoff/otl12t.toml gives signoff's decks the same.
GMIN = 1e-18
OPTIONS = f"klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 gmin={GMIN:g}"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Copy:
    """One lane in one run: a state, the input that moves from it, and the load."""

    kind: str
    state: tuple
    moving: str = None
    rises: bool = True
    slew: float = 0.0
    load: float = 0.0
    change: arcs.Change = None

    def before(self):
        return dict(self.state)

    def after(self):
        levels = dict(self.state)
        if self.moving:
            levels[self.moving] = int(self.rises)
        return levels


@dataclass
class Run:
    kind: str
    copies: list


@dataclass
class Plan:
    cell: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    slews: list
    loads: list
    groups: list = field(default_factory=list)
    runs: list = field(default_factory=list)

    @property
    def lanes(self):
        return max(len(run.copies) for run in self.runs)

    @property
    def copies(self):
        return [copy for run in self.runs for copy in run.copies]


def subckt_ports(text, cell):
    """The ports of cell in the extracted netlist, in order. The cell must hold devices."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined)
    if not match:
        raise DeckError(f"the netlist holds no .subckt {cell}")
    ends = re.search(r"(?im)^\.ends\b", joined[match.end():])
    if not ends:
        raise DeckError(f"the .subckt {cell} in the netlist has no .ends")
    body = joined[match.end():match.end() + ends.start()]
    if not re.search(r"(?im)^\s*[xm]\S*\s", body):
        raise DeckError(f"the .subckt {cell} in the netlist holds no transistor")
    return [word for word in match[1].split() if "=" not in word]


def _rising(values):
    return len(values) == len(set(values)) and sorted(values) == list(values) and all(value > 0 for value in values)


def plan(cell, ports, functions, slews, loads):
    inputs = arcs.cell_inputs(functions)
    outputs = list(functions)
    signals = [port for port in ports if port.upper() not in POWER]
    missing = sorted(set(POWER) - {port.upper() for port in ports})
    if missing:
        raise DeckError(f"{cell}: the netlist has no port {', '.join(missing)}")
    if sorted(signals) != sorted(inputs + outputs):
        raise DeckError(f"{cell}: the netlist's pins {sorted(signals)} are not the function's {sorted(inputs + outputs)}")
    if not _rising(slews) or not slews:
        raise DeckError(f"{cell}: the slews must be positive and rising")
    if inputs and (not _rising(loads) or not loads):
        raise DeckError(f"{cell}: a cell with inputs needs loads that are positive and rising")

    found = Plan(cell, ports, inputs, outputs, functions, list(slews), list(loads))
    found.groups = arcs.arc_groups(inputs, functions)
    lightest = loads[0] if loads else 0.0

    found.runs.append(Run("op", [Copy("leak", tuple(sorted(levels.items())), load=lightest) for levels in arcs.states(inputs)]))

    # timing and output energy, every side state of every arc at each table point
    changes = arcs.changes(inputs, functions)
    if changes:
        for slew in slews:
            for load in loads:
                found.runs.append(Run("tran", [Copy("arc", tuple(sorted(change.before().items())), change.related,
                                                    change.input_rises, slew, load, change) for change in changes]))

    # input charge, for every change of each input, quiet ones too
    charged = []
    for pin in inputs:
        for levels in arcs.states([other for other in inputs if other != pin]):
            for rises in (True, False):
                charged.append(Copy("cap", tuple(sorted((levels | {pin: int(not rises)}).items())), pin, rises, CAP_SLEW, lightest))
    if charged:
        found.runs.append(Run("tran", charged))

    # input energy where no output moves
    quiet = arcs.quiet_changes(inputs, functions)
    for slew in slews if quiet else []:
        found.runs.append(Run("tran", [Copy("quiet", tuple(sorted((dict(side) | {pin: int(not rises)}).items())), pin, rises, slew, lightest)
                                       for pin, side in quiet for rises in (True, False)]))

    found.runs = [Run(run.kind, run.copies[start:start + MAX_LANES]) for run in found.runs
                  for start in range(0, max(len(run.copies), 1), MAX_LANES)]
    return found


def ramp(slew):
    return slew / SLEW_SPAN


def edge_time(copy):
    """When the moving input crosses the delay threshold."""
    return EDGE_START + DELAY_SHARE * ramp(copy.slew)


def stop_time(run, settle):
    return EDGE_START + max(ramp(copy.slew) for copy in run.copies) + settle


def node(lane, port):
    return f"n{lane}_{port.lower()}"


def source(lane, port):
    return f"v{lane}_{port.lower()}"


def pwl(copy, pin, vdd):
    start = vdd * copy.before()[pin]
    if pin != copy.moving:
        return f"0 {start:g} 1 {start:g}"
    end = vdd * copy.after()[pin]
    return f"0 {start:g} {EDGE_START:.6g} {start:g} {EDGE_START + ramp(copy.slew):.6g} {end:g}"


def idle(found):
    return Copy("idle", tuple((pin, 0) for pin in found.inputs), load=found.loads[0] if found.loads else 0.0)


def lane_copies(found, run):
    return run.copies + [idle(found)] * (found.lanes - len(run.copies))


def vectors(found, lane):
    names = [f"v({node(lane, pin)})" for pin in found.inputs + found.outputs]
    return names + [f"i({source(lane, port)})" for port in (*SUPPLIES, *found.inputs)]


def text(found, vdd, header, netlist, settle, max_step, title):
    first = found.runs[0]
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f".option {OPTIONS}"]
    for lane, copy in enumerate(lane_copies(found, first)):
        lines += ["", f"x{lane} {' '.join(node(lane, port) for port in found.ports)} {found.cell}"]
        for port in found.ports:
            if port.upper() in POWER:
                volts = vdd if POWER[port.upper()] == "vdd" else 0.0
                lines.append(f"{source(lane, port)} {node(lane, port)} 0 {volts:g}")
        for pin in found.inputs:
            lines.append(f"{source(lane, pin)} {node(lane, pin)} 0 pwl({pwl(copy, pin, vdd)})")
        for pin in found.outputs:
            lines.append(f"c{lane}_{pin.lower()} {node(lane, pin)} 0 {copy.load:.6g}")

    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    for number, run in enumerate(found.runs):
        lines.append(f"echo run {number}")
        if number:
            for lane, copy in enumerate(lane_copies(found, run)):
                lines += [f"alter @{source(lane, pin)}[pwl] = [ {pwl(copy, pin, vdd)} ]" for pin in found.inputs]
                lines += [f"alter c{lane}_{pin.lower()} = {copy.load:.6g}" for pin in found.outputs]
        if run.kind == "op":
            lines.append("op")
            for lane in range(len(run.copies)):
                lines += [f"let leak{number}_{lane} = {power_expression(found, lane, run.copies[lane], vdd)}", f"print leak{number}_{lane}"]
        else:
            saved = [name for lane in range(len(run.copies)) for name in vectors(found, lane)]
            lines.append("save " + " ".join(saved))
            lines.append(f"tran {max_step / 10:.6g} {stop_time(run, settle):.6g} 0 {max_step:.6g}")
            lines.append(f"wrdata run{number}.txt " + " ".join(saved))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def power_expression(found, lane, copy, vdd):
    """What the lane's sources deliver."""
    terms = [f"{vdd:g}*i({source(lane, port)})" for port in SUPPLIES]
    terms += [f"{vdd:g}*i({source(lane, pin)})" for pin in found.inputs if copy.before()[pin]]
    return f"-({' + '.join(terms)})"


def describe(copy):
    state = " ".join(f"{pin}={level}" for pin, level in copy.state)
    if copy.kind == "leak":
        return f"leakage at {state}"
    text = f"{copy.kind} {copy.moving} {'rise' if copy.rises else 'fall'} from {state}, slew {copy.slew * 1e12:g} ps, load {copy.load * 1e15:g} fF"
    if copy.change:
        text += f", {copy.change.output} {'rise' if copy.change.output_rises else 'fall'}"
    return text


# results

@dataclass
class Result:
    """What one copy measured. Times in s, energy in J, charge in C, power in W."""

    copy: Copy
    delay: float = math.nan
    slew: float = math.nan
    energy: float = math.nan
    charge: float = math.nan
    leakage: float = math.nan


def check_log(log):
    try:
        spice.check_log(log, GMIN)
    except spice.SpiceError as error:
        raise DeckError(str(error)) from None


def printed(log, name):
    """The value that ngspice printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise DeckError(f"ngspice printed {len(found)} values for {name}")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise DeckError(f"unparsed value for {name}: {found[0]}")
    return float(found[0])


def read_table(text, names):
    """{vector: [values]} from a wrdata file written with one scale and vector names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise DeckError("the transient file holds fewer than two points")
    header = [word.lower() for word in lines[0].split()]
    if header[0] != "time":
        raise DeckError(f"the transient file starts with {header[0]!r}, not time")
    absent = [name for name in names if name.lower() not in header]
    if absent:
        raise DeckError(f"the transient file has no column {', '.join(absent)}")
    columns = [[] for _ in header]
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise DeckError(f"unparsed transient line: {line.strip()[:80]}")
        for column, word in zip(columns, words):
            column.append(float(word))
    if not all(math.isfinite(value) for column in columns for value in column):
        raise DeckError("the transient file holds a value that is not a number")
    table = dict(zip(header, columns))
    return table["time"], {name: table[name.lower()] for name in names}


def crossings(times, values, level, rising):
    found = []
    for at in range(1, len(times)):
        before, after = values[at - 1] - level, values[at] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[at - 1] + (times[at] - times[at - 1]) * before / (before - after))
    return found


def last_crossing(times, values, level, rising, what):
    found = crossings(times, values, level, rising)
    if not found:
        raise DeckError(f"{what} never {'rises' if rising else 'falls'} through {level:.4g} V")
    return found[-1]


def delivered(times, amperes):
    """The charge that a source delivered, less its standing current at the end."""
    standing, total = amperes[-1], 0.0
    for at in range(1, len(times)):
        total += (amperes[at] + amperes[at - 1] - 2 * standing) / 2 * (times[at] - times[at - 1])
    return -total


def measure(found, copy, lane, times, columns, vdd):
    result = Result(copy)
    what = f"lane {lane} ({describe(copy)})"
    for pin in found.outputs:
        level = columns[f"v({node(lane, pin)})"][-1]
        expected = vdd * expr.evaluate(expr.parse(found.functions[pin]), copy.after())
        if abs(level - expected) > SETTLED * vdd:
            raise DeckError(f"{what}: {pin} ends at {level:.4g} V, not settled at {expected:g} V")
    result.energy = vdd * sum(delivered(times, columns[f"i({source(lane, port)})"]) for port in SUPPLIES)
    result.charge = delivered(times, columns[f"i({source(lane, copy.moving)})"])
    if copy.kind == "arc":
        output, rising = copy.change.output, copy.change.output_rises
        wave = columns[f"v({node(lane, output)})"]
        middle = last_crossing(times, wave, DELAY_SHARE * vdd, rising, f"{what}: {output}")
        low = last_crossing(times, wave, SLEW_LOW * vdd, rising, f"{what}: {output}")
        high = last_crossing(times, wave, SLEW_HIGH * vdd, rising, f"{what}: {output}")
        result.delay, result.slew = middle - edge_time(copy), abs(high - low)
    return result


def results(found, log, read, vdd):
    """Every copy's result. read(name) gives the text of a file that the deck wrote."""
    check_log(log)
    measured = []
    for number, run in enumerate(found.runs):
        if run.kind == "op":
            measured += [Result(copy, leakage=printed(log, f"leak{number}_{lane}")) for lane, copy in enumerate(run.copies)]
            continue
        names = [name for lane in range(len(run.copies)) for name in vectors(found, lane)]
        try:
            times, columns = read_table(read(f"run{number}.txt"), names)
        except OSError as error:
            raise DeckError(f"run {number} wrote no transient file ({error})") from None
        measured += [measure(found, copy, lane, times, columns, vdd) for lane, copy in enumerate(run.copies)]
    return measured
