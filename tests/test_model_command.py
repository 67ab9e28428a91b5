"""The model and model_check commands: their decks and their failures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decks  # noqa: E402
import model_run as command  # noqa: E402
import model_check  # noqa: E402


@pytest.mark.parametrize("bench", [command, model_check])
def test_every_deck_flattens_with_header_and_cells_after_its_title(bench):
    built = decks.project_decks(bench.DECKS, "/h/header.spice", "/h/cells.spice")
    assert set(built) == set(bench.DECKS)
    for name, text in built.items():
        lines = text.splitlines()
        assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"], name
        assert "$ROOT" not in text, name


@pytest.mark.parametrize("bench", [command, model_check])
def test_command_fails_without_its_header(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1


def test_model_fails_without_the_corner_supply(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "x"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert command.main() == 1


def test_a_failed_run_is_seen(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run_decks({"bad": "bad deck\n.include /nonexistent/file.spice\n.end\n"}, str(tmp_path))


@pytest.mark.parametrize("log, failed", [
    ("Circuit: path trip levels, errors after trim\nerror_mv = 1.2\nerrors = 0\n", False),
    ("Error: no such vector held\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.5e-05\n", True),
])
def test_failure_reads_errors_not_figures_named_after_them(tmp_path, log, failed):
    path = tmp_path / "run.log"
    path.write_text(log)
    assert (decks.failure(str(path), 0) is not None) == failed
