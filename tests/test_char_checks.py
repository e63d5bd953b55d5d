"""Characterised figures against a second simulation or a hand calculation, at tt."""

import os
import re
import shutil
from pathlib import Path

import pytest

from library import spice
from library.benches import pass_tail
from library.char import corners, deck, hold, runner
from library.char.__main__ import read_cells, build_plan, Job

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "otl12t__tt_025C_1v80.lib"
NETLISTS = ROOT / "build" / "extracted"
VDD = 1.8


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in corners.load_corners() if corner.name == "tt_025C_1v80")


@pytest.fixture(scope="module")
def slow_cold():
    return next(corner for corner in corners.load_corners() if corner.name == "ss_n40C_1v60")


def slow_cold_liberty():
    path = LIBERTY.with_name("otl12t__ss_n40C_1v60.lib")
    if not path.is_file():
        pytest.fail(f"no Liberty at {path}; run make liberty")
    return path.read_text()


def cell_leakage(text, cell):
    return attribute(block(text, f'cell ("{cell}")'), "cell_leakage_power") * 1e-9


@pytest.fixture(scope="module")
def liberty():
    if not LIBERTY.is_file():
        pytest.fail(f"no Liberty at {LIBERTY}; run make liberty")
    return LIBERTY.read_text()


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist at {path}; run make extract")
    return path.read_text()


# Liberty lookups
def block(text, opening):
    """The text of the group that starts with opening, braces balanced."""
    start = text.index(opening)
    depth, at = 0, text.index("{", start)
    for at in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start:at + 1]
    raise AssertionError(f"unbalanced group {opening}")


def groups(text, kind):
    found, at = [], 0
    while (at := text.find(f"{kind} (", at)) >= 0:
        found.append(block(text[at:], kind + " ("))
        at += 1
    return found


def numbers(text, key):
    match = re.search(rf'{key}\s*\(\s*"([^)]*)"\s*\)\s*;', text, re.S)
    return [float(word) for word in re.findall(r"[-+0-9.eE]+", match[1].replace('", \\\n', ",").replace('"', ""))]


def table(text, cell, pin, related, when, kind, group="timing"):
    """index_1, index_2 and the values (rows by index_1) of one timing or internal_power table."""
    mine = block(block(text, f'cell ("{cell}")'), f'pin ("{pin}")')
    for timing in groups(mine, group):
        if f'related_pin : "{related}";' in timing and (when is None or f'when : "{when}";' in timing):
            found = block(timing, f"{kind} (")
            first, second, values = numbers(found, "index_1"), numbers(found, "index_2"), numbers(found, "values")
            return first, second, [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]
    raise AssertionError(f"no timing of {cell} {pin} from {related} when {when}")


def attribute(text, key):
    return float(re.search(rf"{key} : ([-+0-9.eE]+);", text)[1])


# hold time
def test_deck_holds_each_state_from_dc():
    settings, cells = read_cells()
    job = Job(corners.load_corners()[0], "otl12t__xor2_1", netlist("otl12t__xor2_1"), Path("unused"), settings)
    found = build_plan(job, cells["otl12t__xor2_1"])
    text = deck.text(found, VDD, "header.spice", "cell.spice", settings.settle, settings.max_step, "hold check")
    assert not re.search(r"(?im)\buic\b|^\.ic\b|^\.nodeset\b", text)
    # every moving source sits at its start level from the operating point to the edge
    ramps = re.findall(r"(?:pwl\(|pwl\] = \[ )0 (\S+) (\S+) (\S+) (\S+) ([^\s)]+)", text)
    assert len(ramps) == sum(1 for copy in found.copies if copy.moving)
    for start, edge, held, _, final in ramps:
        assert float(edge) == pytest.approx(deck.EDGE_START, rel=1e-9, abs=0)
        assert held == start and final != start


def test_hold_times(typical, liberty, tmp_path, ngspice):
    found = hold.study(typical, netlist(hold.CELL), tmp_path)
    print(f"\n{hold.CELL} A fall from A=1 B=1, slew {hold.SLEW * 1e12:g} ps, load {hold.LOAD * 1e15:g} fF, tt")
    for lane, delay, transition in found:
        print(f"  {lane.name:28} delay {delay * 1e12:7.2f} ps ({(delay - found[0][1]) * 1e12:+.2f}), transition {transition * 1e12:.2f} ps")

    # the characteriser states DC, so its table must be the DC lane
    slews, loads, delays = table(liberty, hold.CELL, "Y", "A", "B", "cell_rise")
    stated = delays[slews.index(hold.SLEW * 1e9)][loads.index(hold.LOAD * 1e12)] * 1e-9
    assert found[0][1] == pytest.approx(stated, rel=0.01, abs=0)
    held = {lane.hold: delay for lane, delay, _ in found if lane.hold}
    assert set(held) == set(hold.HOLDS)
    assert all(abs(delay - stated) > 0.01 * stated for delay in held.values())


# leakage against a 10 us transient
def leakage_transient(corner, folder, state, entering):
    """Power from every source, averaged over 9 to 10 us after entering the state."""
    runner.prepare(folder, corner, netlist("otl12t__xor2_1"))
    before = {pin: level if pin != entering else 1 - level for pin, level in state.items()}
    sources = []
    for pin, level in state.items():
        if pin == entering:
            sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {VDD * before[pin]:g} 50p {VDD * before[pin]:g} 116.67p {VDD * level:g})")
        else:
            sources.append(f"v{pin.lower()} {pin.lower()} 0 {VDD * level:g}")
    inputs = " + ".join(f"i(v{pin.lower()})" for pin, level in state.items() if level)
    text = "\n".join([
        "* xor2_1 leakage after a 10 us transient", '.include "header.spice"', '.include "cell.spice"',
        f".option {deck.OPTIONS}",
        "x0 a b vgnd vnb vpb vpwr y otl12t__xor2_1", "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {VDD:g}", f"vvpwr vpwr 0 {VDD:g}",
        *sources, "cy y 0 1.083f", ".control", "tran 1n 10u 0 10n",
        f"let power = -{VDD:g}*(i(vvpwr) + i(vvpb){' + ' + inputs if inputs else ''})",
        "meas tran settled avg power from=9u to=10u", "quit", ".endc", ".end", ""])
    (folder / "leak.sp").write_text(text)
    log = runner.ngspice(folder / "leak.sp", folder / "leak.log", folder)
    return deck.printed(re.sub(r"(?m)\s+from=.*$", "", log), "settled")


def stated_leakage(liberty, cell, when):
    found = dict(re.findall(r'when : "([^"]*)";\s*value : (\S+);', block(liberty, f'cell ("{cell}")')))
    assert when in found, f"{cell} has no leakage when {when}"
    return float(found[when]) * 1e-9


def test_leakage_of_a_settled_state(typical, liberty, tmp_path, ngspice):
    # Y = 1, so the pass node is driven low and nothing creeps
    stated = stated_leakage(liberty, "otl12t__xor2_1", "A&!B")
    transient = leakage_transient(typical, tmp_path, {"A": 1, "B": 0}, "A")
    print(f"\nxor2_1 A&!B leakage: Liberty {stated * 1e9:.4g} nW, 10 us transient {transient * 1e9:.4g} nW")
    assert transient == pytest.approx(stated, rel=0.03, abs=0)


def test_leakage_of_a_creeping_state(typical, liberty, tmp_path, ngspice):
    # the pass node still creeps up at 10 us, so the DC figure is the floor
    stated = stated_leakage(liberty, "otl12t__xor2_1", "A&B")
    transient = leakage_transient(typical, tmp_path, {"A": 1, "B": 1}, "A")
    print(f"\nxor2_1 A&B leakage: Liberty (DC) {stated * 1e9:.4g} nW, 10 us transient {transient * 1e9:.4g} nW "
          f"({transient / stated:.2f} times)")
    assert stated > 0 and transient > stated


# leakage against gmin, at the cold slow corner where the pass nodes are hardest to hold
def operating_point_leakage(corner, folder, cell, gmin):
    """{state: (power from every source, pass node X)} at the DC operating point, at the gmin given."""
    runner.prepare(folder, corner, netlist(cell))
    vdd = corner.vdd
    lines = [f"* {cell} leakage at gmin {gmin:g}", '.include "header.spice"', '.include "cell.spice"',
             f".option {deck.OPTIONS}", f".option gmin={gmin:g}"]
    states = [(a, b) for a in (0, 1) for b in (0, 1)]
    for lane, (a, b) in enumerate(states):
        lines += [f"x{lane} a{lane} b{lane} 0 0 vdd{lane} vdd{lane} y{lane} {cell}", f"vp{lane} vdd{lane} 0 {vdd:g}",
                  f"va{lane} a{lane} 0 {vdd * a:g}", f"vb{lane} b{lane} 0 {vdd * b:g}", f"cy{lane} y{lane} 0 0.5f"]
    lines += [".control", "op"]
    for lane, (a, b) in enumerate(states):
        inputs = "".join(f" + i(v{pin}{lane})" for pin, level in (("a", a), ("b", b)) if level)
        lines += [f"let leak{lane} = -{vdd:g}*(i(vp{lane}){inputs})", f"let pass{lane} = v(x{lane}.x)",
                  f"print leak{lane}", f"print pass{lane}"]
    lines += ["quit", ".endc", ".end", ""]
    (folder / "leak.sp").write_text("\n".join(lines))
    log = runner.ngspice(folder / "leak.sp", folder / "leak.log", folder)
    spice.check_log(log, gmin)
    return {state: (deck.printed(log, f"leak{lane}"), deck.printed(log, f"pass{lane}")) for lane, state in enumerate(states)}


SWEEP = (1e-12, 1e-15, 1e-17, deck.GMIN, deck.GMIN / 10)


def test_leakage_does_not_move_with_gmin(slow_cold, tmp_path, ngspice):
    # A = B = 0 holds the pass node high, so gmin is the only other path off it
    figures = {}
    for cell in ("otl12t__xor2_1", "otl12t__gt1_1"):
        for gmin in SWEEP:
            try:
                figures[cell, gmin] = operating_point_leakage(slow_cold, tmp_path / f"{cell}_{gmin:g}", cell, gmin)[0, 0]
            except spice.SpiceError as error:
                figures[cell, gmin] = error
    print("\n!A&!B leakage and pass node at ss_n40C_1v60")
    for (cell, gmin), found in figures.items():
        print(f"  {cell:16} gmin {gmin:g}: " + (f"{found[0] * 1e12:.4g} pW, X at {found[1]:.4f} V" if isinstance(found, tuple) else str(found)))
    xor2 = figures["otl12t__xor2_1", deck.GMIN][0], figures["otl12t__xor2_1", deck.GMIN / 10][0]
    assert abs(xor2[0] - xor2[1]) < 0.05 * xor2[1]


def test_cold_leakage_is_the_gmin_free_figure(slow_cold, tmp_path, ngspice):
    stated = cell_leakage(slow_cold_liberty(), "otl12t__xor2_1")
    below = operating_point_leakage(slow_cold, tmp_path, "otl12t__xor2_1", deck.GMIN / 10)
    mean = sum(watts for watts, _ in below.values()) / len(below)
    print(f"\nxor2_1 leakage at ss_n40C_1v60: Liberty {stated * 1e12:.4g} pW, DC at gmin {deck.GMIN / 10:g} {mean * 1e12:.4g} pW")
    assert stated == pytest.approx(mean, rel=0.1, abs=0)


# pin capacitance, hand calculation
# Oxide and overlap figures of the kit's nfet_01v8 and pfet_01v8 model cards (toxe, cgso, cgdo, cf).
OXIDE = {"nfet": 4.148e-9, "pfet": 4.23e-9}
OVERLAP = {"nfet": 2.449068e-10 + 1.4067e-12, "pfet": 5.248925e-11 + 1.2e-11}
EPSILON_OXIDE = 3.9 * 8.854e-12


def hand_capacitance(text, pin):
    """Two thirds of the oxide over the drawn gate, overlaps with the drain's doubled, and the wiring."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and len(words) > 6 and words[2] == pin:
            kind = "nfet" if "nfet" in words[5] else "pfet"
            size = dict(word.split("=") for word in words[6:])
            width, length = float(size["w"]) * 1e-6, float(size["l"]) * 1e-6
            total += 2 / 3 * EPSILON_OXIDE / OXIDE[kind] * width * length
            total += 3 * OVERLAP[kind] * width
        elif line.startswith("Cw") and pin in words[1:3]:
            other = words[2] if words[1] == pin else words[1]
            # the output swings against the input
            total += float(words[3]) * (2 if other == "Y" else 1)
    return total


def test_pin_capacitance_by_hand(liberty):
    cell = block(liberty, 'cell ("otl12t__inv_1")')
    stated = attribute(block(cell, 'pin ("A")'), "capacitance") * 1e-12
    by_hand = hand_capacitance(netlist("otl12t__inv_1"), "A")
    print(f"\ninv_1 A: Liberty {stated * 1e15:.3f} fF, hand calculation {by_hand * 1e15:.3f} fF")
    assert stated == pytest.approx(by_hand, rel=0.25, abs=0)


# one table point in a deck of its own
def test_batched_point_matches_single_deck(typical, liberty, tmp_path, ngspice):
    slew, load = 0.15e-9, 2.345e-15
    runner.prepare(tmp_path, typical, netlist("otl12t__xor2_1"))
    start, rise = 50e-12, slew / 0.6
    text = "\n".join([
        "* xor2_1 B rise with A=1, one copy", '.include "header.spice"', '.include "cell.spice"', f".option {deck.OPTIONS}",
        "x0 a b vgnd vnb vpb vpwr y otl12t__xor2_1", "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {VDD:g}", f"vvpwr vpwr 0 {VDD:g}",
        f"va a 0 {VDD:g}", f"vb b 0 pwl(0 0 {start:g} 0 {start + rise:g} {VDD:g})", f"cy y 0 {load:g}",
        ".tran 1p 6n 0 10p",
        f".meas tran delay trig v(b) val={VDD / 2:g} rise=1 targ v(y) val={VDD / 2:g} fall=1",
        f".meas tran transition trig v(y) val={0.8 * VDD:g} fall=1 targ v(y) val={0.2 * VDD:g} fall=1",
        ".end", ""])
    (tmp_path / "single.sp").write_text(text)
    log = runner.ngspice(tmp_path / "single.sp", tmp_path / "single.log", tmp_path)
    single = {name: deck.printed(re.sub(r"(?m)\s+targ=.*$", "", log), name) for name in ("delay", "transition")}

    stated = {}
    for kind, name in (("cell_fall", "delay"), ("fall_transition", "transition")):
        slews, loads, values = table(liberty, "otl12t__xor2_1", "Y", "B", "A", kind)
        stated[name] = values[slews.index(slew * 1e9)][loads.index(load * 1e12)] * 1e-9
    print(f"\nxor2_1 B-Y@A fall at {slew * 1e12:g} ps, {load * 1e15:g} fF: Liberty {stated}, single deck {single}")
    for name in stated:
        assert stated[name] == pytest.approx(single[name], rel=0.03, abs=0)


# power of a toggling SPL cell
HOLD = 1e-6


@pytest.fixture(scope="module")
def toggling(typical, liberty, tmp_path_factory):
    """(energy a period in ngspice, energy a period from Liberty) with A toggling and B = 1."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed; this test simulates")
    tmp_path = tmp_path_factory.mktemp("toggle")
    hold, load, periods = HOLD, 0.5e-15, 4
    runner.prepare(tmp_path, typical, netlist("otl12t__xor2_1"))
    ramp, points = 10e-12 / 0.6, ["0 0"]
    for edge in range(2 * periods):
        start = (edge + 1) * hold
        low, high = (0, VDD) if edge % 2 == 0 else (VDD, 0)
        points += [f"{start:g} {low:g}", f"{start + ramp:g} {high:g}"]
    stop = (2 * periods + 1) * hold
    last = (2 * periods - 1) * hold
    text = "\n".join([
        "* xor2_1 A toggling with B = 1", '.include "header.spice"', '.include "cell.spice"', f".option {deck.OPTIONS}",
        "x0 a b vgnd vnb vpb vpwr y otl12t__xor2_1", "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {VDD:g}", f"vvpwr vpwr 0 {VDD:g}",
        f"va a 0 pwl({' '.join(points)})", f"vb b 0 {VDD:g}", f"cy y 0 {load:g}", ".control", f"tran 1n {stop:g} 0 10n",
        f"let power = -{VDD:g}*(i(vvpwr) + i(vvpb))",
        f"meas tran energy integ power from={last:g} to={last + 2 * hold:g}", "quit", ".endc", ".end", ""])
    (tmp_path / "toggle.sp").write_text(text)
    log = runner.ngspice(tmp_path / "toggle.sp", tmp_path / "toggle.log", tmp_path)
    simulated = deck.printed(re.sub(r"(?m)\s+from=.*$", "", log), "energy")

    internal = 0.0
    for kind in ("rise_power", "fall_power"):
        _, _, values = table(liberty, "otl12t__xor2_1", "Y", "A", "B", kind, group="internal_power")
        internal += values[0][0] * 1e-12
    leakage = (stated_leakage(liberty, "otl12t__xor2_1", "!A&B") + stated_leakage(liberty, "otl12t__xor2_1", "A&B")) * hold
    predicted = internal + load * VDD ** 2 + leakage
    return simulated, predicted


@pytest.mark.xfail(strict=True, reason="the pass node creeps for microseconds after each edge, so with each level "
                   "held 1 us xor2_1 draws about 1.5 times what its internal energy and DC leakage predict; "
                   "open as models:toggle_power")
def test_toggling_power(toggling):
    simulated, predicted = toggling
    print(f"\nxor2_1 A toggling, B = 1, {HOLD * 1e9:g} ns a level: {simulated * 1e15:.2f} fJ a period in ngspice, "
          f"{predicted * 1e15:.2f} fJ from Liberty ({simulated / predicted:.2f} times)")
    assert simulated == pytest.approx(predicted, rel=0.2, abs=0)


def test_toggling_power_with_the_tail(toggling, typical, tmp_path):
    # the bench's tail of the edge that takes X high, over the same microsecond
    simulated, predicted = toggling
    header = tmp_path / "header.spice"
    header.write_text(corners.header(typical))
    environ = {"PATH": os.environ["PATH"], "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(NETLISTS / "otl12t__xor2_1.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_CORNER": typical.name}
    assert pass_tail.HORIZON == HOLD
    tail = pass_tail.measure("otl12t__xor2_1", environ)["tail_high_a_rise_b1"] * 1e-15
    print(f"\nxor2_1 A toggling, B = 1: {simulated * 1e15:.2f} fJ a period in ngspice, {predicted * 1e15:.2f} fJ from Liberty "
          f"and {tail * 1e15:.2f} fJ of tail from the pass_tail bench")
    assert simulated == pytest.approx(predicted + tail, rel=0.05, abs=0)
