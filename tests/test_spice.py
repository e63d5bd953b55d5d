import os
import shutil

import pytest

from library import spice
from library.benches import pass_swing
from library.char import deck

CONVERGENCE_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
leak0_0 = 1.7043221443e-10
"""


def test_each_run_has_one_thread(tmp_path, ngspice):
    deck_file = tmp_path / "threads.sp"
    deck_file.write_text("* threads\nv1 a 0 1\nr1 a 0 1k\n.control\necho threads=$num_threads\nquit\n.endc\n.end\n")
    log = spice.run(deck_file, tmp_path / "threads.log", tmp_path, 1, {"PATH": os.environ["PATH"], "HOME": "/nonexistent"})
    assert "threads=1" in log.split()


def test_missing_ngspice(tmp_path):
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run(tmp_path / "x.sp", tmp_path / "x.log", tmp_path, 1, {"PATH": str(tmp_path)})


def test_garbled_deck_fails(tmp_path, ngspice):
    deck_file = tmp_path / "garbled.sp"
    deck_file.write_text("* garbled\nx1 a b nosuchcell\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.check_log(spice.run(deck_file, tmp_path / "garbled.log", tmp_path, 1))


def test_operating_point_that_falls_back_is_an_error():
    with pytest.raises(spice.SpiceError, match="did not converge at gmin 1e-18"):
        spice.check_log(CONVERGENCE_LOG, 1e-18)
    with pytest.raises(deck.DeckError, match="did not converge at gmin"):
        deck.check_log(CONVERGENCE_LOG)


@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node x0.x", "Warning: Dynamic gmin stepping failed",
                                  "Warning: source stepping failed"])
def test_bench_and_characteriser_catch_the_same_lines(line):
    with pytest.raises(deck.DeckError):
        deck.check_log(line)
    with pytest.raises(pass_swing.BenchError):
        pass_swing.check_log(line)


def test_failed_step_that_a_later_one_recovers():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nleak0 = 4.5577985830e-13\n")
    spice.check_log(log, 1e-18)
    with pytest.raises(spice.SpiceError, match="did not converge"):
        spice.check_log(log + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", 1e-18)


def test_clean_log_passes():
    spice.check_log("Note: Compatibility modes selected: hs a\nleak0_0 = 1.0e-12\n", 1e-18)
