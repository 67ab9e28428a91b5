"""Sampled model of the first-order PWM loop with dead time and the integrator's noise.

The integrator sums the input and sw through R1 and R2 into C1, and the comparator holds sw high
while the integrator output is above the triangle carrier (0.45 to 0.75 vdd). Each carrier cycle is
solved exactly: the carrier rises for the first half, where only a falling edge can occur, and
falls for the second, where only a rising edge can. The dead time then moves each sw edge by the
rule of losses.edge_losses: a hard edge waits for the whole dead time, a soft one only for the
node's swing. The inductor current at the edges comes from the filter driven by each cycle's mean.
"""
import math

import numpy as np
from scipy import signal

from . import board
from .losses import ripple_current


def filter_state_space(period):
    """Discrete model of sw -> inductor current and speaker voltage, held for one carrier cycle.

    States: inductor current, filter capacitor voltage, blocking capacitor voltage.
    """
    inductance, resistance = board.INDUCTANCE, board.INDUCTOR_OHM
    cap, block, load = board.FILTER_CAP, board.BLOCKING_CAP, board.SPEAKER_OHM
    a = np.array([[-resistance / inductance, -1 / inductance, 0],
                  [1 / cap, -1 / (load * cap), 1 / (load * cap)],
                  [0, 1 / (load * block), -1 / (load * block)]])
    b = np.array([[1 / inductance], [0], [0]])
    c = np.array([[1, 0, 0], [0, 1, -1]])
    d = np.zeros((2, 1))
    discrete = signal.cont2discrete((a, b, c, d), period, method="zoh")
    return discrete[0], discrete[1]


def edge_delays(parameters, valley, peak):
    """Delay of the sw rising and falling edge after the switch that leaves conduction turns off.

    sw rises on the ripple's valley current and falls on its peak. Current flowing out of sw
    (positive) holds the rising edge for the whole dead time and lets the falling edge go as soon
    as the node has swung, so pulses shorten; current flowing in does the opposite.
    """
    charge = parameters.switch_charge
    rise = parameters.dead_rise if valley > 0 else min(parameters.dead_rise, charge / abs(valley))
    fall = parameters.dead_fall if peak < 0 else min(parameters.dead_fall, charge / abs(peak))
    return rise, fall


def simulate(parameters, amplitude, tone_hz, cycles, noise_density=0.0, wander=0.0, seed=1, dead_time=True):
    """Run the loop for `cycles` carrier periods with a tone of `amplitude` at the pin.

    noise_density (V/rtHz) is added at the input, and wander (s rms) to each pulse width.

    Returns each cycle's mean sw voltage less mid-rail, its high time and the speaker voltage.
    """
    vdd = parameters.vdd
    period = 1 / board.CARRIER_HZ
    half = period / 2
    low, high = board.CARRIER_LOW * vdd, board.CARRIER_HIGH * vdd
    slope = (high - low) / half
    mid = vdd / 2
    a, b = filter_state_space(period)
    state = np.zeros(3)

    # white input noise with the integrator's in-band density, one sample a cycle
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, noise_density * math.sqrt(board.CARRIER_HZ / 2), cycles)
    times = np.arange(cycles) * period
    inputs = amplitude * np.sin(2 * np.pi * tone_hz * times) + noise
    jitter = rng.normal(0.0, wander, cycles) if wander > 0 else np.zeros(cycles)

    vint = low + 0.5 * (high - low)
    sw_high = True
    mean_sw = np.empty(cycles)
    high_time = np.empty(cycles)
    speaker = np.empty(cycles)
    for cycle in range(cycles):
        current = state[0]
        in_term = inputs[cycle] / board.R1
        slope_high = -(in_term + (vdd - mid) / board.R2) / board.C1
        slope_low = -(in_term + (0 - mid) / board.R2) / board.C1

        # commanded edges: falling in the rising half, rising in the falling half
        fall_at = rise_at = None
        if sw_high:
            fall_at = max(0.0, (vint - low) / (slope - slope_high))
            if fall_at >= half:
                fall_at = None
        if sw_high and fall_at is None:
            commanded = period
        else:
            high_first = fall_at if sw_high else 0.0
            vint_half = vint + slope_high * high_first + slope_low * (half - high_first)
            rise_at = max(0.0, (high - vint_half) / (slope + slope_low))
            if rise_at >= half:
                rise_at = None
            commanded = high_first + (half - rise_at if rise_at is not None else 0.0)

        # dead time: edges move by the whole dead time or by the node's swing
        width = commanded + jitter[cycle]
        if dead_time:
            duty = commanded / period
            ripple = ripple_current(vdd, duty)
            rise_delay, fall_delay = edge_delays(parameters, current - ripple / 2, current + ripple / 2)
            if rise_at is not None:
                width -= rise_delay
            if fall_at is not None:
                width += fall_delay
        width = min(max(width, 0.0), period)

        # integrator over the cycle with the actual high time
        vint = vint + (slope_high * width + slope_low * (period - width))
        sw_high = rise_at is not None or (sw_high and fall_at is None)
        mean = vdd * width / period - mid
        state = a @ state + b[:, 0] * mean
        mean_sw[cycle] = mean
        high_time[cycle] = width
        speaker[cycle] = state[1] - state[2]
    return mean_sw, high_time, speaker


def speaker_response(freqs):
    """Speaker voltage over sw voltage of the filter at each frequency (0 at DC)."""
    response = np.zeros(len(freqs))
    for index, freq in enumerate(freqs):
        if freq > 0:
            total, after, speaker_branch = board.filter_impedances(freq)
            response[index] = abs(after / total * board.SPEAKER_OHM / speaker_branch)
    return response


def thd_n(samples, tone_hz, sample_hz, band=(20.0, 20e3), response=None):
    """THD+N of a record holding whole periods of the tone, in percent, over the audio band.

    response, a function of frequency, weights the spectrum (the filter from sw to the speaker).
    """
    count = len(samples)
    periods = count * tone_hz / sample_hz
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"the record holds {periods:g} periods of the tone, not a whole number")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    freqs = np.fft.rfftfreq(count, 1 / sample_hz)
    if response is not None:
        spectrum = spectrum * response(freqs) ** 2
    fundamental = int(round(periods))
    inside = (freqs >= band[0]) & (freqs <= band[1])
    rest = spectrum[inside].sum() - spectrum[fundamental]
    if spectrum[fundamental] <= 0:
        raise ValueError("the record holds no tone")
    return 100 * math.sqrt(max(rest, 0.0) / spectrum[fundamental])
