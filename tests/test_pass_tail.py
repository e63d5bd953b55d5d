import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from library.benches import pass_tail
from library.char import corners, deck

ROOT = Path(__file__).resolve().parents[1]
CELL = "otl12t__xor2_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
VDD = 1.8
NANO = 1e-9


def steady(level, stop=2e-6, points=2001):
    times = [stop * index / (points - 1) for index in range(points)]
    return times, [level] * points


# energy beyond the standing current
def test_standing_current_alone_gives_nothing():
    times, amperes = steady(2 * NANO)
    after, within = pass_tail.tail_energy(times, amperes, 2 * NANO, VDD, 8e-9, 1e-6)
    assert after == pytest.approx(0, abs=1e-24) and within == pytest.approx(0, abs=1e-24)


def test_one_nanoamp_above_standing_for_the_rest_of_the_microsecond():
    times, amperes = steady(3 * NANO)
    after, within = pass_tail.tail_energy(times, amperes, 2 * NANO, VDD, 8e-9, 1e-6)
    assert after == pytest.approx(VDD * 1e-9 * (1e-6 - 8e-9), rel=1e-9)
    assert within == pytest.approx(VDD * 1e-9 * 8e-9, rel=1e-9)


def test_current_below_standing_counts_negative():
    times, amperes = steady(1 * NANO)
    after, _ = pass_tail.tail_energy(times, amperes, 2 * NANO, VDD, 8e-9, 1e-6)
    assert after == pytest.approx(-VDD * 1e-9 * (1e-6 - 8e-9), rel=1e-9)


def test_a_step_between_points_is_interpolated():
    times, amperes = [0.0, 4e-9, 12e-9, 1e-6], [0.0, 0.0, 8 * NANO, 8 * NANO]
    after, within = pass_tail.tail_energy(times, amperes, 0.0, 1.0, 8e-9, 1e-6)
    assert within == pytest.approx(4 * NANO * 8e-9)
    assert after == pytest.approx((4 + 8) / 2 * NANO * 4e-9 + 8 * NANO * (1e-6 - 12e-9))


@pytest.mark.parametrize("window, horizon", [(8e-9, 2.0000001e-6), (-1e-12, 1e-6), (1e-6, 1e-6)])
def test_run_that_does_not_hold_the_span(window, horizon):
    times, amperes = steady(NANO)
    with pytest.raises(pass_tail.TailError, match="does not hold"):
        pass_tail.tail_energy(times, amperes, 0.0, VDD, window, horizon)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_current(bad):
    times, amperes = steady(NANO)
    amperes[10] = bad
    with pytest.raises(pass_tail.TailError, match="not a number"):
        pass_tail.tail_energy(times, amperes, 0.0, VDD, 8e-9, 1e-6)


def test_too_few_points():
    with pytest.raises(pass_tail.TailError, match="too few"):
        pass_tail.tail_energy([0.0], [NANO], 0.0, VDD, 0.0, 1e-6)


@pytest.mark.parametrize("figures", [
    {"tail_high_a_rise_b1": 29.7, "window_high_a_rise_b1": 40.0, "tail_high_b_rise_a1": 29.5},
    {"tail_high_b_rise_a1": 29.5, "tail_high_a_rise_b1": 29.7, "window_high_a_rise_b1": 40.0},
])
def test_largest_tail_in_either_order(figures):
    assert pass_tail.largest(figures) == 29.7


@pytest.mark.parametrize("figures", [{}, {"window_high_a_rise_b1": 1.0}, {"tail_high_a_rise_b1": math.nan}])
def test_no_usable_tail(figures):
    with pytest.raises(pass_tail.TailError):
        pass_tail.largest(figures)


def test_window_ends_where_the_characteriser_stops():
    assert pass_tail.window_end(8e-9) == pytest.approx(deck.stop_time(deck.Run("tran", [deck.Copy("arc", (), slew=pass_tail.SLEW)]), 8e-9))


# the bench as signoff starts it
def environment(folder, netlist, vdd="1.8"):
    header = folder / "header.spice"
    header.write_text(corners.header(next(corner for corner in corners.load_corners() if corner.name == "tt_025C_1v80")))
    return {"PATH": shutil.os.environ["PATH"], "HOME": "/nonexistent", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_VDD": vdd,
            "SIGNOFF_CORNER": "tt_025C_1v80"}


@pytest.mark.parametrize("change", [{"SIGNOFF_VDD": "1.8V"}, {"SIGNOFF_VDD": "0"}, {"SIGNOFF_NETLIST": "absent.spice"},
                                    {"SIGNOFF_HEADER": "absent.spice"}])
def test_unusable_setting_fails(tmp_path, capsys, change):
    environ = environment(tmp_path, NETLIST) | change
    assert pass_tail.main([CELL], environ) == 1
    assert "pass_tail" in capsys.readouterr().err


def test_missing_setting_fails(tmp_path, capsys):
    environ = environment(tmp_path, NETLIST)
    del environ["SIGNOFF_DIR"]
    assert pass_tail.main([CELL], environ) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert pass_tail.main(["otl12t__inv_1"], environment(tmp_path, NETLIST)) == 1


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed; this test simulates")
    if not NETLIST.is_file():
        pytest.fail(f"no netlist at {NETLIST}; run make extract")
    folder = tmp_path_factory.mktemp("pass_tail_tt")
    done = subprocess.run([sys.executable, "-m", "library.benches.pass_tail", CELL], cwd=ROOT,
                          env=environment(folder, NETLIST), capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        pytest.fail(f"the bench failed at tt: {done.stderr}")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return folder / "run", figures


def power_law_integral(samples):
    """Integral of a current taken as a power law of time between each pair of samples."""
    total = 0.0
    for (start, first), (end, last) in zip(samples, samples[1:]):
        exponent = math.log(last / first) / math.log(end / start)
        total += first * start / (exponent + 1) * ((end / start) ** (exponent + 1) - 1)
    return total


def test_tail_against_a_hand_integration(typical_run):
    folder, figures = typical_run
    name = "high_a_rise_b1"
    log = (folder / "pass_tail.log").read_text()
    number = 1 + [key for key in figures if key.startswith("tail_")].index(f"tail_{name}")
    standing = deck.printed(log, f"standing{number}")
    times, columns = deck.read_table((folder / "pass_tail.txt").read_text(), [f"i(vpe{number})"])
    current = [-value for value in columns[f"i(vpe{number})"]]

    def at(moment):
        index = next(index for index, time in enumerate(times) if time >= moment)
        return current[index]

    # current above DC at a few times read off the waveform, a power law between them
    window = pass_tail.window_end(8e-9)
    edge = deck.EDGE_START
    moments = [window, edge + 20e-9, edge + 50e-9, edge + 100e-9, edge + 200e-9, edge + 500e-9, edge + 1e-6]
    samples = [(moment, at(moment) - standing) for moment in moments]
    by_hand = VDD * (power_law_integral(samples) + samples[0][1] * window)
    print(f"\nxor2_1 {name} tail at tt: bench {figures[f'tail_{name}']:.2f} fJ, hand integration {by_hand * 1e15:.2f} fJ; "
          "above DC " + ", ".join(f"{current * 1e9:.3g} nA at {moment * 1e9:.0f} ns" for moment, current in samples))
    assert figures[f"tail_{name}"] == pytest.approx(by_hand * 1e15, rel=0.1)
    assert figures["tail"] == max(value for key, value in figures.items() if key.startswith("tail_"))


def test_unwritable_run_folder_fails(tmp_path, capsys):
    (tmp_path / "blocked").write_text("a file where the run folder should be\n")
    environ = environment(tmp_path, NETLIST) | {"SIGNOFF_DIR": str(tmp_path / "blocked" / "run")}
    assert pass_tail.main([CELL], environ) == 1
    assert "pass_tail" in capsys.readouterr().err
