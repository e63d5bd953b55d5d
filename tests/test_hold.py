import pytest

from library.char import deck, hold


def test_state_of_both_inputs():
    assert hold.parse_state("A=0,B=1") == {"A": 0, "B": 1}
    assert hold.parse_state(" B=1, A=0 ") == {"B": 1, "A": 0}


@pytest.mark.parametrize("text", ["A=2,B=1", "A=1,B", "A=1,C=0", "A=1,A=0", "A=1;B=1", ""])
def test_garbled_state_is_refused(text):
    with pytest.raises(deck.DeckError, match="once as 0 or 1"):
        hold.parse_state(text)


def test_state_missing_an_input_is_refused():
    with pytest.raises(deck.DeckError, match="leaves out B"):
        hold.parse_state("A=1")


@pytest.mark.parametrize("argv, message", [
    (["--state", "A=1"], "leaves out B"),
    (["--moving", "C"], "C is not an input"),
    (["--hold", "0"], "longer than 0 ns"),
    (["--hold", "inf"], "a finite time"),
    (["--hold", "nan"], "a finite time"),
    (["--corner", "nokit_corner"], "no locked corner"),
])
def test_cli_refuses_before_simulating(capsys, tmp_path, argv, message):
    assert hold.main([*argv, "--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_missing_netlist_fails(capsys, tmp_path):
    assert hold.main(["--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert f"{hold.CELL}.spice" in capsys.readouterr().err
