"""Figures of the model at one corner: tracking shortfall, pulse-tone shortfall and THD+N."""
import math

import numpy as np

from . import board
from .controller import power_grid, tracking_shortfall
from .losses import efficiency, input_peak, operating_point, pulse_waveform, tone_waveform
from .loop import simulate, speaker_response, thd_n

# Pulse widths of eff_2mw wander from cycle to cycle, once the tone and its first seven harmonics
# are taken out, by 1.08 ns (ff_hot) to 2.79 ns (ss_hot) rms, against about 0.2 ns from the
# sampled loop (the 2 mW whole-circuit deck at each corner, extracted core). The worst enters THD+N as width jitter.
PULSE_WANDER = 2.8e-9

NOISE_BAND = (20.0, 20e3)
THD_POWER = 10e-3
THD_TONE = 1e3
SETTLE_CYCLES = 2000
THD_PERIODS = 10


def pulse_powers(parameters, waveform, powers):
    """The powers at which the pulse tone keeps sw within 0.05 vdd of each rail."""
    keep = []
    for power in powers:
        sw, _, _ = operating_point(waveform, power)
        if np.max(np.abs(sw)) > 0.45 * parameters.vdd:
            break
        keep.append(power)
    return np.array(keep)


def thd_n_estimate(parameters, thresholds):
    """THD+N at 1 kHz and 10 mW from the sampled loop, with the count the controller takes there."""
    waveform = tone_waveform(THD_TONE)
    amplitude = input_peak(waveform, THD_POWER)
    density = parameters.noise_sw / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])
    cycles = SETTLE_CYCLES + int(THD_PERIODS * board.CARRIER_HZ / THD_TONE)
    mean_sw, _, _ = simulate(parameters, amplitude, THD_TONE, cycles, noise_density=density,
                             wander=PULSE_WANDER, seed=1)
    return thd_n(mean_sw[SETTLE_CYCLES:], THD_TONE, board.CARRIER_HZ, NOISE_BAND, speaker_response)


def evaluate(parameters, thresholds):
    """Printed figures, and the curves behind them as rows of (power, one, two, three, rising, falling)."""
    powers = power_grid()
    tone = tone_waveform()
    shortfall, at, direction, fixed, counts = tracking_shortfall(parameters, thresholds, tone, powers)
    figures = {
        "tracking_shortfall_pts": shortfall,
        "shortfall_at_mw": at * 1e3,
        "shortfall_rising": 1 if direction == "rising" else 0,
    }
    for polarity, name in ((1, "pos"), (-1, "neg")):
        pulse = pulse_waveform(polarity=polarity)
        reach = pulse_powers(parameters, pulse, powers)
        if len(reach) < 2:
            raise ValueError(f"the {name} pulse tone fits no power of the grid")
        worst = tracking_shortfall(parameters, thresholds, pulse, reach)
        figures[f"pulse_{name}_shortfall_pts"] = worst[0]
        figures[f"pulse_{name}_top_mw"] = reach[-1] * 1e3
    figures["thd_n_pct"] = thd_n_estimate(parameters, thresholds)
    for power, label in ((0.2e-3, "0p2mw"), (2e-3, "2mw"), (20e-3, "20mw")):
        for count in range(1, board.SEGMENTS + 1):
            figures[f"eff_{label}_{count}seg_pct"] = efficiency(parameters, power, count, tone)
    rows = np.column_stack([powers * 1e3, fixed.T, counts["rising"], counts["falling"]])
    return figures, rows
