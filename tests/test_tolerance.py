import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import tolerance  # noqa: E402

OUTPUT = """eff_2mw ff_hot: rail_mean=3.5998, efficiency_pct=67.508, load_power_mw=1.9721
loss_0p2mw ss_hot: loss_ratio_pct=58.959, stage_loss_one_uw=123.73
row eff_2mw, met on the schematic: 67.508 % (at least 55) at ff_hot
"""


def test_figure_is_read_from_its_own_bench_and_corner():
    assert tolerance.figure_from_output(OUTPUT, "eff_2mw", "ff_hot", "efficiency_pct") == pytest.approx(67.508)
    assert tolerance.figure_from_output(OUTPUT, "loss_0p2mw", "ss_hot", "loss_ratio_pct") == pytest.approx(58.959)
    assert tolerance.figure_from_output(OUTPUT, "eff_2mw", "tt", "efficiency_pct") is None


def test_figure_name_is_matched_whole():
    assert tolerance.figure_from_output(OUTPUT, "eff_2mw", "ff_hot", "power_mw") is None


def test_missing_or_garbled_figure_is_none():
    assert tolerance.figure_from_output("eff_2mw ff_hot: ngspice had not finished", "eff_2mw", "ff_hot",
                                        "efficiency_pct") is None
    assert tolerance.figure_from_output("eff_2mw ff_hot: efficiency_pct=nan%", "eff_2mw", "ff_hot",
                                        "efficiency_pct") is None


def test_agreement_is_half_a_point_either_way():
    assert tolerance.agrees(58.5, 58.96) and tolerance.agrees(59.4, 58.96)
    assert not tolerance.agrees(58.0, 58.96) and not tolerance.agrees(59.5, 58.96)
    assert not tolerance.agrees(None, 58.96) and not tolerance.agrees(58.96, None)


def comparison(candidate_eff, candidate_dead):
    reference = {"efficiency_pct": 67.5, "dead_time_ns_min": 5.1, "load_power_mw": 2.01}
    candidate = {"efficiency_pct": candidate_eff, "dead_time_ns_min": candidate_dead, "load_power_mw": 2.01}
    loss = {"loss_ratio_pct": 58.9, "load_power_mw": 0.18}
    return {("bypass", "eff_2mw"): (reference, 60.0), ("bypass", "loss_0p2mw"): (loss, 90.0),
            ("xtrtol", "eff_2mw"): (candidate, 30.0), ("xtrtol", "loss_0p2mw"): (loss, 45.0)}


def verdict(text, options):
    row = next(line for line in text.splitlines() if line.startswith(f"| `{options}`"))
    return row.split("|")[-2].strip()


def test_table_judges_every_figure_against_the_tighter_set():
    text, failed = tolerance.table(["bypass", "xtrtol"], comparison(67.4, 5.0), "bypass")
    assert not failed
    assert verdict(text, "klu bypass=1 xtrtol=7") == "yes"
    assert verdict(text, "klu bypass=1") == ""
    # a dead time 0.3 ns off fails although the efficiency agrees
    text, _ = tolerance.table(["bypass", "xtrtol"], comparison(67.4, 4.8), "bypass")
    assert verdict(text, "klu bypass=1 xtrtol=7") == "no"
    text, _ = tolerance.table(["bypass", "xtrtol"], comparison(68.1, 5.1), "bypass")
    assert verdict(text, "klu bypass=1 xtrtol=7") == "no"


def test_table_marks_a_missing_figure_as_failed():
    figures = comparison(67.4, 5.0)
    figures[("xtrtol", "eff_2mw")][0]["dead_time_ns_min"] = None
    text, failed = tolerance.table(["bypass", "xtrtol"], figures, "bypass")
    assert failed
    assert verdict(text, "klu bypass=1 xtrtol=7") == "no"
    assert "failed" in text


def test_a_deck_loses_its_own_xtrtol_and_keeps_every_other_line():
    deck = "loss: title\n.param amp=0.1\n.option xtrtol=1\n.option klu\n.include solver.spice\n"
    assert tolerance.without_deck_xtrtol(deck) == "loss: title\n.param amp=0.1\n.option klu\n.include solver.spice\n"
    assert tolerance.without_deck_xtrtol(".OPTION XTRTOL=3\n* xtrtol=1 in a comment\n") == "* xtrtol=1 in a comment\n"
