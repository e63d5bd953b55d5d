"""Timing arcs of a combinational cell, found from its Liberty functions."""

import itertools
import math
from dataclasses import dataclass

from . import expr


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class Change:
    """One input moves while the others hold, and an output follows."""

    related: str
    output: str
    side: tuple
    input_rises: bool
    output_rises: bool

    @property
    def sense(self):
        return "positive_unate" if self.input_rises == self.output_rises else "negative_unate"

    @property
    def name(self):
        held = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.related}{'r' if self.input_rises else 'f'}_{self.output}{'r' if self.output_rises else 'f'}{held}"

    def before(self):
        return dict(self.side) | {self.related: int(not self.input_rises)}


@dataclass(frozen=True)
class ArcGroup:
    """One Liberty timing group: an output, its related input, a sense, and the side states its when allows."""

    output: str
    related: str
    sense: str
    sides: tuple
    when: str = None

    def changes(self, output_rises):
        input_rises = output_rises == (self.sense == "positive_unate")
        return [Change(self.related, self.output, side, input_rises, output_rises) for side in self.sides]


def trees(functions):
    try:
        return {output: expr.parse(text) for output, text in functions.items()}
    except expr.ExpressionError as error:
        raise ArcError(f"function: {error}") from None


def cell_inputs(functions):
    return sorted(set().union(*(expr.pins(tree) for tree in trees(functions).values())))


def states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def changes(inputs, functions):
    """Every single-input change that switches an output, in a fixed order."""
    found = []
    for output, tree in trees(functions).items():
        for related in inputs:
            others = [pin for pin in inputs if pin != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                for input_rises in (True, False):
                    before = dict(side) | {related: int(not input_rises)}
                    after = dict(side) | {related: int(input_rises)}
                    old, new = expr.evaluate(tree, before), expr.evaluate(tree, after)
                    if old != new:
                        found.append(Change(related, output, side, input_rises, bool(new)))
    return found


def quiet_changes(inputs, functions):
    """Single-input changes that leave every output where it was."""
    found = []
    parsed = trees(functions)
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            before = dict(side) | {related: 0}
            after = dict(side) | {related: 1}
            if all(expr.evaluate(tree, before) == expr.evaluate(tree, after) for tree in parsed.values()):
                found.append((related, side))
    return found


def minterm(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def when_of(sides):
    terms = [minterm(side) for side in sides]
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" if "&" in term else term for term in terms)


def arc_groups(inputs, functions):
    """One group for each output and related input, or one for each sense where the side state decides it."""
    groups = []
    found = changes(inputs, functions)
    for output in functions:
        for related in inputs:
            rising = [change for change in found if change.output == output and change.related == related and change.output_rises]
            senses = {}
            for change in rising:
                senses.setdefault(change.sense, []).append(change.side)
            if len(senses) == 1:
                (sense, sides), = senses.items()
                groups.append(ArcGroup(output, related, sense, tuple(sides)))
            else:
                for sense in ("positive_unate", "negative_unate"):
                    if sense in senses:
                        groups.append(ArcGroup(output, related, sense, tuple(senses[sense]), when_of(senses[sense])))
    return groups


def slowest(measured):
    """The change whose delay is the greatest, from {change: (delay, transition)}. Ties go to the first name."""
    if not measured:
        raise ArcError("no side state to choose from")
    for change, (delay, transition) in measured.items():
        if not (math.isfinite(delay) and math.isfinite(transition)):
            raise ArcError(f"{change.name}: delay {delay} or transition {transition} is not a number")
    return max(sorted(measured, key=lambda change: change.name), key=lambda change: measured[change][0])
