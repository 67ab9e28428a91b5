"""The loss and noise model: known answers, the worst of both sweeps, and bad parameters."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import (ParameterError, Parameters, Thresholds, board, count_sweep, efficiency,  # noqa: E402
                   loss_terms, printed_figures, tone_waveform, tracking_shortfall)
from model.controller import power_grid  # noqa: E402
from model.losses import edge_losses, input_peak  # noqa: E402
from model.loop import edge_delays, simulate, thd_n  # noqa: E402

TINY = 1e-30


def parameters(**change):
    values = dict(vdd=3.3, temp=27, ron_p=3.0, ron_n=3.0, gate_energy=67e-12, dead_rise=6e-9, dead_fall=6e-9,
                  switch_charge=10e-12, diode_drop=0.7, block_current={"all": 120e-6}, noise_sw=20e-6)
    values.update(change)
    return Parameters(**values)


@pytest.fixture
def resistive_board(monkeypatch):
    """A filter that passes the tone with no capacitor current and no ripple, and no R2 or logic."""
    monkeypatch.setattr(board, "FILTER_CAP", 1e-18)
    monkeypatch.setattr(board, "BLOCKING_CAP", 1.0)
    monkeypatch.setattr(board, "R2", 1e30)
    monkeypatch.setattr(board, "LOGIC_ALLOWANCE_W", 0.0)


@pytest.mark.parametrize("count", [1, 3])
def test_no_switching_and_no_quiescent_loss_leaves_the_resistor_divider(resistive_board, monkeypatch, count):
    monkeypatch.setattr("model.losses.ripple_current", lambda vdd, duty: 0 * duty)
    quiet = parameters(ron_p=4.0, ron_n=2.0, gate_energy=TINY, dead_rise=TINY, dead_fall=TINY,
                       switch_charge=TINY, diode_drop=TINY, block_current={})
    series = board.INDUCTOR_OHM + board.PIN_OHM + 3.0 / count
    expected = 100 * board.SPEAKER_OHM / (board.SPEAKER_OHM + series)
    assert efficiency(quiet, 5e-3, count, tone_waveform()) == pytest.approx(expected, abs=0.05)


def test_gate_drive_counts_each_switching_segment():
    one = loss_terms(parameters(), 2e-3, 1, tone_waveform())
    three = loss_terms(parameters(), 2e-3, 3, tone_waveform())
    assert three["gate"] == pytest.approx(3 * one["gate"])
    assert three["gate"] == pytest.approx(3 * 67e-12 * 1e6)
    assert three["conduction"] < one["conduction"]
    assert three["node"] == pytest.approx(one["node"])


def test_input_peak_lands_on_the_planned_amplitudes():
    tone = tone_waveform()
    assert input_peak(tone, 20e-3) == pytest.approx(1.182, rel=0.01)
    assert input_peak(tone, 2e-3) == pytest.approx(0.374, rel=0.01)


def test_a_hard_edge_conducts_for_the_whole_dead_time_and_a_fast_soft_edge_loses_nothing():
    node, diode = edge_losses(np.array([0.01]), 5e-9, 10e-12, 3.3, 0.7, np.array([True]))
    assert diode[0] == pytest.approx(0.7 * 0.01 * 5e-9)
    assert node[0] == pytest.approx(0.5 * 10e-12 * 3.3)
    node, diode = edge_losses(np.array([0.01]), 5e-9, 10e-12, 3.3, 0.7, np.array([False]))
    assert node[0] == 0
    assert diode[0] == pytest.approx(0.7 * 0.01 * (5e-9 - 1e-9))


def test_sweeps_step_up_past_u_and_down_under_d():
    thresholds = Thresholds(u1=0.28, d2=0.22, u2=0.50, d3=0.40)
    assert count_sweep(thresholds, [0.1, 0.3, 0.45, 0.6, 0.6], True) == [1, 2, 2, 3, 3]
    assert count_sweep(thresholds, [0.6, 0.45, 0.3, 0.21, 0.1], False) == [3, 3, 2, 1, 1]
    assert count_sweep(thresholds, [0.9], True) == [3]


@pytest.mark.parametrize("thresholds, direction", [
    (Thresholds(u1=10.0, d2=0.22, u2=10.0, d3=0.40), "rising"),
    (Thresholds(u1=0.28, d2=-1.0, u2=0.50, d3=-1.0), "falling"),
])
def test_the_worse_sweep_is_reported_whichever_it_is(thresholds, direction):
    shortfall, _, worst, _, _ = tracking_shortfall(parameters(), thresholds, tone_waveform(), power_grid(points=25))
    assert worst == direction
    assert shortfall > 3


def test_well_placed_thresholds_track_within_a_few_points():
    shortfall, _, _, fixed, counts = tracking_shortfall(parameters(), Thresholds(0.28, 0.22, 0.50, 0.40),
                                                        tone_waveform(), power_grid(points=25))
    assert 0 <= shortfall < 3
    assert counts["rising"][0] == 1 and counts["rising"][-1] == 3


def test_printed_figures_keep_numbers_only():
    text = "ron_p_ohm = 3.1\nnoise = abc\n  trim_code   =  -2\nron_p_ohm = 3.2\n"
    assert printed_figures(text) == {"ron_p_ohm": 3.2, "trim_code": -2.0}


def block_logs():
    return {
        "segment": {"ron_p_ohm": 3.0, "ron_n_ohm": 2.9, "gate_energy_pj": 67, "dead_time_rise_ns": 6,
                    "dead_time_fall_ns": 5.5},
        "blocks": {f"{name}_ua": 10.0 for name in ("bias_gen", "ref_ladder", "int_amp", "pwm_comparator",
                                                    "nonoverlap", "peak_detector", "thr_comparator",
                                                    "level_shifter")},
        "switch_node": {"sw_charge_pc": 12, "diode_drop_v": 0.7},
        "noise": {"noise_sw_uv": 20, "resistor_noise_uv": 11, "expected_resistor_noise_uv": 11.5},
    }


def test_parameters_read_in_si_units():
    read = Parameters.from_figures(3.3, 27, block_logs())
    assert read.gate_energy == pytest.approx(67e-12)
    assert read.dead_fall == pytest.approx(5.5e-9)
    assert read.quiescent_current == pytest.approx(80e-6)
    assert read.noise_sw == pytest.approx(20e-6)


@pytest.mark.parametrize("deck, name, value", [
    ("segment", "ron_p_ohm", None), ("segment", "gate_energy_pj", float("nan")),
    ("switch_node", "sw_charge_pc", -1.0), ("blocks", "int_amp_ua", None),
    ("noise", "resistor_noise_uv", 1.0),
])
def test_a_missing_or_bad_parameter_fails(deck, name, value):
    figures = block_logs()
    if value is None:
        del figures[deck][name]
    else:
        figures[deck][name] = value
    with pytest.raises(ParameterError):
        Parameters.from_figures(3.3, 27, figures)


def test_a_missing_deck_fails():
    figures = block_logs()
    del figures["switch_node"]
    with pytest.raises(ParameterError):
        Parameters.from_figures(3.3, 27, figures)


def test_thd_n_reads_a_known_third_harmonic():
    rate, tone = 1e6, 1e3
    t = np.arange(10000) / rate
    record = np.sin(2 * np.pi * tone * t) + 0.01 * np.sin(2 * np.pi * 3 * tone * t)
    assert thd_n(record, tone, rate) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError):
        thd_n(record[:9500], tone, rate)


def test_the_sampled_loop_follows_the_input_inverted():
    amplitude = 0.5
    mean_sw, widths, _ = simulate(parameters(), amplitude, 1e3, 3000, dead_time=False)
    t = np.arange(3000) * 1e-6
    gain = 2 * np.mean(mean_sw[1000:] * np.sin(2 * np.pi * 1e3 * t[1000:])) / amplitude
    assert gain == pytest.approx(-board.closed_loop(1e3), abs=0.01)
    assert np.all((widths > 0) & (widths < 1e-6))


@pytest.mark.parametrize("current, shorter", [(0.01, True), (-0.01, False)])
def test_dead_time_shortens_pulses_while_current_flows_out(current, shorter):
    rise, fall = edge_delays(parameters(dead_rise=8e-9, dead_fall=6e-9, switch_charge=10e-12),
                             current - 1e-3, current + 1e-3)
    assert (fall - rise < 0) == shorter
    assert max(rise, fall) == pytest.approx(8e-9 if shorter else 6e-9)
    assert min(rise, fall) == pytest.approx(10e-12 / (abs(current) + 1e-3))


def test_the_whole_dead_time_is_kept_on_a_slow_soft_edge():
    rise, fall = edge_delays(parameters(dead_rise=8e-9, dead_fall=6e-9, switch_charge=10e-12), -1e-4, 1e-4)
    assert (rise, fall) == (8e-9, 6e-9)
