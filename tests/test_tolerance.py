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
