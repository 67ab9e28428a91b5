"""Segment count chosen by the controller, and its shortfall below the best fixed count."""
from dataclasses import dataclass

import numpy as np

from . import board
from .losses import efficiency, input_peak


@dataclass
class Thresholds:
    """Input peaks at the pin, above mid-rail, at which the sampled comparator reads high."""
    u1: float
    d2: float
    u2: float
    d3: float

    def up(self, count):
        return {1: self.u1, 2: self.u2}[count]

    def down(self, count):
        return {2: self.d2, 3: self.d3}[count]


def count_sweep(thresholds, peaks, rising):
    """Count held at each sensed peak, in the order given, starting from one (rising) or three.

    Up after the peak passes U(n), down after it stays under D(n), as many steps as each level
    allows; the controller's time hysteresis only delays these steps.
    """
    count = 1 if rising else board.SEGMENTS
    counts = []
    for peak in peaks:
        if rising:
            while count < board.SEGMENTS and peak > thresholds.up(count):
                count += 1
        else:
            while count > 1 and peak < thresholds.down(count):
                count -= 1
        counts.append(count)
    return counts


def power_grid(low=0.2e-3, high=20e-3, points=121):
    return np.geomspace(low, high, points)


def curves(parameters, waveform, powers):
    """Efficiency in percent of each fixed count, one row a count."""
    return np.array([[efficiency(parameters, power, count, waveform) for power in powers]
                     for count in range(1, board.SEGMENTS + 1)])


def tracking_shortfall(parameters, thresholds, waveform, powers):
    """Worst shortfall in points of the controller below the best fixed count, both sweep directions.

    Returns the shortfall, the power and direction where it is worst, the fixed curves and the counts.
    """
    fixed = curves(parameters, waveform, powers)
    best = fixed.max(axis=0)
    peaks = [input_peak(waveform, power) for power in powers]
    worst = (-np.inf, None, None)
    counts = {}
    for rising in (True, False):
        order = range(len(powers)) if rising else range(len(powers) - 1, -1, -1)
        held = count_sweep(thresholds, [peaks[i] for i in order], rising)
        by_power = np.empty(len(powers), dtype=int)
        for index, count in zip(order, held):
            by_power[index] = count
        counts["rising" if rising else "falling"] = by_power
        chosen = fixed[by_power - 1, np.arange(len(powers))]
        shortfall = best - chosen
        at = int(np.argmax(shortfall))
        if shortfall[at] > worst[0]:
            worst = (float(shortfall[at]), float(powers[at]), "rising" if rising else "falling")
    return worst[0], worst[1], worst[2], fixed, counts
