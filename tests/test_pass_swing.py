import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from library.benches import pass_swing
from library.benches.pass_swing import BenchError, Transition

ROOT = Path(__file__).resolve().parents[1]
CELL = "otl12t__xor2_1"
NETLIST = ROOT / os.environ.get("PASS_SWING_NETLIST", f"build/extracted/{CELL}.spice")
VDD = 1.8
TWO_PHI_F = 0.7

# hand check bands
PASS_TOLERANCE = 0.10
TRIP_TOLERANCE = 0.10

XOR2_Y = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
GT1_Y = {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}

SMALL_NETLIST = """* probe
.subckt otl12t__xor2_1 A B VGND VNB VPB VPWR Y
X0 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
Cw0 X VGND 0.2f
.ends otl12t__xor2_1
"""


# least of the levels
@pytest.mark.parametrize("levels", [
    {"high_a_rise_b1": 0.84, "high_b_rise_a1": 0.81},
    {"high_b_rise_a1": 0.81, "high_a_rise_b1": 0.84},
])
def test_least_level(levels):
    assert pass_swing.least(levels) == ("high_b_rise_a1", 0.81)


def test_least_refuses_nan():
    with pytest.raises(BenchError, match="not a number"):
        pass_swing.least({"high_a_rise_b1": 0.84, "high_b_rise_a1": math.nan})


# crossings
def test_crossing_just_inside():
    xs = [0.0, 0.5, 1.0]
    assert pass_swing.crossing(xs, [1.8, 0.9, 0.1799], 0.18, "y") == pytest.approx(1.0, abs=1e-3)


def test_crossing_just_outside():
    with pytest.raises(BenchError, match="never reaches"):
        pass_swing.crossing([0.0, 0.5, 1.0], [1.8, 0.9, 0.1801], 0.18, "y")


def test_crossing_interpolates():
    assert pass_swing.crossing([0.7, 0.8], [0.9, 0.7], 0.75, "trip") == pytest.approx(0.775)


# ngspice output
def test_measures_read():
    text = "edge1               =  1.250000e-10\nhigh_a_rise_b1      =  8.377000e-01\n"
    assert pass_swing.parse_measures(text, ["high_a_rise_b1"]) == {"high_a_rise_b1": 0.8377}


def test_garbled_measure_line():
    text = "high_a_rise_b1      =  8.37#7000e-01\n"
    with pytest.raises(BenchError, match="unparsed ngspice line"):
        pass_swing.parse_measures(text, ["high_a_rise_b1"])


def test_missing_measure():
    text = "high_a_rise_b1      =  8.377000e-01\n"
    with pytest.raises(BenchError, match="no value for high_b_rise_a1"):
        pass_swing.parse_measures(text, ["high_a_rise_b1", "high_b_rise_a1"])


def test_failed_measure():
    text = " meas tran high_a_rise_b1 find v(x1) at=late1 failed!\n"
    with pytest.raises(BenchError, match="ngspice"):
        pass_swing.parse_measures(text, ["high_a_rise_b1"])


def test_garbled_sweep_line():
    text = " v-sweep v(xs) v(ys)\n 0.0 0.0 1.8\n 1.0e-03 1.0e-03\n"
    with pytest.raises(BenchError, match="unparsed sweep line"):
        pass_swing.parse_sweep(text, ["v(xs)", "v(ys)"])


# subcircuit header
def test_node_becomes_port():
    text, ports = pass_swing.with_node_port(SMALL_NETLIST, CELL)
    assert ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "X"]
    assert ".subckt otl12t__xor2_1 A B VGND VNB VPB VPWR Y X\n" in text
    assert "Cw0 X VGND 0.2f" in text


def test_continued_header_keeps_parameters():
    netlist = ".subckt otl12t__xor2_1 A B VGND\n+ VNB VPB VPWR Y mult=1\nX0 Y X VGND VNB nfet w=1\n.ends\n"
    text, ports = pass_swing.with_node_port(netlist, CELL)
    assert ports[-1] == "X"
    assert text.splitlines()[0] == ".subckt otl12t__xor2_1 A B VGND VNB VPB VPWR Y X mult=1"


def test_netlist_without_cell():
    with pytest.raises(BenchError, match="no subcircuit otl12t__xor2_1"):
        pass_swing.with_node_port(SMALL_NETLIST.replace("xor2_1", "gt1_1"), CELL)


def test_netlist_without_node():
    with pytest.raises(BenchError, match="no node X"):
        pass_swing.with_node_port(SMALL_NETLIST.replace(" X ", " XN "), CELL)


# transitions from the truth tables
def expected_transitions(table):
    """Every one-input change that takes Y from 1 to 0, which is X from 0 to 1."""
    found = set()
    for (a, b), y in table.items():
        if y == 1 and table[(1 - a, b)] == 0:
            found.add(("A", a == 0, (("B", bool(b)),)))
        if y == 1 and table[(a, 1 - b)] == 0:
            found.add(("B", b == 0, (("A", bool(a)),)))
    return found


@pytest.mark.parametrize("cell, table, count", [
    ("otl12t__xor2_1", XOR2_Y, 4),
    ("otl12t__gt1_1", GT1_Y, 2),
])
def test_transitions(cell, table, count):
    inputs, function = pass_swing.pass_node(cell)
    assert {vector: int(not function(*map(bool, vector))) for vector in table} == table
    found = pass_swing.rising_transitions(inputs, function)
    assert len(found) == count
    assert {(step.pin, step.rising, step.others) for step in found} == expected_transitions(table)


def test_gt1_transitions():
    inputs, function = pass_swing.pass_node("otl12t__gt1_1")
    assert pass_swing.rising_transitions(inputs, function) == [
        Transition("A", False, (("B", False),)),
        Transition("B", True, (("A", True),)),
    ]


# bench failures
def bench_environment(folder, netlist, header):
    """The variables that signoff sets for a command bench at tt, and its ngspice start-up file."""
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder / "run",
              "SIGNOFF_VDD": VDD, "SIGNOFF_TEMP": 25, "SIGNOFF_CORNER": "tt_025C_1v80", "SPICE_USERINIT_DIR": init}
    return dict(os.environ) | {name: str(value) for name, value in values.items()}


def printed_figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def test_missing_netlist(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environ = bench_environment(tmp_path, tmp_path / "absent.spice", header)
    assert pass_swing.main([CELL], environ) == 1
    out = capsys.readouterr()
    assert printed_figures(out.out) == {}
    assert "can't read the netlist" in out.err


def test_unknown_cell(tmp_path, capsys):
    environ = bench_environment(tmp_path, tmp_path / "absent.spice", tmp_path / "header.spice")
    assert pass_swing.main(["otl12t__inv_1"], environ) == 1
    assert "not an SPL cell" in capsys.readouterr().err


def test_failed_simulation(tmp_path, capsys, ngspice):
    # models left out on purpose, so ngspice stops at the first device
    header, netlist = tmp_path / "header.spice", tmp_path / "cell.spice"
    header.write_text("* no models\n")
    netlist.write_text(SMALL_NETLIST)
    assert pass_swing.main([CELL], bench_environment(tmp_path, netlist, header)) == 1
    out = capsys.readouterr()
    assert printed_figures(out.out) == {}
    assert "ngspice" in out.err


# hand check at tt
#
# We take Vt0, gamma, kn, kp and the inverter thresholds from one DC run of
# single devices with the netlist's own sizes. The lvt pass device is diode
# connected, as it is once its drain and gate sit at VDD, and its threshold at
# four source levels is the sqrt(Id) tangent from the steepest point. Gamma is
# a least-squares fit of those thresholds with 2phiF taken as 0.7 V. The
# inverter's devices are fitted to sqrt(Id) = sqrt(k) (|Vgs| - |Vt|) for |Vgs|
# from 0.6 to 1.2 V at |Vds| = VDD/2, which is where both sit near the trip.
#
# The square law cuts the pass device off at Vx = VDD - Vt(Vx). Subthreshold
# current carries the node a little past that by 1 ns, and much further by DC,
# so the 1 ns figure lies a few percent above the hand value (The first cells,
# section Pass-node swing and trip point, gives both). Both figures are held
# to 10%, which still rejects a factor of 2 either way, the pass level solved
# as Vx = Vt(Vx), and a trip with kn and kp swapped.

SOURCE_LEVELS = (0.0, 0.4, 0.8, 1.2)


def netlist_devices(text):
    """The pass device that B drives onto X, and the output inverter's devices, as (model, parameters) lists."""
    passing, pulldown, pullup = [], [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "sky130_fd_pr__" not in words[5]:
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        device = (words[5], " ".join(words[6:]))
        if "lvt" in words[5] and gate == "B" and "X" in (drain, source):
            passing.append(device)
        elif gate == "X" and "nfet" in words[5]:
            pulldown.append(device)
        elif gate == "X" and "pfet" in words[5]:
            pullup.append(device)
    return passing, pulldown, pullup


def kit_header(corner="tt"):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no sky130 model library at {library}")
    section = re.search(rf"(?ms)^\.lib {corner}\s*$(.*?)^\.endl", library.read_text())[1]
    lines = []
    for line in section.splitlines():
        if line.startswith(".include"):
            included = library.parent / line.split()[1].strip("'\"")
            lines.append(f".include {included}")
        elif line.startswith("."):
            lines.append(line)
    return "\n".join([*lines, ".option seed=1", ".temp 25", f".param vdd={VDD}", ""])


def device_deck(header, passing, pulldown, pullup, sweep_file):
    lvt_model, lvt_parameters = passing[0]
    lines = ["* single devices at tt", f'.include "{header}"', f"Vpwr vpwr 0 {VDD}", f"Vhalf half 0 {VDD / 2}", "Vg vg 0 0"]

    # lvt pass device, diode connected, source raised
    for number, level in enumerate(SOURCE_LEVELS):
        lines += [f"Vs{number} s{number} 0 {level}", f"Eg{number} g{number} s{number} vg 0 1", f"Vm{number} g{number} d{number} 0",
                  f"Xlvt{number} d{number} g{number} s{number} 0 {lvt_model} {lvt_parameters}"]

    # output inverter devices at |Vds| = VDD/2
    lines.append("Vdn dn half 0")
    lines += [f"Xn{number} dn vg 0 0 {model} {parameters}" for number, (model, parameters) in enumerate(pulldown)]
    lines += ["Egp gp 0 vpwr vg 1", "Vdp half dp 0"]
    lines += [f"Xp{number} dp gp vpwr vpwr {model} {parameters}" for number, (model, parameters) in enumerate(pullup)]

    currents = " ".join([*(f"i(vm{number})" for number in range(len(SOURCE_LEVELS))), "i(vdn)", "i(vdp)"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vg 0 {VDD} 0.005",
              f"wrdata {sweep_file} {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


def steepest_extrapolation(vgs, currents):
    roots = [math.sqrt(abs(current)) for current in currents]
    slopes = [(roots[n + 1] - roots[n - 1]) / (vgs[n + 1] - vgs[n - 1]) for n in range(1, len(vgs) - 1)]
    n = max(range(len(slopes)), key=slopes.__getitem__) + 1
    return vgs[n] - roots[n] / slopes[n - 1]


def square_law_fit(vgs, currents, low=0.6, high=1.2):
    points = [(v, math.sqrt(abs(current))) for v, current in zip(vgs, currents) if low <= v <= high]
    mean_v = sum(v for v, _ in points) / len(points)
    mean_root = sum(root for _, root in points) / len(points)
    slope = sum((v - mean_v) * (root - mean_root) for v, root in points) / sum((v - mean_v) ** 2 for v, _ in points)
    return mean_v - mean_root / slope, slope ** 2


def body_effect(vt0, gamma):
    return lambda vsb: vt0 + gamma * (math.sqrt(TWO_PHI_F + vsb) - math.sqrt(TWO_PHI_F))


def solve(function, low=0.0, high=VDD):
    """The root of a function that falls through zero between low and high."""
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return (low + high) / 2


def trip_point(vtn, kn, vtp, kp):
    ratio = math.sqrt(kp / kn)
    return (vtn + ratio * (VDD - vtp)) / (1 + ratio)


def within(measured, hand, tolerance):
    return abs(measured - hand) <= tolerance * abs(hand)


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed; the hand check simulates")
    if not NETLIST.is_file():
        pytest.fail(f"no netlist at {NETLIST}: run 'make extract' once the xor2_1 layout is drawn, "
                    "or point PASS_SWING_NETLIST at a netlist of the cell")
    folder = tmp_path_factory.mktemp("pass_swing_tt")
    header = folder / "header.spice"
    header.write_text(kit_header())
    environ = bench_environment(folder, NETLIST, header)

    # the bench, as signoff starts it
    done = subprocess.run([sys.executable, "-m", "library.benches.pass_swing", CELL], cwd=ROOT,
                          env=environ, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"the bench failed at tt: {done.stderr}")
    figures = {name: float(value) for name, value in printed_figures(done.stdout).items()}

    # single devices of the netlist's sizes
    passing, pulldown, pullup = netlist_devices(NETLIST.read_text())
    if not (passing and pulldown and pullup):
        pytest.fail(f"{NETLIST}: no lvt pass device driven by B, or no output inverter on X")
    deck, log, sweep_file = folder / "devices.sp", folder / "devices.log", folder / "devices.txt"
    deck.write_text(device_deck(header, passing, pulldown, pullup, sweep_file))
    pass_swing.check_log(pass_swing.run_ngspice(deck, log, folder, environ))
    columns = [*(f"i(vm{number})" for number in range(len(SOURCE_LEVELS))), "i(vdn)", "i(vdp)"]
    return figures, pass_swing.parse_sweep(sweep_file.read_text(), ["v-sweep", *columns])


@pytest.fixture(scope="module")
def hand(tt_run):
    _, sweep = tt_run
    vgs = sweep["v-sweep"]
    thresholds = [steepest_extrapolation(vgs, sweep[f"i(vm{number})"]) for number in range(len(SOURCE_LEVELS))]
    rises = [math.sqrt(TWO_PHI_F + level) - math.sqrt(TWO_PHI_F) for level in SOURCE_LEVELS]
    gamma = sum(x * (vt - thresholds[0]) for x, vt in zip(rises, thresholds)) / sum(x * x for x in rises)
    vtn, kn = square_law_fit(vgs, sweep["i(vdn)"])
    vtp, kp = square_law_fit(vgs, sweep["i(vdp)"])
    return {"vt0": thresholds[0], "gamma": gamma, "vtn": vtn, "kn": kn, "vtp": vtp, "kp": kp}


def test_bench_prints_every_figure(tt_run):
    figures, _ = tt_run
    assert set(figures) == {"high_a_rise_b1", "high_a_fall_b0", "high_b_rise_a1", "high_b_fall_a0",
                            "swing", "trip", "x10", "margin", "trip_margin"}
    assert figures["swing"] == min(figures[name] for name in figures if name.startswith("high_"))
    assert figures["margin"] == pytest.approx(figures["swing"] - figures["x10"], abs=2e-4)


def test_pass_high_against_square_law(tt_run, hand):
    figures, _ = tt_run
    threshold = body_effect(hand["vt0"], hand["gamma"])
    level = solve(lambda vx: VDD - threshold(vx) - vx)
    measured = figures["high_b_rise_a1"]
    print(f"\npass level at tt: bench {measured:.4f} V after 1 ns, square law {level:.4f} V")
    assert 0.3 < hand["vt0"] < 0.8 and 0 < hand["gamma"] < 1
    assert within(measured, level, PASS_TOLERANCE), f"1 ns level {measured:.3f} V, square law {level:.3f} V"

    # wrong sense and factors of 2
    assert not within(measured, solve(lambda vx: threshold(vx) - vx), PASS_TOLERANCE)
    assert not within(measured, 2 * level, PASS_TOLERANCE)
    assert not within(measured, level / 2, PASS_TOLERANCE)


def test_trip_against_square_law(tt_run, hand):
    figures, _ = tt_run
    trip = trip_point(hand["vtn"], hand["kn"], hand["vtp"], hand["kp"])
    measured = figures["trip"]
    swapped = trip_point(hand["vtn"], hand["kp"], hand["vtp"], hand["kn"])
    print(f"\ntrip at tt: bench {measured:.4f} V, square law {trip:.4f} V, {swapped:.4f} V with kn and kp swapped")
    assert within(measured, trip, TRIP_TOLERANCE), f"trip {measured:.3f} V, square law {trip:.3f} V"

    # kn and kp swapped, and factors of 2
    assert not within(measured, swapped, TRIP_TOLERANCE)
    assert not within(measured, 2 * trip, TRIP_TOLERANCE)
    assert not within(measured, trip / 2, TRIP_TOLERANCE)
