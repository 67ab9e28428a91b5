"""The model and eff_2mw commands: their decks and their failures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decks  # noqa: E402
import model_run as command  # noqa: E402
import eff_2mw  # noqa: E402


@pytest.mark.parametrize("bench", [command, eff_2mw])
def test_every_deck_flattens_with_header_and_cells_after_its_title(bench):
    built = decks.project_decks(bench.DECKS, "/h/header.spice", "/h/cells.spice")
    assert set(built) == set(bench.DECKS)
    for name, text in built.items():
        lines = text.splitlines()
        assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"], name
        assert "$ROOT" not in text, name


@pytest.mark.parametrize("bench", [command, eff_2mw])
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


def test_runs_go_one_at_a_time(tmp_path, monkeypatch):
    started = []

    class Recorder:
        def __init__(self, args, cwd, stdout, stderr):
            started.append(cwd)
            stdout.write("done\n")
            self.returncode = 0

    monkeypatch.setattr(decks.subprocess, "run", lambda args, cwd, stdout, stderr: Recorder(args, cwd, stdout, stderr))
    logs = decks.run_decks({"first": "a\n.end\n", "second": "b\n.end\n"}, str(tmp_path))
    assert started == [str(tmp_path / "first"), str(tmp_path / "second")]
    assert set(logs) == {"first", "second"}


def test_a_failed_run_stops_the_runs_after_it(tmp_path, monkeypatch):
    started = []

    def fake_run(args, cwd, stdout, stderr):
        started.append(cwd)
        stdout.write("Error: unknown subckt\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(decks.subprocess, "run", fake_run)
    with pytest.raises(decks.DeckError, match="first"):
        decks.run_decks({"first": "a\n.end\n", "second": "b\n.end\n"}, str(tmp_path))
    assert started == [str(tmp_path / "first")]


def test_eff_2mw_reads_the_rail_bounce_from_its_deck(tmp_path, monkeypatch):
    def fake_measure(command, capture_output, text):
        return type("Done", (), {"returncode": 0, "stderr": "", "stdout": "efficiency_pct = 70\nload_power_mw = 2\n"
                                 "segments_min = 2\nsegments_max = 2\ndead_time_ns_min = 5\nwander_ns = 1\n"})()

    monkeypatch.setattr(eff_2mw.subprocess, "run", fake_measure)
    figures = eff_2mw.measured(str(tmp_path), "rail_mean = 3.3\nrail_bounce_mv = 42.5\n")
    assert figures["rail_bounce_mv"] == 42.5 and figures["efficiency_pct"] == 70
    with pytest.raises(decks.DeckError):
        eff_2mw.measured(str(tmp_path), "rail_mean = 3.3\n")
