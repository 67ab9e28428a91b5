#!/usr/bin/env python3
"""Figures of the whole-circuit decks, read from the tables that the decks write with wrdata."""
import argparse
import os
import sys

import numpy as np

# off-chip parts, as in benches/board.spice
INDUCTANCE = 290e-6
FILTER_CAP = 140e-9
BLOCKING_CAP = 220e-6
SPEAKER_OHM = 32.0

TONE_HZ = 10e3
LOGIC_ALLOWANCE_W = 10e-6


class MeasureError(Exception):
    pass


def read_table(path, needed):
    if not os.path.exists(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"garbled table {path}: {error}") from error
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"garbled table {path}: {len(header)} names for {data.shape[1]} columns")
    columns = dict(zip(header, data.T))
    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasureError(f"table {path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"table {path} holds a value that is not finite")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"time runs backwards in {path}")
    return columns


def integral(t, y, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean(t, y, start, stop):
    return integral(t, y, start, stop) / (stop - start)


def tone_amplitude(t, y, freq, start, stop):
    """Peak amplitude of the component at freq; the window must hold whole periods."""
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window of {stop - start:g} s holds {periods:g} periods of {freq:g} Hz")
    phase = 2 * np.pi * freq * t
    span = stop - start
    sine = 2 / span * integral(t, y * np.sin(phase), start, stop)
    cosine = 2 / span * integral(t, y * np.cos(phase), start, stop)
    return float(np.hypot(sine, cosine))


def rising_edges(t, y, low, high):
    """Times where y passes high after having been below low; a bump inside the band is no edge."""
    state = np.full(len(y), -1)
    state[y < low] = 0
    state[y > high] = 1
    known = np.nonzero(state >= 0)[0]
    if len(known) == 0:
        return np.array([])
    filled = state[known][np.maximum(np.searchsorted(known, np.arange(len(y)), side="right") - 1, 0)]
    filled[: known[0]] = state[known[0]]
    index = np.nonzero((filled[:-1] == 0) & (filled[1:] == 1))[0]
    fraction = (high - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def switching_khz(t, sw, vdd, start, stop):
    edges = rising_edges(t, sw, 0.25 * vdd, 0.75 * vdd)
    count = np.count_nonzero((edges >= start) & (edges < stop))
    return count / (stop - start) / 1e3


def stored_energy(table, at):
    current = np.interp(at, table["time"], table["i_l"])
    filt = np.interp(at, table["time"], table["filt"])
    blocking = filt - np.interp(at, table["time"], table["spk"])
    return 0.5 * INDUCTANCE * current**2 + 0.5 * FILTER_CAP * filt**2 + 0.5 * BLOCKING_CAP * blocking**2


def supply_power(table):
    return table["p_pvdd"] + table["p_avdd"] + table["p_vcore"]


SEGMENT_COLUMNS = ["seg2", "seg1", "seg0"]


def segment_count(table, vcore):
    return sum((table[name] > vcore / 2).astype(int) for name in SEGMENT_COLUMNS)


def segment_figures(table, vcore, start, stop, prefix="segments"):
    """Lowest and highest count inside the window, and the last time the count changed in the run."""
    t = table["time"]
    count = segment_count(table, vcore)
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    changes = np.nonzero(np.diff(count))[0]
    last_change = t[changes[-1] + 1] if len(changes) else t[0]
    return {
        f"{prefix}_min": int(count[inside].min()),
        f"{prefix}_max": int(count[inside].max()),
        f"{prefix}_last_change_us": 1e6 * float(last_change),
    }


def crossings(t, y, direction):
    """Interpolated times where y crosses zero upwards (direction 1) or downwards (-1)."""
    above = y > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[(y[index + 1] > y[index]) == (direction > 0)]
    fraction = -y[index] / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def dead_times(t, drive_p, drive_n, start, stop, pairing=100e-9):
    """Gaps between one power device leaving conduction and the other entering it.

    drive_p and drive_n are the gate overdrives of the high and low side (positive while on).
    A negative gap is an overlap."""
    gaps = []
    for leaving, entering in ((drive_p, drive_n), (drive_n, drive_p)):
        off = crossings(t, leaving, -1)
        on = crossings(t, entering, 1)
        for moment in off[(off >= start) & (off <= stop)]:
            if len(on) == 0:
                break
            nearest = on[np.argmin(np.abs(on - moment))]
            if abs(nearest - moment) < pairing:
                gaps.append(nearest - moment)
    return np.array(gaps)


def dead_time_range_ns(table, start, stop):
    """Least and longest gap across every switching segment and both edges."""
    gaps = [dead_times(table["time"], table[f"ovp{segment}"], table[f"ovn{segment}"], start, stop)
            for segment in (1, 2, 3)]
    gaps = np.concatenate(gaps)
    if len(gaps) == 0:
        raise MeasureError("no segment switched inside the window")
    return 1e9 * gaps.min(), 1e9 * gaps.max()


DEAD_TIME_COLUMNS = [f"{side}{segment}" for segment in (1, 2, 3) for side in ("ovp", "ovn")]


def rail_bounce(t, rail, start, stop):
    """Largest excursion of the rail from its mean over the window, and its peak to peak, in mV."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no rail samples between {start:g} and {stop:g} s")
    average = mean(t, rail, start, stop)
    if average <= 0:
        raise MeasureError(f"rail mean {average:g} V is not a supply")
    high, low = rail[inside].max(), rail[inside].min()
    return {
        "rail_bounce_mv": 1e3 * max(high - average, average - low),
        "rail_peak_to_peak_mv": 1e3 * (high - low),
    }


EFFICIENCY_COLUMNS = ["time", "sw", "spk", "filt", "in", "i_l", "p_pvdd", "p_avdd", "p_vcore"]


def pulse_widths(t, sw, vdd, start, stop):
    """Start time and width of each sw pulse that starts inside the window, at half the rail."""
    rises = rising_edges(t, sw, 0.25 * vdd, 0.5 * vdd)
    falls = rising_edges(t, -sw, -0.75 * vdd, -0.5 * vdd)
    rises = rises[(rises >= start) & (rises < stop)]
    after = np.searchsorted(falls, rises)
    keep = after < len(falls)
    rises, ends = rises[keep], falls[after[keep]]
    if len(rises) == 0:
        raise MeasureError(f"no sw pulse between {start:g} and {stop:g} s")
    return rises, ends - rises


def wander_ns(starts, widths, freq, harmonics=7):
    """RMS of the pulse widths left over once the tone and its harmonics are fitted and taken out."""
    columns = [np.ones_like(starts)]
    for harmonic in range(1, harmonics + 1):
        phase = 2 * np.pi * harmonic * freq * starts
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    if len(widths) < 4 * basis.shape[1]:
        raise MeasureError(f"{len(widths)} pulses are too few to fit {basis.shape[1]} terms")
    residual = widths - basis @ np.linalg.lstsq(basis, widths, rcond=None)[0]
    return 1e9 * float(np.sqrt(np.mean(residual ** 2)))


def load_and_supply(table, start, stop):
    """Speaker power, and supply power less the change of stored energy plus the logic allowance."""
    t = table["time"]
    load = mean(t, table["spk"] ** 2 / SPEAKER_OHM, start, stop)
    drawn = integral(t, supply_power(table), start, stop)
    stored = stored_energy(table, stop) - stored_energy(table, start)
    supplied = (drawn - stored) / (stop - start) + LOGIC_ALLOWANCE_W
    if supplied <= 0 or load <= 0:
        raise MeasureError(f"supply {supplied:g} W and load {load:g} W give no efficiency")
    return load, supplied, stored


def speaker_dc_pct(table, start, stop, load):
    """DC power in the speaker over the window, as a share of the speaker's whole power."""
    offset = mean(table["time"], table["spk"], start, stop)
    return 100 * offset**2 / SPEAKER_OHM / load


def efficiency_figures(table, start, stop, vdd):
    t = table["time"]
    load, supplied, stored = load_and_supply(table, start, stop)
    speaker = tone_amplitude(t, table["spk"], TONE_HZ, start, stop)
    source = tone_amplitude(t, table["in"], TONE_HZ, start, stop)
    if source <= 0 or speaker <= 0:
        raise MeasureError("no tone at the input or the speaker")
    return {
        "efficiency_pct": 100 * load / supplied,
        "load_power_mw": 1e3 * load,
        "gain_db": 20 * np.log10(speaker / source),
        "switching_khz": switching_khz(t, table["sw"], vdd, start, stop),
        "speaker_dc_ua": 1e6 * abs(mean(t, table["spk"], start, stop)) / SPEAKER_OHM,
        "speaker_dc_pct": speaker_dc_pct(table, start, stop, load),
        "stored_energy_nj": 1e9 * stored,
    }


QUIESCENT_COLUMNS = ["time", "p_pvdd", "p_avdd", "p_vcore", "i_l", "filt", "spk"]


def quiescent_figures(table, start, stop, vdd, vcore):
    """Supply current with the energy taken up by the off-chip parts over the window removed.

    A drift of 40 uV on the 220 uF blocking capacitor over 40 us carries 0.2 mA, so the raw mean
    of the supply current reads the start-up transient of the filter, not the chip."""
    t = table["time"]
    stored = stored_energy(table, stop) - stored_energy(table, start)
    speaker_rail = mean(t, table["p_pvdd"] + table["p_avdd"], start, stop) - stored / (stop - start)
    current = speaker_rail / vdd + mean(t, table["p_vcore"], start, stop) / vcore
    return {"supply_current_ma": 1e3 * current, "stored_energy_nj": 1e9 * stored}


STARTUP_COLUMNS = QUIESCENT_COLUMNS + ["sw"]
CARRIER_PERIOD = 1e-6


def settled_window(t, spk, after, stop, band, period=CARRIER_PERIOD, shortest=20e-6):
    """Whole carrier periods that end at stop and start once the speaker stays inside the band."""
    outside = np.nonzero((np.abs(spk) > band) & (t <= stop))[0]
    if len(outside) and t[outside[-1]] >= stop - shortest:
        raise MeasureError(f"the speaker is still outside {1e3 * band:g} mV at {1e6 * t[outside[-1]]:g} us")
    settled = max(after, t[outside[-1] + 1] if len(outside) else t[0])
    periods = int(np.floor((stop - settled) / period + 1e-9))
    if periods * period < shortest:
        raise MeasureError(f"the speaker settles at {1e6 * settled:g} us, too late for a window before {1e6 * stop:g} us")
    return settled, stop - periods * period


def startup_figures(table, stop, vdd, vcore, band):
    """Largest speaker excursion, first switching edge, and the quiescent figures once settled."""
    t = table["time"]
    edges = rising_edges(t, table["sw"], 0.25 * vdd, 0.75 * vdd)
    if len(edges) == 0:
        raise MeasureError("the switch node never switched")
    release = edges[0]
    settled, start = settled_window(t, table["spk"], release, stop, band)
    figures = quiescent_figures(table, start, stop, vdd, vcore)
    load = mean(t, table["spk"] ** 2 / SPEAKER_OHM, start, stop)
    supplied = mean(t, supply_power(table), start, stop)
    if supplied <= 0:
        raise MeasureError(f"supply power {supplied:g} W over the window is not positive")
    figures.update({
        "pop_mv": 1e3 * float(np.max(np.abs(table["spk"][t <= stop]))),
        "release_us": 1e6 * release,
        "settled_us": 1e6 * settled,
        "window_start_us": 1e6 * start,
        "window_dissipation_pct": 100 * load / supplied,
    })
    return figures


def stage_loss(table, start, stop):
    """pvdd power less the power that the switch node delivers into the filter, uncorrected."""
    t = table["time"]
    return mean(t, table["p_pvdd"], start, stop) - mean(t, table["sw"] * table["i_l"], start, stop)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["efficiency", "stage_loss", "quiescent", "startup"])
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--three-start", type=float, help="stage_loss: window of the three-segment half")
    parser.add_argument("--three-stop", type=float)
    parser.add_argument("--three-dir", help="stage_loss: folder of the three-segment half's table, if it is a run of its own")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--segments", action="store_true", help="also print the segment count in the window")
    parser.add_argument("--dead-time", action="store_true", help="also print the least and longest dead time at the power gates")
    parser.add_argument("--wander", action="store_true", help="also print the pulse-width wander about the tone")
    parser.add_argument("--band", type=float, default=2e-3, help="startup: speaker level that counts as settled, in V")
    parser.add_argument("--rail-bounce", action="store_true", help="also print the bounce of pvdd-pvss at the chip (column rail)")
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcore = float(os.environ["SIGNOFF_VCORE"])
        path = os.path.join(args.dir, "wave.dat")
        if args.start is None and args.figure != "startup":
            raise MeasureError(f"{args.figure} needs --start")
        if args.figure == "efficiency":
            needed = EFFICIENCY_COLUMNS + (SEGMENT_COLUMNS if args.segments else []) + (DEAD_TIME_COLUMNS if args.dead_time else [])
            needed += ["rail"] if args.rail_bounce else []
            table = read_table(path, needed)
            figures = efficiency_figures(table, args.start, args.stop, vdd)
            if args.segments:
                figures.update(segment_figures(table, vcore, args.start, args.stop))
            if args.dead_time:
                figures["dead_time_ns_min"], figures["dead_time_ns_max"] = dead_time_range_ns(table, args.start, args.stop)
            if args.rail_bounce:
                figures.update(rail_bounce(table["time"], table["rail"], args.start, args.stop))
            if args.wander:
                starts, widths = pulse_widths(table["time"], table["sw"], vdd, args.start, args.stop)
                figures["wander_ns"] = wander_ns(starts, widths, TONE_HZ)
        elif args.figure == "stage_loss":
            if args.three_start is None or args.three_stop is None:
                raise MeasureError("stage_loss needs --three-start and --three-stop")
            columns = ["time", "sw", "spk", "filt", "i_l", "p_pvdd", "p_avdd", "p_vcore"] + SEGMENT_COLUMNS
            table = read_table(path, columns)
            three = read_table(os.path.join(args.three_dir, "wave.dat"), columns) if args.three_dir else table
            t = table["time"]
            loss_one = stage_loss(table, args.start, args.stop)
            loss_three = stage_loss(three, args.three_start, args.three_stop)
            if loss_one <= 0 or loss_three <= 0:
                raise MeasureError(f"stage losses {loss_one:g} and {loss_three:g} W are not positive")
            figures = {
                "loss_ratio_pct": 100 * loss_one / loss_three,
                "stage_loss_one_uw": 1e6 * loss_one,
                "stage_loss_three_uw": 1e6 * loss_three,
                "load_power_mw": 1e3 * mean(t, table["spk"] ** 2 / SPEAKER_OHM, args.start, args.stop),
                "load_power_three_mw": 1e3 * mean(three["time"], three["spk"] ** 2 / SPEAKER_OHM, args.three_start, args.three_stop),
            }
            for name, half, window in (("one", table, (args.start, args.stop)),
                                       ("three", three, (args.three_start, args.three_stop))):
                load, supplied, _ = load_and_supply(half, *window)
                figures[f"efficiency_{name}_pct"] = 100 * load / supplied
                figures[f"speaker_dc_{name}_pct"] = speaker_dc_pct(half, *window, load)
            figures.update(segment_figures(table, vcore, args.start, args.stop, "segments_one"))
            figures.update(segment_figures(three, vcore, args.three_start, args.three_stop, "segments_three"))
        elif args.figure == "startup":
            table = read_table(path, STARTUP_COLUMNS + SEGMENT_COLUMNS)
            figures = startup_figures(table, args.stop, vdd, vcore, args.band)
            figures.update(segment_figures(table, vcore, figures["window_start_us"] * 1e-6, args.stop))
        else:
            table = read_table(path, QUIESCENT_COLUMNS + SEGMENT_COLUMNS)
            figures = quiescent_figures(table, args.start, args.stop, vdd, vcore)
            figures.update(segment_figures(table, vcore, args.start, args.stop))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
