"""From the copies' results to a cell's Liberty tables."""

import math
from dataclasses import dataclass, field

from . import arcs

# The operating point's supply currents carry noise near 1e-17 A (conb_1, which has no
# current path, reads -9.4e-18 W at tt), so a state under 0.1 fW is written as 0.
LEAKAGE_NOISE = 1e-16


class TableError(ValueError):
    pass


@dataclass
class Timing:
    group: arcs.ArcGroup
    # [slew][load], seconds and joules
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)


@dataclass
class InputPower:
    pin: str
    when: str
    # [slew], joules
    rise: list
    fall: list


@dataclass
class CellTables:
    name: str
    area: float
    functions: dict
    inputs: list
    outputs: list
    slews: list
    loads: list
    max_capacitance: float
    max_transition: float
    timing: list = field(default_factory=list)
    input_power: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)


def mean(values, what):
    if not values:
        raise TableError(f"no value for {what}")
    return sum(values) / len(values)


def greatest(values, what):
    if not values:
        raise TableError(f"no value for {what}")
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{what}: {values} holds a value that is not a number")
    return max(values)


def worst_side(measured, what):
    """(delay, transition) of the slowest side state that the arc's when allows."""
    try:
        chosen = arcs.slowest(measured)
    except arcs.ArcError as error:
        raise TableError(f"{what}: {error}") from None
    return measured[chosen]


def assemble(plan, results, vdd, area, max_capacitance, max_transition):
    tables = CellTables(plan.cell, area, plan.functions, plan.inputs, plan.outputs, plan.slews, plan.loads,
                        max_capacitance, max_transition)
    arc_results = {(result.copy.change, result.copy.slew, result.copy.load): result for result in results if result.copy.kind == "arc"}

    for group in plan.groups:
        timing = Timing(group)
        for output_rises in (True, False):
            edge = "rise" if output_rises else "fall"
            delays, transitions, powers = [], [], []
            for slew in plan.slews:
                row_delay, row_transition, row_power = [], [], []
                for load in plan.loads:
                    what = f"{plan.cell} {group.related} to {group.output} {edge} at {slew * 1e12:g} ps, {load * 1e15:g} fF"
                    found = {change: arc_results.get((change, slew, load)) for change in group.changes(output_rises)}
                    if None in found.values():
                        raise TableError(f"{what}: a side state was not simulated")
                    delay, transition = worst_side({change: (result.delay, result.slew) for change, result in found.items()}, what)
                    # the load's own CV2/2 is the timer's switching power, not the cell's
                    energy = mean([result.energy for result in found.values()], what) - load * vdd ** 2 / 2
                    row_delay.append(delay)
                    row_transition.append(transition)
                    row_power.append(energy)
                delays.append(row_delay)
                transitions.append(row_transition)
                powers.append(row_power)
            timing.delay[edge], timing.transition[edge], timing.power[edge] = delays, transitions, powers
        tables.timing.append(timing)

    quiet = [result for result in results if result.copy.kind == "quiet"]
    for pin in plan.inputs:
        mine = [result for result in quiet if result.copy.moving == pin]
        if not mine:
            continue
        sides = sorted({tuple((other, level) for other, level in result.copy.state if other != pin) for result in mine})
        rows = {}
        for rises in (True, False):
            rows[rises] = [mean([result.energy for result in mine if result.copy.rises == rises and result.copy.slew == slew],
                                f"{plan.cell} {pin} quiet energy at {slew * 1e12:g} ps") for slew in plan.slews]
        tables.input_power.append(InputPower(pin, arcs.when_of(sides), rows[True], rows[False]))

    # the largest over the side states, since the Miller charge differs with them
    charged = [result for result in results if result.copy.kind == "cap"]
    for pin in plan.inputs:
        rise = greatest([result.charge / vdd for result in charged if result.copy.moving == pin and result.copy.rises], f"{pin} rise charge")
        fall = greatest([-result.charge / vdd for result in charged if result.copy.moving == pin and not result.copy.rises], f"{pin} fall charge")
        if rise <= 0 or fall <= 0:
            raise TableError(f"{plan.cell} {pin}: the input charge gives {rise:g} F rising and {fall:g} F falling")
        tables.capacitance[pin] = (rise, fall)

    for result in results:
        if result.copy.kind == "leak":
            tables.leakage.append((dict(result.copy.state), leakage(plan.cell, result)))
    if not tables.leakage:
        raise TableError(f"{plan.cell}: no leakage state was simulated")

    check_transitions(tables)
    check_side_states(tables, arc_results.values())
    return tables


def leakage(cell, result):
    """A state's leakage in W, 0 where it lies within the operating point's noise."""
    watts = result.leakage
    if not math.isfinite(watts) or watts < -LEAKAGE_NOISE:
        raise TableError(f"{cell} leakage at {dict(result.copy.state)} is {watts:g} W")
    return watts if watts >= LEAKAGE_NOISE else 0.0


def too_slow(tables, transition, what, slew, load):
    if not math.isfinite(transition) or transition > tables.max_transition:
        raise TableError(f"{tables.name} {what}: the transition is {transition * 1e9:.4g} ns at {slew * 1e9:g} ns, "
                         f"{load * 1e12:g} pF, past max_transition {tables.max_transition * 1e9:g} ns; lower max_capacitance")


def check_transitions(tables):
    """Every output transition in the tables must lie within max_transition."""
    for timing in tables.timing:
        for edge, rows in timing.transition.items():
            for slew, row in zip(tables.slews, rows):
                for load, transition in zip(tables.loads, row):
                    too_slow(tables, transition, f"{timing.group.related} to {timing.group.output} {edge}", slew, load)


def check_side_states(tables, results):
    """The same for the side states that the tables do not show."""
    for result in results:
        change = result.copy.change
        too_slow(tables, result.slew, f"{change.related} to {change.output} {'rise' if change.output_rises else 'fall'} "
                 f"from {dict(change.side)}", result.copy.slew, result.copy.load)
