import itertools
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from library.char import arcs, corners, deck, expr, liberty, tables
from library.char.__main__ import CharError, loads, main, read_cells, read_settings

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
LEF = ROOT / "lef"
TYPICAL = "tt_025C_1v80"
INV = "otl12t__inv_1"
VDD = 1.8

INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
AND_OR = {"Y": "A&(B|C)"}
AND_OR_PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
XOR2 = {"Y": "(A&!B) | (!A&B)"}
GT1 = {"Y": "A&!B"}

# unequal axes, so a swapped table shows up
SLEWS = [20e-12, 200e-12]
LOADS = [1e-15, 4e-15, 16e-15]
MAX_TRANSITION = 1e-9


def truth(text, inputs):
    tree = expr.parse(text)
    return [expr.evaluate(tree, dict(zip(inputs, levels))) for levels in itertools.product((0, 1), repeat=len(inputs))]


def reference(function, count):
    return [int(bool(function(*levels))) for levels in itertools.product((0, 1), repeat=count)]


# expr: precedence
@pytest.mark.parametrize("text, function", [
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A^B&C", lambda a, b, c: (a ^ b) and c),
    ("A&B^C", lambda a, b, c: a and (b ^ c)),
    ("!A&B", lambda a, b, c: (not a) and b),
    ("!A|B&C", lambda a, b, c: (not a) or (b and c)),
    ("A'&B", lambda a, b, c: (not a) and b),
    ("A&B'", lambda a, b, c: a and not b),
    ("(A&B)'", lambda a, b, c: not (a and b)),
    ("(A|B)'|C", lambda a, b, c: (not (a or b)) or c),
])
def test_precedence(text, function):
    assert truth(text, ["A", "B", "C"]) == reference(function, 3)


def test_not_binds_before_xor():
    assert expr.parse("!A^B") == ("xor", ("not", ("pin", "A")), ("pin", "B"))
    assert expr.parse("A^B'") == ("xor", ("pin", "A"), ("not", ("pin", "B")))


@pytest.mark.parametrize("text, function", [
    ("A B", lambda a, b, c: a and b),
    ("A B|C", lambda a, b, c: (a and b) or c),
    ("A !B", lambda a, b, c: a and not b),
    ("A (B|C)", lambda a, b, c: a and (b or c)),
    ("A^B C", lambda a, b, c: (a ^ b) and c),
])
def test_space_is_and(text, function):
    assert truth(text, ["A", "B", "C"]) == reference(function, 3)


@pytest.mark.parametrize("text, levels", [
    ("1", [1, 1]), ("0", [0, 0]), ("A&1", [0, 1]), ("A|1", [1, 1]), ("A 0", [0, 0]), ("!0", [1, 1]),
])
def test_constants(text, levels):
    assert truth(text, ["A"]) == levels


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "", "  ", "A B)", "!", "A && B", "()", "A ^"])
def test_garbled_expression_refused(text):
    with pytest.raises(expr.ExpressionError):
        expr.parse(text)


def test_pins_of_expression():
    assert expr.pins(expr.parse("(A&!B) | C'")) == {"A", "B", "C"}


# arcs: groups
def test_xor2_groups():
    found = arcs.arc_groups(["A", "B"], XOR2)
    assert [(group.related, group.sense, group.when) for group in found] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    assert [group.sides for group in found] == [((("B", 0),),), ((("B", 1),),), ((("A", 0),),), ((("A", 1),),)]


def test_gt1_groups():
    found = arcs.arc_groups(["A", "B"], GT1)
    assert found == [arcs.ArcGroup("Y", "A", "positive_unate", ((("B", 0),),)),
                     arcs.ArcGroup("Y", "B", "negative_unate", ((("A", 1),),))]


def test_inv_group():
    assert arcs.arc_groups(["A"], {"Y": "!A"}) == [arcs.ArcGroup("Y", "A", "negative_unate", ((),))]


def test_gt1_quiet_changes():
    assert arcs.quiet_changes(["A", "B"], GT1) == [("A", (("B", 1),)), ("B", (("A", 0),))]


def test_several_sides_of_one_sense_make_one_group():
    first = arcs.arc_groups(["A", "B", "C"], AND_OR)[0]
    assert first.related == "A" and first.sense == "positive_unate" and first.when is None
    assert first.sides == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1)))


def test_group_changes_match_the_found_changes():
    found = set(arcs.changes(["A", "B", "C"], AND_OR))
    for group in arcs.arc_groups(["A", "B", "C"], AND_OR):
        for output_rises in (True, False):
            assert set(group.changes(output_rises)) <= found


# arcs: slowest side state
def change(level):
    return arcs.Change("A", "Y", (("B", 1), ("C", level)), True, True)


@pytest.mark.parametrize("delays, expected", [((30e-12, 20e-12), 0), ((20e-12, 30e-12), 1)])
def test_slowest_takes_greatest_delay(delays, expected):
    measured = {change(level): (delay, 50e-12) for level, delay in enumerate(delays)}
    assert arcs.slowest(measured) == change(expected)
    assert arcs.slowest(dict(reversed(measured.items()))) == change(expected)


def test_slowest_tie_goes_to_first_name():
    measured = {change(1): (20e-12, 40e-12), change(0): (20e-12, 50e-12)}
    assert change(0).name < change(1).name
    assert arcs.slowest(measured) == change(0)


@pytest.mark.parametrize("delay, transition", [(math.nan, 50e-12), (20e-12, math.nan), (math.inf, 50e-12)])
def test_slowest_refuses_nan(delay, transition):
    with pytest.raises(arcs.ArcError, match="not a number"):
        arcs.slowest({change(0): (10e-12, 50e-12), change(1): (delay, transition)})


def test_slowest_refuses_nothing():
    with pytest.raises(arcs.ArcError):
        arcs.slowest({})


# tables: a hand-built plan and results
def and_or_plan():
    return deck.plan("otl12t__probe_1", AND_OR_PORTS, AND_OR, SLEWS, LOADS)


def group_a(found):
    return next(group for group in found.groups if group.related == "A")


def side_energy(change):
    return 1e-14 * (1 + 2 * sum(level for _, level in change.side))


def rotation(found):
    """Timing of group A with its slowest side state moving from point to point.

    The slowest state gets the least transition, so a table that took each worst on its own would differ.
    """
    timing, expected = {}, {}
    for output_rises in (True, False):
        changes = group_a(found).changes(output_rises)
        for (row, slew), (column, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
            point = row * len(LOADS) + column + (0 if output_rises else 1)
            slowest = changes[point % len(changes)]
            others = [other for other in changes if other != slowest]
            timing[slowest, slew, load] = (50e-12 + point * 1e-12, 15e-12 + point * 1e-12)
            timing[others[0], slew, load] = (20e-12, 80e-12)
            timing[others[1], slew, load] = (30e-12, 90e-12)
            expected[output_rises, row, column] = timing[slowest, slew, load]
    return timing, expected


def hand_results(found, timing=None, leakage=1e-12, charge=2e-15):
    timing = timing or {}
    measured = []
    for copy in found.copies:
        if copy.kind == "leak":
            measured.append(deck.Result(copy, leakage=leakage))
        elif copy.kind == "arc":
            delay, transition = timing.get((copy.change, copy.slew, copy.load), (10e-12, 20e-12))
            energy = side_energy(copy.change) + copy.load * VDD ** 2
            measured.append(deck.Result(copy, delay=delay, slew=transition, energy=energy))
        elif copy.kind == "cap":
            measured.append(deck.Result(copy, energy=1e-15, charge=(charge if copy.rises else -charge) * VDD))
        else:
            measured.append(deck.Result(copy, energy=3e-16 if copy.rises else 1e-16))
    return measured


def assemble(found, measured):
    return tables.assemble(found, measured, VDD, 2.5, LOADS[-1], MAX_TRANSITION)


def test_delay_of_slowest_side_with_its_transition():
    found = and_or_plan()
    timing, expected = rotation(found)
    made = assemble(found, hand_results(found, timing))
    table = next(entry for entry in made.timing if entry.group.related == "A")
    for (output_rises, row, column), (delay, transition) in expected.items():
        edge = "rise" if output_rises else "fall"
        assert table.delay[edge][row][column] == delay
        assert table.transition[edge][row][column] == transition


def test_internal_energy_is_mean_less_load():
    found = and_or_plan()
    made = assemble(found, hand_results(found))
    group = group_a(found)
    table = next(entry for entry in made.timing if entry.group == group)
    mean = sum(side_energy(change) for change in group.changes(True)) / len(group.sides)
    assert mean == pytest.approx(1e-14 * 11 / 3, rel=1e-9, abs=0)
    for row in table.power["rise"]:
        assert row == pytest.approx([mean + load * VDD ** 2 / 2 for load in LOADS], rel=1e-9, abs=0)


def test_table_shape_follows_axes():
    found = and_or_plan()
    made = assemble(found, hand_results(found))
    for entry in made.timing:
        for edge in ("rise", "fall"):
            assert len(entry.delay[edge]) == len(SLEWS)
            assert all(len(row) == len(LOADS) for row in entry.delay[edge])


@pytest.mark.parametrize("scale, refused", [(1 + 1e-6, True), (1 - 1e-6, False)])
@pytest.mark.parametrize("hidden", [False, True])
def test_transition_limit(scale, refused, hidden):
    # hidden: the fastest side state never reaches the table, but its transition must still fit
    found = and_or_plan()
    timing, _ = rotation(found)
    if hidden:
        point = [key for key in timing if key[1:] == (SLEWS[0], LOADS[-1]) and not key[0].output_rises]
        chosen = min(point, key=lambda key: timing[key][0])
    else:
        chosen = max((key for key in timing if key[1:] == (SLEWS[-1], LOADS[-1]) and key[0].output_rises),
                     key=lambda key: timing[key][0])
    timing[chosen] = (timing[chosen][0], MAX_TRANSITION * scale)
    measured = hand_results(found, timing)
    if refused:
        with pytest.raises(tables.TableError, match="past max_transition"):
            assemble(found, measured)
    else:
        assert assemble(found, measured).timing


def test_missing_side_state_refused():
    found = and_or_plan()
    measured = hand_results(found)
    dropped = group_a(found).changes(False)[1]
    measured = [result for result in measured if result.copy.change != dropped or result.copy.slew != SLEWS[0]]
    with pytest.raises(tables.TableError, match="side state was not simulated"):
        assemble(found, measured)


@pytest.mark.parametrize("leakage", [-1.01e-16, -1e-12, math.nan, math.inf])
def test_negative_or_garbled_leakage_refused(leakage):
    found = and_or_plan()
    measured = hand_results(found)
    next(result for result in measured if result.copy.kind == "leak").leakage = leakage
    with pytest.raises(tables.TableError, match="leakage"):
        assemble(found, measured)


@pytest.mark.parametrize("leakage, written", [(-0.99e-16, 0.0), (0.0, 0.0), (0.99e-16, 0.0), (1.01e-16, 1.01e-16)])
def test_leakage_within_the_noise_is_zero(leakage, written):
    found = and_or_plan()
    measured = hand_results(found)
    first = next(result for result in measured if result.copy.kind == "leak")
    first.leakage = leakage
    state = dict(first.copy.state)
    assert dict((tuple(sorted(levels.items())), watts) for levels, watts in assemble(found, measured).leakage)[tuple(sorted(state.items()))] == written


@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("charge", [0.0, -1e-15])
def test_non_positive_input_charge_refused(rises, charge):
    found = and_or_plan()
    measured = hand_results(found)
    for result in measured:
        if result.copy.kind == "cap" and result.copy.moving == "B" and result.copy.rises == rises:
            result.charge = (charge if rises else -charge) * VDD
    with pytest.raises(tables.TableError, match="input charge"):
        assemble(found, measured)


def test_input_capacitance_from_charge():
    found = and_or_plan()
    made = assemble(found, hand_results(found, charge=2e-15))
    assert made.capacitance["B"] == pytest.approx((2e-15, 2e-15), rel=1e-9, abs=0)


@pytest.mark.parametrize("heavy", [0, -1])
def test_input_capacitance_is_largest_side_state(heavy):
    found = and_or_plan()
    measured = hand_results(found, charge=2e-15)
    rising = [result for result in measured if result.copy.kind == "cap" and result.copy.moving == "B" and result.copy.rises]
    assert len(rising) > 1
    rising[heavy].charge = 3e-15 * VDD
    made = assemble(found, measured)
    assert made.capacitance["B"] == pytest.approx((3e-15, 2e-15), rel=1e-9, abs=0)


def test_runs_hold_at_most_max_lanes():
    wide = {"Y": "A^B^C^D"}
    found = deck.plan("otl12t__probe_1", ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"], wide, SLEWS, LOADS)
    changes = arcs.changes(["A", "B", "C", "D"], wide)
    assert len(changes) == 64 > deck.MAX_LANES
    assert found.lanes == deck.MAX_LANES
    arc_copies = [copy for copy in found.copies if copy.kind == "arc"]
    assert len(arc_copies) == len(changes) * len(SLEWS) * len(LOADS)
    assert {copy.change for copy in arc_copies} == set(changes)


# deck: netlist ports
def test_subckt_ports_of_extracted_inv():
    assert deck.subckt_ports((NETLISTS / f"{INV}.spice").read_text(), INV) == INV_PORTS


def test_subckt_ports_across_continuation():
    text = f".subckt {INV} A VGND VNB\n+ VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    assert deck.subckt_ports(text, INV) == INV_PORTS


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .subckt"),
    (f".subckt {INV}x A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n", "no .subckt"),
    (f".subckt {INV} A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n", "no .ends"),
    (f".subckt {INV} A VGND VNB VPB VPWR Y\nCw0 A Y 1e-16\n* X1 Y A VPWR VPB\n.ends\n", "no transistor"),
])
def test_garbled_netlist_refused(text, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.subckt_ports(text, INV)


# deck: plan
def test_plan_runs():
    found = deck.plan(INV, INV_PORTS, {"Y": "!A"}, SLEWS, LOADS)
    assert [run.kind for run in found.runs] == ["op"] + ["tran"] * (len(SLEWS) * len(LOADS) + 1)
    assert len(found.runs[0].copies) == 2


@pytest.mark.parametrize("dropped", ["VPWR", "VNB"])
def test_plan_refuses_missing_power(dropped):
    with pytest.raises(deck.DeckError, match=f"no port {dropped}"):
        deck.plan(INV, [port for port in INV_PORTS if port != dropped], {"Y": "!A"}, SLEWS, LOADS)


@pytest.mark.parametrize("ports", [INV_PORTS + ["B"], ["A", "VGND", "VNB", "VPB", "VPWR", "Z"], INV_PORTS[1:]])
def test_plan_refuses_foreign_pins(ports):
    with pytest.raises(deck.DeckError, match="are not the function's"):
        deck.plan(INV, ports, {"Y": "!A"}, SLEWS, LOADS)


@pytest.mark.parametrize("slews, loads", [
    ([20e-12, 20e-12], LOADS),
    ([200e-12, 20e-12], LOADS),
    ([0.0, 20e-12], LOADS),
    (SLEWS, [1e-15, 1e-15, 4e-15]),
    (SLEWS, [4e-15, 1e-15]),
    (SLEWS, [-1e-15, 1e-15]),
])
def test_plan_refuses_axes_that_do_not_rise(slews, loads):
    with pytest.raises(deck.DeckError, match="positive and rising"):
        deck.plan(INV, INV_PORTS, {"Y": "!A"}, slews, loads)


def test_plan_takes_axes_that_barely_rise():
    found = deck.plan(INV, INV_PORTS, {"Y": "!A"}, [20e-12, 20.001e-12], [1e-15, 1.0001e-15])
    assert found.slews == [20e-12, 20.001e-12]


def test_plan_refuses_no_loads_for_cell_with_inputs():
    with pytest.raises(deck.DeckError):
        deck.plan(INV, INV_PORTS, {"Y": "!A"}, SLEWS, [])


def test_plan_of_tie_cell_needs_no_loads():
    found = deck.plan("otl12t__conb_1", ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"], {"HI": "1", "LO": "0"}, SLEWS, [])
    assert [run.kind for run in found.runs] == ["op"]


# deck: transient files
TABLE_TEXT = """ time              v(n0_y)           i(v0_vpwr)
 0.0000000000e+00  1.8000000000e+00 -1.0000000000e-12
 1.0000000000e-12  1.7000000000e+00 -2.0000000000e-06
 2.0000000000e-12  0.9000000000e+00 -1.0000000000e-12
"""


def test_read_table():
    times, columns = deck.read_table(TABLE_TEXT, ["v(n0_y)", "I(V0_VPWR)"])
    assert times == [0.0, 1e-12, 2e-12]
    assert columns["v(n0_y)"] == [1.8, 1.7, 0.9]
    assert columns["I(V0_VPWR)"][1] == -2e-6


def test_read_table_two_points_pass():
    times, _ = deck.read_table("\n".join(TABLE_TEXT.splitlines()[:3]), ["v(n0_y)"])
    assert len(times) == 2


@pytest.mark.parametrize("text, names, message", [
    (TABLE_TEXT, ["v(n0_y)", "v(n0_a)"], "no column v\\(n0_a\\)"),
    (TABLE_TEXT.replace(" 1.7000000000e+00", ""), ["v(n0_y)"], "unparsed transient line"),
    (TABLE_TEXT.replace("1.7000000000e+00", "1.70000x0000e+00"), ["v(n0_y)"], "unparsed transient line"),
    (TABLE_TEXT.replace("1.7000000000e+00", "nan"), ["v(n0_y)"], "unparsed|not a number"),
    (TABLE_TEXT.replace("1.7000000000e+00", "1e999"), ["v(n0_y)"], "not a number"),
    ("\n".join(TABLE_TEXT.splitlines()[:2]), ["v(n0_y)"], "fewer than two points"),
    ("", ["v(n0_y)"], "fewer than two points"),
    (TABLE_TEXT.replace("time", "index"), ["v(n0_y)"], "not time"),
])
def test_garbled_table_refused(text, names, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.read_table(text, names)


# deck: crossings
TIMES = [0.0, 1.0, 2.0, 3.0]


@pytest.mark.parametrize("values, rising, crosses", [
    ([0.0, 0.5, 0.9 + 1e-6, 0.5], True, True),
    ([0.0, 0.5, 0.9 - 1e-6, 0.5], True, False),
    ([1.8, 1.2, 0.9 - 1e-6, 1.2], False, True),
    ([1.8, 1.2, 0.9 + 1e-6, 1.2], False, False),
])
def test_crossing_at_the_level(values, rising, crosses):
    if crosses:
        assert 1.0 < deck.last_crossing(TIMES, values, 0.9, rising, "y") <= 2.0
    else:
        with pytest.raises(deck.DeckError, match="never"):
            deck.last_crossing(TIMES, values, 0.9, rising, "y")


@pytest.mark.parametrize("values, rising, expected", [
    ([0.0, 1.8, 0.0, 1.8], True, 2.5),
    ([1.8, 0.0, 1.8, 0.0], False, 2.5),
])
def test_last_crossing_is_taken(values, rising, expected):
    assert deck.crossings(TIMES, values, 0.9, rising) == [0.5, expected]
    assert deck.last_crossing(TIMES, values, 0.9, rising, "y") == pytest.approx(expected, rel=1e-9, abs=0)


def test_crossing_in_wrong_direction_refused():
    with pytest.raises(deck.DeckError, match="never falls"):
        deck.last_crossing([0.0, 1.0], [0.0, 1.8], 0.9, False, "y")


# deck: delivered charge
def test_delivered_trapezoid_above_standing_current():
    # excess over the standing -0.1 uA: 0, -1 uA, -0.5 uA, 0, at 0, 1, 2 and 4 ns
    times = [0.0, 1e-9, 2e-9, 4e-9]
    amperes = [-1e-7, -1.1e-6, -6e-7, -1e-7]
    assert deck.delivered(times, amperes) == pytest.approx(0.5e-15 + 0.75e-15 + 0.5e-15, rel=1e-9, abs=0)


def test_delivered_standing_current_only():
    assert deck.delivered([0.0, 1e-9, 3e-9], [-2e-7, -2e-7, -2e-7]) == pytest.approx(0.0, abs=1e-30)


# deck: synthetic ngspice output
OUTPUT_START, OUTPUT_RAMP, DRIFT_START = 20e-12, 50e-12, 300e-12
STEP, POINTS = 1e-12, 400


def ramp_between(time, start, stop, low, high):
    if time <= start:
        return low
    if time >= stop:
        return high
    return low + (high - low) * (time - start) / (stop - start)


def lane_columns(found, copy, lane, miss=0.0):
    """Straight-line waves for one lane. The outputs end miss volts short of their rail."""
    times = [index * STEP for index in range(POINTS)]
    columns = {}
    for pin in found.inputs:
        start, end = VDD * copy.before()[pin], VDD * copy.after()[pin]
        columns[f"v({deck.node(lane, pin)})"] = [
            ramp_between(time, deck.EDGE_START, deck.EDGE_START + deck.ramp(copy.slew), start, end) for time in times]
    for pin in found.outputs:
        tree = expr.parse(found.functions[pin])
        start, end = VDD * expr.evaluate(tree, copy.before()), VDD * expr.evaluate(tree, copy.after())
        edge = deck.edge_time(copy) + OUTPUT_START
        short = end - miss if end else end + miss
        columns[f"v({deck.node(lane, pin)})"] = [
            ramp_between(time, edge, edge + OUTPUT_RAMP, start, end) if time < DRIFT_START
            else ramp_between(time, DRIFT_START, times[-1], end, short) for time in times]
    pulse = [-1e-4 if 60e-12 <= time <= 80e-12 else -1e-9 for time in times]
    for port in (*deck.SUPPLIES, *found.inputs):
        columns[f"i({deck.source(lane, port)})"] = list(pulse)
    return times, columns


def wrdata(found, run):
    names = [name for lane in range(len(run.copies)) for name in deck.vectors(found, lane)]
    columns = {}
    for lane, copy in enumerate(run.copies):
        times, mine = lane_columns(found, copy, lane)
        columns |= mine
    lines = [" ".join(["time", *names])]
    for index, time in enumerate(times):
        lines.append(" ".join(f"{value:.10e}" for value in [time, *(columns[name][index] for name in names)]))
    return "\n".join(lines) + "\n"


@pytest.fixture
def inv_plan():
    return deck.plan(INV, INV_PORTS, {"Y": "!A"}, [60e-12], [1e-15])


@pytest.mark.parametrize("rises", [True, False])
def test_measure_settled_output(inv_plan, rises):
    copy = next(copy for copy in inv_plan.runs[1].copies if copy.rises == rises)
    times, columns = lane_columns(inv_plan, copy, 0, miss=0.99 * deck.SETTLED * VDD)
    result = deck.measure(inv_plan, copy, 0, times, columns, VDD)
    assert result.delay == pytest.approx(OUTPUT_START + OUTPUT_RAMP / 2, abs=1e-15)
    assert result.slew == pytest.approx(0.6 * OUTPUT_RAMP, abs=1e-15)
    assert result.energy == pytest.approx(2 * VDD * deck.delivered(times, columns["i(v0_vpwr)"]), rel=1e-9, abs=0)
    assert result.energy > 0


@pytest.mark.parametrize("rises", [True, False])
def test_measure_refuses_unsettled_output(inv_plan, rises):
    copy = next(copy for copy in inv_plan.runs[1].copies if copy.rises == rises)
    times, columns = lane_columns(inv_plan, copy, 0, miss=1.01 * deck.SETTLED * VDD)
    with pytest.raises(deck.DeckError, match="not settled"):
        deck.measure(inv_plan, copy, 0, times, columns, VDD)


LEAK_LOG = "run 0\nleak0_0 = 2.0823811425e-13\nleak0_1 = 5.0441236812e-10\n"


def reader(files):
    def read(name):
        if name not in files:
            raise FileNotFoundError(name)
        return files[name]
    return read


def inv_files(found):
    return {f"run{number}.txt": wrdata(found, run) for number, run in enumerate(found.runs) if run.kind == "tran"}


def test_results_of_every_copy(inv_plan):
    measured = deck.results(inv_plan, LEAK_LOG, reader(inv_files(inv_plan)), VDD)
    assert [result.copy for result in measured] == inv_plan.copies
    assert [result.leakage for result in measured[:2]] == [2.0823811425e-13, 5.0441236812e-10]
    timed = [result for result in measured if result.copy.kind == "arc"]
    assert len(timed) == 2
    assert all(result.delay == pytest.approx(OUTPUT_START + OUTPUT_RAMP / 2, abs=1e-15) for result in timed)


def test_results_refuse_missing_transient(inv_plan):
    files = inv_files(inv_plan)
    del files["run2.txt"]
    with pytest.raises(deck.DeckError, match="run 2 wrote no transient file"):
        deck.results(inv_plan, LEAK_LOG, reader(files), VDD)


@pytest.mark.parametrize("log, message", [
    (LEAK_LOG.replace("leak0_1 = 5.0441236812e-10\n", ""), "printed 0 values for leak0_1"),
    (LEAK_LOG + "leak0_0 = 2.0823811425e-13\n", "printed 2 values for leak0_0"),
    (LEAK_LOG.replace("5.0441236812e-10", "nan"), "unparsed value for leak0_1"),
])
def test_results_refuse_leakage_prints(inv_plan, log, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.results(inv_plan, log, reader(inv_files(inv_plan)), VDD)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x0.x0 n0_y n0_a n0_vgnd n0_vnb x0.sky130_fd_pr__nfet_nokit",
    "doAnalyses: TRAN:  Timestep too small; time = 5.1e-11, timestep = 1.25e-22: trouble with node \"n0_y\"",
    "run simulation(s) aborted",
])
def test_results_refuse_ngspice_error(inv_plan, line):
    with pytest.raises(deck.DeckError, match="ngspice"):
        deck.results(inv_plan, LEAK_LOG + line + "\n", reader(inv_files(inv_plan)), VDD)


# liberty
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_number_refuses_nan(value):
    with pytest.raises(liberty.LibertyError):
        liberty.number(value)


def test_number_format():
    assert liberty.number(0.0198776123) == "0.0198776"


@pytest.mark.parametrize("when, expected", [
    ("!B", "B == 1'b0"),
    ("A", "A == 1'b1"),
    ("(A&B) | (!A&!B)", "(A == 1'b1 && B == 1'b1) || (A == 1'b0 && B == 1'b0)"),
])
def test_sdf_condition(when, expected):
    assert liberty.sdf(when) == expected


LIB_SLEWS = [10e-12, 150e-12, 1.5e-9]
LIB_LOADS = [0.5e-15, 2e-15, 8e-15, 11e-15]
TABLE = re.compile(r'(\w+) \("(\w+)"\) \{\s*index_1 \("([^"]*)"\);\s*(?:index_2 \("([^"]*)"\);\s*)?values \(([^)]*)\);')


def xor2_tables():
    groups = arcs.arc_groups(["A", "B"], XOR2)
    made = tables.CellTables("otl12t__xor2_1", 8.76, XOR2, ["A", "B"], ["Y"], LIB_SLEWS, LIB_LOADS, 11e-15, 1.5e-9)
    for number, group in enumerate(groups):
        grid = [[(number + 1) * 1e-11 * (row + 1) * (column + 1) for column in range(len(LIB_LOADS))]
                for row in range(len(LIB_SLEWS))]
        made.timing.append(tables.Timing(group, {"rise": grid, "fall": grid}, {"rise": grid, "fall": grid},
                                         {"rise": grid, "fall": grid}))
    made.input_power.append(tables.InputPower("A", "B", [1e-15] * len(LIB_SLEWS), [2e-15] * len(LIB_SLEWS)))
    made.capacitance = {"A": (2.1e-15, 2.0e-15), "B": (3.1e-15, 3.0e-15)}
    made.leakage = [(dict(zip("AB", levels)), 1e-10 * (index + 1))
                    for index, levels in enumerate(itertools.product((0, 1), repeat=2))]
    return made


@pytest.fixture
def xor2_text():
    corner = corners.Corner(TYPICAL, "tt", VDD, 25.0)
    return liberty.library(corner, [xor2_tables()], "build/extracted/CELL.spice")


def words(text):
    return re.findall(r"[^\s,]+", text)


def test_library_tables_match_their_axes(xor2_text):
    found = TABLE.findall(xor2_text)
    assert len(found) == xor2_text.count("values (")
    two_axes = [entry for entry in found if entry[3]]
    assert len(two_axes) == 4 * 6
    for kind, template, first, second, values in found:
        rows = re.findall(r'"([^"]*)"', values)
        if second:
            assert len(rows) == len(words(first)) == len(LIB_SLEWS), kind
            assert all(len(words(row)) == len(words(second)) == len(LIB_LOADS) for row in rows), kind
        else:
            assert len(rows) == 1 and len(words(rows[0])) == len(words(first)) == len(LIB_SLEWS), kind


def test_library_scales_to_units(xor2_text):
    assert 'index_1 ("0.01, 0.15, 1.5");' in xor2_text
    assert 'index_2 ("0.0005, 0.002, 0.008, 0.011");' in xor2_text
    assert "rise_capacitance : 0.0021;" in xor2_text


def test_library_states_its_method(xor2_text):
    for line in ["input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
                 "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
                 "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_fall : 20;",
                 "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_fall : 80;",
                 "slew_derate_from_library : 1;"]:
        assert f"    {line}\n" in xor2_text
    header = xor2_text[:xor2_text.index("*/")]
    assert "The driver is a straight ramp" in header
    assert "DC operating point of each input state" in header
    assert "held from its DC operating point up to the edge" in header
    assert f"runs at gmin {deck.GMIN:g} S" in header
    assert "leaves out an SPL cell's pass-node tail" in header


def test_library_whens_carry_sdf_conditions(xor2_text):
    assert xor2_text.count('when : "!B";') == 2
    assert xor2_text.count("sdf_cond : \"B == 1'b0\";") == 1
    assert xor2_text.count("sdf_cond :") == 4


def test_library_refuses_mixed_slews():
    other = xor2_tables()
    other.slews = LIB_SLEWS[:-1] + [1.4e-9]
    with pytest.raises(liberty.LibertyError, match="share"):
        liberty.library(corners.Corner(TYPICAL, "tt", VDD, 25.0), [xor2_tables(), other], "x")


# __main__: loads, settings and the registry
def test_loads_rise_from_lightest_to_heaviest():
    found = loads(0.5e-15, 60e-15)
    assert len(found) == 5
    assert found[0] == 0.5e-15 and found[-1] == 60e-15
    assert all(lighter < heavier for lighter, heavier in zip(found, found[1:]))


@pytest.mark.parametrize("lightest, heaviest", [(1e-15, 1e-15), (2e-15, 1e-15), (0.0, 1e-15), (-1e-15, 1e-15)])
def test_loads_refuse_axis_that_does_not_rise(lightest, heaviest):
    with pytest.raises(CharError, match="do not rise"):
        loads(lightest, heaviest)


def test_loads_just_past_lightest_rise_or_are_refused():
    try:
        found = loads(1e-15, 1.00001e-15)
    except CharError:
        return
    assert all(lighter < heavier for lighter, heavier in zip(found, found[1:]))


SHARED = {"slews_ns": "[0.01, 0.04, 0.15, 0.5, 1.5]", "max_transition_ns": "1.5", "lightest_load_pf": "0.0005",
          "settle_ns": "8", "max_step_ps": "50"}


def settings_file(tmp_path, shared=SHARED):
    path = tmp_path / "settings.toml"
    path.write_text("\n".join(f"{key} = {value}" for key, value in shared.items()) + "\n")
    return path


def test_read_cells_of_the_library():
    settings, found = read_cells()
    assert max(settings.slews) <= settings.max_transition
    assert INV in found and "otl12t__tap_1" not in found


def test_read_settings_from_file(tmp_path):
    settings = read_settings(settings_file(tmp_path))
    assert settings.slews[-1] == pytest.approx(1.5e-9, rel=1e-9, abs=0)
    assert settings.lightest_load == pytest.approx(0.5e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("key", list(SHARED))
def test_read_settings_refuses_missing_key(tmp_path, key):
    shared = {name: value for name, value in SHARED.items() if name != key}
    with pytest.raises(CharError, match=key):
        read_settings(settings_file(tmp_path, shared))


def test_read_settings_refuses_unknown_key(tmp_path):
    with pytest.raises(CharError, match="unknown key slew_ns"):
        read_settings(settings_file(tmp_path, SHARED | {"slew_ns": "[0.1]"}))


@pytest.mark.parametrize("limit, refused", [("1.4999", True), ("1.5", False), ("1.5001", False)])
def test_read_settings_slews_against_max_transition(tmp_path, limit, refused):
    path = settings_file(tmp_path, SHARED | {"max_transition_ns": limit})
    if refused:
        with pytest.raises(CharError, match="pass max_transition"):
            read_settings(path)
    else:
        assert read_settings(path).max_transition == pytest.approx(float(limit) * 1e-9, rel=1e-9, abs=0)


def test_read_settings_refuses_garbled_toml(tmp_path):
    path = tmp_path / "settings.toml"
    path.write_text("slews_ns = \n")
    with pytest.raises(CharError, match="can't read"):
        read_settings(path)


def test_read_settings_refuses_empty_slews(tmp_path):
    with pytest.raises(CharError):
        read_settings(settings_file(tmp_path, SHARED | {"slews_ns": "[]"}))


def test_read_cells_refuses_garbled_registry(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[[cell]\nname = \n")
    with pytest.raises(CharError, match="can't read the cell registry"):
        read_cells(path)


# CLI
@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / f"otl12t__{TYPICAL}.lib").write_text("stale\n")
    return folder


def run_char(capsys, tmp_path, out, netlists, *arguments):
    code = main(["--netlists", str(netlists), "--lef", str(LEF), "--out", str(out), "--work", str(tmp_path / "work"),
                 *arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def assert_refused(code, err, out):
    assert code == 1
    assert "no Liberty file was written" in err
    assert not list(out.glob("otl12t__*.lib"))


def copied_netlists(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for path in NETLISTS.glob("*.spice"):
        shutil.copy(path, folder)
    return folder


def test_cli_missing_netlist(capsys, tmp_path, out):
    empty = tmp_path / "empty"
    empty.mkdir()
    code, _, err = run_char(capsys, tmp_path, out, empty, "--corner", TYPICAL)
    assert_refused(code, err, out)
    assert "run make extract" in err


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.index(".ends")],
    lambda text: text.replace(".subckt", ".subcircuit"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("X")),
], ids=["no_ends", "no_subckt", "no_transistor"])
def test_cli_garbled_netlist(capsys, tmp_path, out, garble):
    netlists = copied_netlists(tmp_path)
    path = netlists / f"{INV}.spice"
    path.write_text(garble(path.read_text()))
    code, _, err = run_char(capsys, tmp_path, out, netlists, "--corner", TYPICAL)
    assert_refused(code, err, out)
    assert INV in err


def test_cli_undecodable_netlist(capsys, tmp_path, out):
    netlists = copied_netlists(tmp_path)
    (netlists / f"{INV}.spice").write_bytes(b"\xff\xfe\x00garbled")
    code, _, err = run_char(capsys, tmp_path, out, netlists, "--corner", TYPICAL)
    assert_refused(code, err, out)


def test_cli_ngspice_failure(capsys, tmp_path, out):
    netlists = copied_netlists(tmp_path)
    path = netlists / f"{INV}.spice"
    text = path.read_text()
    assert "sky130_fd_pr__nfet_01v8 " in text
    path.write_text(text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ", 1))
    code, _, err = run_char(capsys, tmp_path, out, netlists, "--cell", INV, "--corner", TYPICAL, "--jobs", "1")
    assert_refused(code, err, out)
    assert "ngspice" in err


def test_cli_unknown_corner(capsys, tmp_path):
    folder = tmp_path / "out"
    code, _, err = run_char(capsys, tmp_path, folder, NETLISTS, "--corner", "nokit_corner")
    assert code == 1
    assert "no locked corner nokit_corner" in err
    assert "no Liberty file was written" in err
    assert not folder.exists() or not list(folder.glob("otl12t__*.lib"))


def test_cli_unknown_corner_removes_stale_liberty(capsys, tmp_path, out):
    code, _, err = run_char(capsys, tmp_path, out, NETLISTS, "--corner", TYPICAL, "--corner", "nokit_corner")
    assert_refused(code, err, out)


def test_cli_writes_inv_liberty(capsys, tmp_path, out):
    code, stdout, err = run_char(capsys, tmp_path, out, NETLISTS, "--cell", INV, "--corner", TYPICAL, "--jobs", "1")
    assert code == 0, err
    written = list(out.glob("*.lib"))
    assert written == [out / f"otl12t__{TYPICAL}.lib"]
    assert f"wrote {written[0]}" in stdout

    text = written[0].read_text()
    assert text.count("cell (") == 1
    cell = text[text.index(f'cell ("{INV}")'):]
    rise = next(entry for entry in TABLE.findall(cell) if entry[0] == "cell_rise")
    rows = [[float(word) for word in words(row)] for row in re.findall(r'"([^"]*)"', rise[4])]
    assert len(rows) == 5
    for row in rows:
        assert len(row) == 5
        assert all(value > 0 for value in row)
        assert all(lighter < heavier for lighter, heavier in zip(row, row[1:]))


def test_leakage_names_unique_over_split_runs():
    # sixteen input states take two operating points of eight lanes each
    wide = {"Y": "A^B^C^D"}
    found = deck.plan("otl12t__probe_1", ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"], wide, SLEWS, LOADS)
    assert sum(run.kind == "op" for run in found.runs) == 2
    text = deck.text(found, VDD, "header.spice", "cell.spice", 1e-9, 50e-12, "split")
    printed = re.findall(r"(?m)^print (\S+)$", text)
    assert len(printed) == 16 == len(set(printed))


def test_signoff_simulates_at_the_characteriser_gmin():
    options = tomllib.loads((ROOT / "signoff" / "otl12t.toml").read_text())["spice"]["options"]
    assert re.fullmatch(r"gmin=(\S+)", options.strip()) and float(options.split("=")[1]) == deck.GMIN
