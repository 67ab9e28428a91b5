"""The loss_0p2mw command: its decks, built from the project's deck, and its failure checks."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loss_0p2mw as command  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_includes_are_inlined_at_every_level(tmp_path):
    root = str(tmp_path)
    write(f"{root}/benches/top.sp", "title\n.include $ROOT/benches/a.spice\nend\n")
    write(f"{root}/benches/a.spice", "a1\n.include $ROOT/cells/b.spice\na2 $ROOT/lib.so\n")
    write(f"{root}/cells/b.spice", "b1\n")
    assert command.flattened(f"{root}/benches/top.sp", root) == f"title\na1\nb1\na2 {root}/lib.so\nend\n"


def test_a_missing_include_fails(tmp_path):
    root = str(tmp_path)
    write(f"{root}/benches/top.sp", "title\n.include $ROOT/benches/gone.spice\n")
    with pytest.raises(command.DeckError):
        command.flattened(f"{root}/benches/top.sp", root)


DECK = "loss: a deck, one segment\n.param amp=0.1 mode1_v=0 mode0_v=1\n.option xtrtol=1\n.tran 5n 230u\n"


def test_three_segment_half_sets_mode1_after_the_header_and_cells():
    text = command.half_deck(DECK, "three", "1", "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "loss: a deck, three-segment half"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert ".param amp=0.1 mode1_v=1 mode0_v=1" in lines
    assert "mode1_v=0" not in text


def test_one_segment_half_keeps_mode1_low():
    text = command.half_deck(DECK, "one", "0", "h", "c")
    assert ".param amp=0.1 mode1_v=0 mode0_v=1" in text.splitlines()


def test_each_half_takes_its_own_trtol():
    (one_mode, one_trtol), (three_mode, three_trtol) = command.HALVES["one"], command.HALVES["three"]
    one = command.half_deck(DECK, "one", one_mode, "h", "c", one_trtol)
    three = command.half_deck(DECK, "three", three_mode, "h", "c", three_trtol)
    assert ".option xtrtol=3" in one.splitlines() and ".option xtrtol=2" not in one
    assert ".option xtrtol=2" in three.splitlines() and ".option xtrtol=3" not in three


def test_a_deck_that_sets_xtrtol_twice_fails():
    with pytest.raises(command.DeckError):
        command.half_deck("t\n.param mode1_v=0\n.option xtrtol=1\n.option xtrtol=1\n", "three", "1", "h", "c", "2")


def test_a_tolerance_copy_without_xtrtol_keeps_the_candidates():
    text = command.half_deck("t\n.param mode1_v=0\n.option klu xtrtol=7\n", "three", "1", "h", "c", "2")
    assert ".option klu xtrtol=7" in text and "xtrtol=2" not in text


@pytest.mark.parametrize("deck", ["t\n.param amp=0.1\n.option xtrtol=1\n",
                                  "t\n.param mode1_v=0\n.param mode1_v=1\n.option xtrtol=1\n"])
def test_a_deck_that_does_not_set_mode1_once_fails(deck):
    with pytest.raises(command.DeckError):
        command.half_deck(deck, "one", "0", "h", "c")


def test_the_project_deck_flattens_and_sets_mode1_once():
    text = command.half_deck(command.flattened(command.DECK), "three", "1", "h", "c", "1")
    assert "$ROOT" not in text
    params = [line for line in text.splitlines() if line.startswith(".param") and "mode1_v=" in line]
    assert len(params) == 1 and " mode1_v=1 " in params[0]
    assert ".option xtrtol=1" in text
    assert text.index(".option xtrtol=1") < text.index(".option klu")
    assert ".option xtrtol=3" not in text


@pytest.mark.parametrize("log, code, failed", [
    ("Circuit: x\nOverride trtol to 1 for xspice 'A' devices\n", 0, False),
    ("Circuit: x\n", 1, True),
    ("Error: unknown subckt: xdut.x1\n", 0, True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.5e-05\n", 0, True),
    ("run simulation(s) aborted\n", 0, True),
])
def test_a_failed_half_is_seen(tmp_path, log, code, failed):
    path = str(tmp_path / "run.log")
    write(path, log)
    assert (command.failure(path, code) is not None) == failed


def test_command_fails_without_its_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert command.main() == 1
