import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def grid(stop=230e-6, step=2e-9):
    return np.arange(0.0, stop + step / 2, step)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def test_integral_of_a_ramp_within_a_window():
    t = np.linspace(0, 1, 101)
    assert measure.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.5, rel=1e-9)
    assert measure.mean(t, 2 * t, 0.0, 0.5) == pytest.approx(0.5, rel=1e-9)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.integral(t, t, 0, 2e-6)


def test_tone_amplitude_of_a_known_sine():
    t = grid()
    y = 1.65 + 0.5 * np.sin(2 * np.pi * 10e3 * t + 0.3) + 0.05 * np.sin(2 * np.pi * 30e3 * t)
    assert measure.tone_amplitude(t, y, 10e3, 30e-6, 230e-6) == pytest.approx(0.5, rel=1e-4)


def test_tone_window_of_broken_periods_fails():
    t = grid()
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, np.sin(t), 10e3, 30e-6, 180e-6)


def test_switching_frequency_counts_rising_edges_only():
    t = grid(stop=50e-6, step=1e-9)
    square = np.where((t * 1e6) % 1.0 < 0.3, 3.3, 0.0)
    assert measure.switching_khz(t, square, 3.3, 10e-6, 50e-6) == pytest.approx(1000, abs=0.5)
    double = np.where((t * 2e6) % 1.0 < 0.5, 3.3, 0.0)
    assert measure.switching_khz(t, double, 3.3, 10e-6, 50e-6) == pytest.approx(2000, abs=0.5)


def test_rising_edge_is_interpolated_and_not_a_falling_one():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 0.0, 0.0])
    edges = measure.rising_edges(t, y, 0.5, 1.0)
    assert edges.tolist() == [0.5]


def test_bump_inside_the_band_is_no_edge():
    # a falling edge that turns back up at mid-rail for a moment, then goes on down
    t = np.arange(8.0)
    y = np.array([3.3, 3.3, 1.6, 1.7, 1.5, 0.0, 0.0, 3.3])
    edges = measure.rising_edges(t, y, 0.825, 2.475)
    assert len(edges) == 1 and edges[0] == pytest.approx(6.75)


def test_pulse_that_crosses_the_band_is_an_edge():
    t = np.arange(6.0)
    y = np.array([0.0, 3.3, 0.0, 3.3, 0.0, 0.0])
    assert len(measure.rising_edges(t, y, 0.825, 2.475)) == 2


def synthetic_stage(gain=-0.38, efficiency=0.8, power=20e-3, drift=0.0):
    t = grid()
    amplitude = np.sqrt(2 * power * measure.SPEAKER_OHM)
    source = amplitude / 10 ** (gain / 20)
    columns = {
        "time": t,
        "sw": np.where((t * 1e6) % 1.0 < 0.5, 3.3, 0.0),
        "spk": amplitude * np.sin(2 * np.pi * 10e3 * t),
        "filt": 1.65 + drift * t + amplitude * np.sin(2 * np.pi * 10e3 * t),
        "in": 1.65 + source * np.sin(2 * np.pi * 10e3 * t),
        "i_l": np.zeros_like(t),
    }
    drawn = power / efficiency - measure.LOGIC_ALLOWANCE_W
    columns["p_pvdd"] = np.full_like(t, 0.9 * drawn)
    columns["p_avdd"] = np.full_like(t, 0.1 * drawn)
    columns["p_vcore"] = np.zeros_like(t)
    return columns


def test_efficiency_of_a_known_stage():
    table = synthetic_stage()
    figures = measure.efficiency_figures(table, 30e-6, 230e-6, 3.3)
    assert figures["efficiency_pct"] == pytest.approx(80.0, rel=1e-3)
    assert figures["load_power_mw"] == pytest.approx(20.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(-0.38, abs=1e-3)
    assert figures["switching_khz"] == pytest.approx(1000, abs=5)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_speaker_dc_power_is_a_share_of_the_speaker_power(offset):
    # 20 mV on 32 ohm is 12.5 uW against 2 mW of tone, 0.625 %, whatever its sign
    table = synthetic_stage(power=2e-3)
    table["spk"] = table["spk"] + offset
    load = 2e-3 + offset**2 / measure.SPEAKER_OHM
    figures = measure.efficiency_figures(table, 30e-6, 230e-6, 3.3)
    assert figures["speaker_dc_pct"] == pytest.approx(100 * 12.5e-6 / load, rel=1e-3)
    assert measure.efficiency_figures(synthetic_stage(power=2e-3), 30e-6, 230e-6, 3.3)["speaker_dc_pct"] < 1e-6


def test_gain_sign_follows_the_larger_side():
    table = synthetic_stage(gain=+2.0)
    assert measure.efficiency_figures(table, 30e-6, 230e-6, 3.3)["gain_db"] == pytest.approx(2.0, abs=1e-3)


def test_stored_energy_is_taken_out_of_the_supply():
    # the filter node rises 0.2 V over the window, so the blocking capacitor takes energy
    plain = synthetic_stage()
    drifting = synthetic_stage(drift=1e3)
    stored = measure.stored_energy(drifting, 230e-6) - measure.stored_energy(drifting, 30e-6)
    assert stored > 0
    window = 200e-6
    drifting["p_pvdd"] = drifting["p_pvdd"] + stored / window
    eff_plain = measure.efficiency_figures(plain, 30e-6, 230e-6, 3.3)["efficiency_pct"]
    eff_drift = measure.efficiency_figures(drifting, 30e-6, 230e-6, 3.3)["efficiency_pct"]
    assert eff_drift == pytest.approx(eff_plain, rel=1e-3)


def test_stage_loss_is_supply_less_switch_node_power():
    t = grid(stop=50e-6)
    table = {"time": t, "sw": np.full_like(t, 2.0), "i_l": np.full_like(t, 0.01), "p_pvdd": np.full_like(t, 0.025)}
    assert measure.stage_loss(table, 10e-6, 50e-6) == pytest.approx(0.005, rel=1e-9)


def segment_table(counts, step=1e-6, vcore=1.8):
    counts = np.asarray(counts)
    return {
        "time": step * np.arange(len(counts)),
        "seg2": np.where(counts >= 3, vcore, 0.0),
        "seg1": np.where(counts >= 2, vcore, 0.0),
        "seg0": np.where(counts >= 1, vcore, 0.0),
    }


def test_segment_count_in_a_steady_window():
    table = segment_table([3, 1, 1, 2, 2, 2, 2, 2])
    figures = measure.segment_figures(table, 1.8, 3.5e-6, 7e-6)
    assert (figures["segments_min"], figures["segments_max"]) == (2, 2)
    assert figures["segments_last_change_us"] == pytest.approx(3.0)


def test_segment_count_that_changes_inside_the_window_shows():
    # a 2-3-2 hunt inside the window: lowest and highest differ
    table = segment_table([1, 2, 2, 3, 2, 2])
    figures = measure.segment_figures(table, 1.8, 1e-6, 5e-6)
    assert (figures["segments_min"], figures["segments_max"]) == (2, 3)
    assert figures["segments_last_change_us"] == pytest.approx(4.0)
    # a late step down reads its lower count too
    late = measure.segment_figures(segment_table([2, 2, 2, 2, 1]), 1.8, 1e-6, 4e-6)
    assert (late["segments_min"], late["segments_max"]) == (1, 2)


def test_segment_window_without_samples_fails():
    with pytest.raises(measure.MeasureError):
        measure.segment_figures(segment_table([1, 1]), 1.8, 5e-6, 6e-6)


def gate_drives(dead_rise, dead_fall, period=1e-6, step=0.05e-9, stop=4e-6):
    """Gate overdrives (positive while on) of one segment with the given gaps in seconds.

    The high side is on from 0.1 to 0.6 of each period; the low side leaves dead_rise before
    the high side turns on, and turns on dead_fall after it turns off."""
    t = np.arange(0.0, stop, step)
    phase = t % period
    high_on, high_off = 0.1 * period, 0.6 * period
    drive_p = np.where((phase > high_on) & (phase < high_off), 1.0, -1.0)
    drive_n = np.where((phase > high_off + dead_fall) | (phase < high_on - dead_rise), 1.0, -1.0)
    return t, drive_p, drive_n


def test_dead_time_of_known_gaps_both_ways():
    t, drive_p, drive_n = gate_drives(5e-9, 7e-9)
    gaps = measure.dead_times(t, drive_p, drive_n, 1e-6, 3e-6)
    assert gaps.min() == pytest.approx(5e-9, abs=0.1e-9)
    assert gaps.max() == pytest.approx(7e-9, abs=0.1e-9)
    t, drive_p, drive_n = gate_drives(7e-9, 5e-9)
    assert measure.dead_times(t, drive_p, drive_n, 1e-6, 3e-6).min() == pytest.approx(5e-9, abs=0.1e-9)


def test_overlap_reads_negative():
    t, drive_p, drive_n = gate_drives(-1e-9, 6e-9)
    assert measure.dead_times(t, drive_p, drive_n, 1e-6, 3e-6).min() == pytest.approx(-1e-9, abs=0.1e-9)


def test_dead_time_range_takes_the_worst_segments_in_either_order():
    table = {}
    for segment, (rise, fall) in zip((1, 2, 3), ((6e-9, 6e-9), (4.5e-9, 6e-9), (6e-9, 7.5e-9))):
        t, table[f"ovp{segment}"], table[f"ovn{segment}"] = gate_drives(rise, fall)
    table["time"] = t
    assert measure.dead_time_range_ns(table, 1e-6, 3e-6) == pytest.approx((4.5, 7.5), abs=0.1)
    table["ovp1"], table["ovp2"], table["ovp3"] = table["ovp3"], table["ovp1"], table["ovp2"]
    table["ovn1"], table["ovn2"], table["ovn3"] = table["ovn3"], table["ovn1"], table["ovn2"]
    assert measure.dead_time_range_ns(table, 1e-6, 3e-6) == pytest.approx((4.5, 7.5), abs=0.1)


def test_longest_dead_time_is_the_later_turn_on_not_the_earlier():
    t, drive_p, drive_n = gate_drives(3e-9, 9e-9)
    table = {"time": t, "ovp1": drive_p, "ovn1": drive_n}
    for segment in (2, 3):
        table[f"ovp{segment}"] = np.full_like(t, -1.0)
        table[f"ovn{segment}"] = np.full_like(t, -1.0)
    assert measure.dead_time_range_ns(table, 1e-6, 3e-6) == pytest.approx((3.0, 9.0), abs=0.1)


def test_dead_time_without_switching_fails():
    t = np.arange(0.0, 4e-6, 1e-9)
    table = {"time": t}
    for segment in (1, 2, 3):
        table[f"ovp{segment}"] = np.full_like(t, -1.0)
        table[f"ovn{segment}"] = np.full_like(t, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.dead_time_range_ns(table, 1e-6, 3e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "wave.dat"), ["time"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time sw\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "sw"])


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "wave.dat"
    write_table(str(path), {"time": np.arange(3.0), "sw": np.zeros(3)})
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "sw", "spk"])


def test_command_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    assert measure.main(["efficiency", "--start", "30e-6", "--stop", "230e-6", "--dir", str(tmp_path)]) == 1


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    write_table(str(tmp_path / "wave.dat"), synthetic_stage(power=2e-3, efficiency=0.6))
    assert measure.main(["efficiency", "--start", "30e-6", "--stop", "230e-6", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["efficiency_pct"]) == pytest.approx(60.0, rel=1e-3)
    assert float(printed["load_power_mw"]) == pytest.approx(2.0, rel=1e-3)


def loss_table(supply_one, supply_three, counts=(1, 3)):
    t = grid(stop=460e-6)
    table = synthetic_stage(power=0.2e-3)
    table = {name: np.interp(t, np.arange(len(column)) * 2e-9, column) for name, column in table.items() if name != "time"}
    table["time"] = t
    table["i_l"] = np.full_like(t, 1e-4)
    table["sw"] = np.full_like(t, 1.0)
    table["p_pvdd"] = np.where(t < 245e-6, supply_one, supply_three)
    second = t >= 245e-6
    levels = np.where(second, counts[1], counts[0])
    table.update({name: column for name, column in segment_table(levels).items() if name != "time"})
    return table


LOSS_WINDOWS = ["--start", "30e-6", "--stop", "230e-6", "--three-start", "260e-6", "--three-stop", "460e-6"]


def test_loss_ratio_puts_one_segment_over_three(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    write_table(str(tmp_path / "wave.dat"), loss_table(0.3e-3, 0.5e-3))
    assert measure.main(["stage_loss", *LOSS_WINDOWS, "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["loss_ratio_pct"]) == pytest.approx(100 * 0.2e-3 / 0.4e-3, rel=1e-6)
    assert (printed["segments_one_max"], printed["segments_three_min"]) == ("1", "3")


def test_loss_ratio_reads_the_windows_in_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    write_table(str(tmp_path / "wave.dat"), loss_table(0.5e-3, 0.3e-3, counts=(2, 2)))
    assert measure.main(["stage_loss", *LOSS_WINDOWS, "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["loss_ratio_pct"]) == pytest.approx(200.0, rel=1e-6)
    assert (printed["segments_one_max"], printed["segments_three_min"]) == ("2", "2")


def test_loss_ratio_without_its_second_window_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    write_table(str(tmp_path / "wave.dat"), loss_table(0.3e-3, 0.5e-3))
    assert measure.main(["stage_loss", "--start", "30e-6", "--stop", "230e-6", "--dir", str(tmp_path)]) == 1


def half_table(supply, count):
    table = loss_table(supply, supply, counts=(count, count))
    return {name: column[table["time"] <= 232e-6] for name, column in table.items()}


def write_halves(folder, tables):
    for name, table in tables.items():
        os.makedirs(folder / name)
        write_table(str(folder / name / "wave.dat"), table)


HALF_WINDOWS = ["--start", "30e-6", "--stop", "230e-6", "--three-start", "30e-6", "--three-stop", "230e-6"]


@pytest.mark.parametrize("one, three", [(0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3)])
def test_loss_ratio_of_two_runs_puts_the_first_over_the_second(tmp_path, monkeypatch, capsys, one, three):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    write_halves(tmp_path, {"one": half_table(one, 1), "three": half_table(three, 3)})
    assert measure.main(["stage_loss", *HALF_WINDOWS, "--dir", str(tmp_path / "one"),
                         "--three-dir", str(tmp_path / "three")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # stage loss is supply power less 1 V times 0.1 mA
    assert float(printed["loss_ratio_pct"]) == pytest.approx(100 * (one - 1e-4) / (three - 1e-4), rel=1e-6)
    assert (printed["segments_one_max"], printed["segments_three_min"]) == ("1", "3")


def test_loss_ratio_without_the_second_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    os.makedirs(tmp_path / "one")
    write_table(str(tmp_path / "one" / "wave.dat"), half_table(0.3e-3, 1))
    assert measure.main(["stage_loss", *HALF_WINDOWS, "--dir", str(tmp_path / "one"),
                         "--three-dir", str(tmp_path / "three")]) == 1


def test_command_fails_without_its_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_table(str(tmp_path / "wave.dat"), synthetic_stage())
    assert measure.main(["efficiency", "--start", "30e-6", "--stop", "230e-6", "--dir", str(tmp_path)]) == 1


def test_board_file_holds_the_values_of_the_measurement():
    text = open(os.path.join(ROOT, "benches", "board.spice")).read()
    values = {match[0]: match[1] for match in re.findall(r"^(\w+) \S+ \S+ (\S+)$", text, re.M)}
    assert values["lfilt"] == "290u" and measure.INDUCTANCE == 290e-6
    assert values["cfilt"] == "140n" and measure.FILTER_CAP == 140e-9
    assert values["cblock"] == "220u" and measure.BLOCKING_CAP == 220e-6
    assert values["rspk"] == "32" and measure.SPEAKER_OHM == 32.0


def quiet_table(pvdd_w=0.66e-3, vcore_w=0.18e-3, drift=0.0):
    t = grid(stop=60e-6)
    return {
        "time": t,
        "p_pvdd": np.full_like(t, pvdd_w),
        "p_avdd": np.zeros_like(t),
        "p_vcore": np.full_like(t, vcore_w),
        "i_l": np.zeros_like(t),
        "filt": 1.65 + drift * t,
        "spk": np.zeros_like(t),
    }


def test_quiescent_current_of_known_rails():
    figures = measure.quiescent_figures(quiet_table(), 20e-6, 60e-6, 3.3, 1.8)
    assert figures["supply_current_ma"] == pytest.approx(0.2 + 0.1, rel=1e-6)
    assert figures["stored_energy_nj"] == pytest.approx(0.0, abs=1e-9)


def test_quiescent_current_leaves_out_the_blocking_capacitor_either_way():
    # 1 V/s on 220 uF at 1.65 V carries 0.363 mA into the capacitor, or out of it
    for drift in (1.0, -1.0):
        table = quiet_table(drift=drift)
        stored = measure.stored_energy(table, 60e-6) - measure.stored_energy(table, 20e-6)
        assert np.sign(stored) == np.sign(drift)
        table["p_pvdd"] = table["p_pvdd"] + stored / 40e-6
        figures = measure.quiescent_figures(table, 20e-6, 60e-6, 3.3, 1.8)
        assert figures["supply_current_ma"] == pytest.approx(0.3, rel=1e-3)


def test_quiescent_without_the_filter_columns_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    table = quiet_table()
    table.update(seg2=np.zeros_like(table["time"]), seg1=np.zeros_like(table["time"]), seg0=np.full_like(table["time"], 1.8))
    arguments = ["quiescent", "--start", "20e-6", "--stop", "60e-6", "--dir", str(tmp_path)]
    write_table(str(tmp_path / "wave.dat"), table)
    assert measure.main(arguments) == 0
    del table["filt"]
    write_table(str(tmp_path / "wave.dat"), table)
    assert measure.main(arguments) == 1


def pwm_wave(widths, period=1e-6, vdd=3.3, step=1e-9):
    """sw as a 0/vdd pulse train, one pulse of the given width at the start of each period."""
    t = np.arange(0, len(widths) * period, step)
    index = np.minimum((t / period).astype(int), len(widths) - 1)
    high = (t - index * period) < np.asarray(widths)[index]
    return t, np.where(high, vdd, 0.0)


def test_pulse_widths_are_high_times_not_low_times():
    t, sw = pwm_wave([300e-9] * 50)
    starts, widths = measure.pulse_widths(t, sw, 3.3, 5e-6, 45e-6)
    assert np.allclose(widths, 300e-9, atol=2e-9)
    assert np.allclose(np.diff(starts), 1e-6, atol=2e-9)


def test_wander_is_what_is_left_after_the_tone():
    rng = np.random.default_rng(3)
    count = 1000
    starts = np.arange(count) * 1e-6
    tone = 500e-9 + 100e-9 * np.sin(2 * np.pi * 10e3 * starts) + 10e-9 * np.sin(2 * np.pi * 30e3 * starts)
    jitter = rng.normal(0, 2e-9, count)
    assert measure.wander_ns(starts, tone, 10e3) == pytest.approx(0, abs=1e-3)
    assert measure.wander_ns(starts, tone + jitter, 10e3) == pytest.approx(2.0, rel=0.1)


def test_wander_needs_pulses():
    t = np.arange(0, 20e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(t, np.zeros_like(t), 3.3, 1e-6, 19e-6)
    with pytest.raises(measure.MeasureError):
        measure.wander_ns(np.arange(10) * 1e-6, np.ones(10), 10e3)


@pytest.mark.parametrize("one, three", [(0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3)])
def test_loss_halves_print_their_own_efficiency(tmp_path, monkeypatch, capsys, one, three):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    tables = {"one": half_table(one, 1), "three": half_table(three, 3)}
    write_halves(tmp_path, tables)
    assert measure.main(["stage_loss", *HALF_WINDOWS, "--dir", str(tmp_path / "one"),
                         "--three-dir", str(tmp_path / "three")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name, table in tables.items():
        load, supplied, _ = measure.load_and_supply(table, 30e-6, 230e-6)
        assert float(printed[f"efficiency_{name}_pct"]) == pytest.approx(100 * load / supplied, rel=1e-5)
    assert (float(printed["efficiency_one_pct"]) > float(printed["efficiency_three_pct"])) == (one < three)


@pytest.mark.parametrize("offset_one, offset_three", [(0.01, 0.0), (0.0, -0.01)])
def test_loss_halves_print_their_own_speaker_dc_power(tmp_path, monkeypatch, capsys, offset_one, offset_three):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    tables = {"one": half_table(0.3e-3, 1), "three": half_table(0.5e-3, 3)}
    tables["one"]["spk"] = tables["one"]["spk"] + offset_one
    tables["three"]["spk"] = tables["three"]["spk"] + offset_three
    write_halves(tmp_path, tables)
    assert measure.main(["stage_loss", *HALF_WINDOWS, "--dir", str(tmp_path / "one"),
                         "--three-dir", str(tmp_path / "three")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 10 mV on 32 ohm is 3.125 uW against 0.2 mW of tone
    for name, offset in (("one", offset_one), ("three", offset_three)):
        expected = 100 * 3.125e-6 / (0.2e-3 + 3.125e-6) if offset else 0.0
        assert float(printed[f"speaker_dc_{name}_pct"]) == pytest.approx(expected, rel=2e-3, abs=1e-6)


def startup_table(release=60e-6, kick=-0.05, bounce=0.02, offset=0.0, stop=120e-6):
    """Stage off until release, then 1 MHz switching; the speaker rings down from a kick."""
    t = grid(stop=stop)
    ring = np.where(t < 10e-6, kick, 0.0) + np.where((t >= 10e-6) & (t < 20e-6), bounce, 0.0)
    table = quiet_table(pvdd_w=0.33e-3, vcore_w=0.18e-3)
    table = {name: np.interp(t, table["time"], values) if name != "time" else t for name, values in table.items()}
    table["spk"] = ring + offset
    table["sw"] = np.where(t < release, 1.65, np.where((t * 1e6) % 1.0 < 0.5, 3.3, 0.0))
    zero = np.zeros_like(t)
    table.update(seg2=zero, seg1=zero, seg0=np.full_like(t, 1.8))
    return table


@pytest.mark.parametrize("kick, bounce", [(-0.05, 0.02), (0.02, -0.05), (0.05, -0.02)])
def test_pop_is_the_largest_excursion_of_either_sign(kick, bounce):
    figures = measure.startup_figures(startup_table(kick=kick, bounce=bounce), 120e-6, 3.3, 1.8, 2e-3)
    assert figures["pop_mv"] == pytest.approx(50.0, rel=1e-6)


def test_release_is_the_first_rising_switch_edge():
    figures = measure.startup_figures(startup_table(release=60.2e-6), 120e-6, 3.3, 1.8, 2e-3)
    assert figures["release_us"] == pytest.approx(61.0, abs=0.01)


def test_settled_window_opens_after_release_on_whole_periods():
    # 59.4 us from the release to the end leaves 59 whole periods, ending at the end
    figures = measure.startup_figures(startup_table(release=60.2e-6, stop=121e-6), 120.4e-6, 3.3, 1.8, 2e-3)
    assert figures["settled_us"] == pytest.approx(61.0, abs=0.01)
    assert figures["window_start_us"] == pytest.approx(61.4, abs=1e-6)
    assert figures["supply_current_ma"] == pytest.approx(0.1 + 0.1, rel=1e-6)


def test_window_opens_only_once_the_speaker_stays_in_the_band():
    table = startup_table(release=5e-6)
    figures = measure.startup_figures(table, 120e-6, 3.3, 1.8, 2e-3)
    assert figures["settled_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["window_start_us"] == pytest.approx(20.0, abs=0.01)


def test_speaker_that_settles_too_late_fails():
    table = startup_table(release=5e-6)
    table["spk"] = table["spk"] + np.where(table["time"] > 110e-6, 0.01, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(table, 120e-6, 3.3, 1.8, 2e-3)


def test_window_dissipation_is_speaker_power_over_supply_power():
    # 1 mV held on 32 ohm is 31.25 nW against 0.51 mW drawn, 6.1e-3 %
    table = startup_table(offset=1e-3)
    figures = measure.startup_figures(table, 120e-6, 3.3, 1.8, 2e-3)
    assert figures["window_dissipation_pct"] == pytest.approx(100 * 1e-6 / 32 / 0.51e-3, rel=1e-6)


def test_stage_that_never_switches_fails():
    table = startup_table()
    table["sw"] = np.full_like(table["time"], 1.65)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(table, 120e-6, 3.3, 1.8, 2e-3)


def test_startup_command_needs_the_switch_node(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    table = startup_table()
    arguments = ["startup", "--stop", "120e-6", "--dir", str(tmp_path)]
    write_table(str(tmp_path / "wave.dat"), table)
    assert measure.main(arguments) == 0
    assert "pop_mv = 50" in capsys.readouterr().out
    del table["sw"]
    write_table(str(tmp_path / "wave.dat"), table)
    assert measure.main(arguments) == 1


def rail_with_spikes(dip, rise, start_dip=100e-6, start_rise=150e-6):
    """3.3 V rail with one triangular dip and one triangular rise, each 2 ns wide, in a 1 ns grid."""
    t = grid(step=1e-9)
    rail = np.full_like(t, 3.3)
    for moment, height in ((start_dip, -dip), (start_rise, rise)):
        rail += height * np.clip(1 - np.abs(t - moment) / 1e-9, 0, None)
    return t, rail


@pytest.mark.parametrize("dip, rise", [(0.12, 0.05), (0.05, 0.12)])
def test_rail_bounce_takes_the_larger_excursion_either_way(dip, rise):
    t, rail = rail_with_spikes(dip, rise)
    figures = measure.rail_bounce(t, rail, 30e-6, 230e-6)
    assert figures["rail_bounce_mv"] == pytest.approx(1e3 * max(dip, rise), abs=0.01)
    assert figures["rail_peak_to_peak_mv"] == pytest.approx(1e3 * (dip + rise), abs=0.01)


def test_rail_bounce_is_taken_from_the_mean_not_the_nominal():
    t, rail = rail_with_spikes(0.08, 0.02)
    figures = measure.rail_bounce(t, rail - 0.1, 30e-6, 230e-6)
    assert figures["rail_bounce_mv"] == pytest.approx(80.0, abs=0.01)


def test_rail_bounce_outside_the_window_is_not_counted():
    t, rail = rail_with_spikes(0.3, 0.04, start_dip=10e-6)
    assert measure.rail_bounce(t, rail, 30e-6, 230e-6)["rail_bounce_mv"] == pytest.approx(40.0, abs=0.01)


def test_rail_bounce_without_a_rail_fails():
    t = grid(step=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.rail_bounce(t, np.zeros_like(t), 30e-6, 230e-6)
    with pytest.raises(measure.MeasureError):
        measure.rail_bounce(t[:10], np.full(10, 3.3), 30e-6, 230e-6)


def test_command_prints_the_rail_bounce(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    table = synthetic_stage()
    table["rail"] = np.where(np.abs(table["time"] - 120e-6) < 1e-9, 3.2, 3.3)
    write_table(str(tmp_path / "wave.dat"), table)
    assert measure.main(["efficiency", "--start", "30e-6", "--stop", "230e-6", "--rail-bounce", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rail_bounce_mv"]) == pytest.approx(100.0, abs=0.1)


def test_command_without_the_rail_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.8")
    write_table(str(tmp_path / "wave.dat"), synthetic_stage())
    assert measure.main(["efficiency", "--start", "30e-6", "--stop", "230e-6", "--rail-bounce", "--dir", str(tmp_path)]) == 1
