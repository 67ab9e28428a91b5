"""Losses of the output stage and the chip at one output power and segment count.

Every loss is a mean over one period of the audio waveform, taken carrier cycle by carrier cycle.
The textbook forms are those of the source thesis (Barba, "Design of a Class D Audio Amplifier with
Optimized Efficiency for Low Input Power", Texas A&M University, 2016), chapter 3, power losses:
conduction I^2 R, switching C V^2 f and gate-drive energy, and dead-time (body-diode) loss.
"""
import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np

from . import board

SAMPLES = 512


@dataclass
class Waveform:
    """One period of the input's deviation from mid-rail, scaled to a positive peak of 1 or less."""
    samples: np.ndarray
    freq: float
    name: str

    @property
    def positive_peak(self):
        return float(np.max(self.samples))

    @cached_property
    def response(self):
        """sw, inductor and speaker waveforms at unit scale, the same at every power."""
        return filter_response(self)


def tone_waveform(freq=10e3):
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    return Waveform(np.sin(phase), freq, "tone")


def pulse_waveform(freq=1e3, duty=0.1, polarity=1):
    """A pulse train of the given duty less its mean; polarity -1 turns the pulses downward."""
    high = np.arange(SAMPLES) < round(duty * SAMPLES)
    samples = polarity * (high.astype(float) - high.mean())
    return Waveform(samples / np.max(np.abs(samples)), freq, f"pulse{'+' if polarity > 0 else '-'}")


def filter_response(waveform):
    """Inductor and speaker current for the input waveform at unit scale, through the loop and filter.

    The loop holds sw at the input times the closed-loop gain, inverted, and the filter is linear,
    so each harmonic of sw drives the inductor through the impedance that follows it.
    """
    spectrum = -np.fft.rfft(waveform.samples)
    sw = np.zeros_like(spectrum)
    inductor = np.zeros_like(spectrum)
    speaker = np.zeros_like(spectrum)
    for harmonic in range(1, len(spectrum)):
        freq = harmonic * waveform.freq
        total, after, speaker_branch = board.filter_impedances(freq)
        sw[harmonic] = spectrum[harmonic] * board.closed_loop(freq)
        inductor[harmonic] = sw[harmonic] / total
        speaker[harmonic] = inductor[harmonic] * after / speaker_branch
    return tuple(np.fft.irfft(part, SAMPLES) for part in (sw, inductor, speaker))


def operating_point(waveform, power):
    """sw deviation, inductor current and input scale that give power (W) in the speaker."""
    sw, inductor, speaker = waveform.response
    unit_power = board.SPEAKER_OHM * float(np.mean(speaker ** 2))
    scale = math.sqrt(power / unit_power)
    return scale * sw, scale * inductor, scale


def ripple_current(vdd, duty):
    """Peak-to-peak inductor ripple of a carrier cycle at the given duty."""
    return vdd * duty * (1 - duty) / (board.INDUCTANCE * board.CARRIER_HZ)


def edge_losses(current, dead, charge, vdd, diode, hard):
    """Energy of one sw edge: switch-node charge and body-diode conduction in the dead time.

    A hard edge leaves the diode on for the whole dead time, and the switch then moves the node,
    losing half its charge energy. On a soft edge the inductor current moves the node in
    charge / |i|, and the opposite diode conducts for what is left of the dead time.
    """
    magnitude = np.abs(current)
    swing = np.where(hard, 0.0, np.minimum(1.0, magnitude * dead / charge))
    node = 0.5 * charge * vdd * (1 - swing) ** 2
    conducting = np.where(hard, dead, np.maximum(0.0, dead - charge / np.maximum(magnitude, 1e-12)))
    return node, diode * magnitude * conducting


def loss_terms(parameters, power, count, waveform):
    """Each loss in W at the speaker power `power` with `count` segments switching."""
    if count not in range(1, board.SEGMENTS + 1):
        raise ValueError(f"segment count {count} is not 1 to {board.SEGMENTS}")
    vdd = parameters.vdd
    sw, inductor, _ = operating_point(waveform, power)

    # duty and ripple of each carrier cycle
    duty = 0.5 + sw / vdd
    if np.any(duty <= 0) or np.any(duty >= 1):
        raise ValueError(f"{power * 1e3:g} mW needs sw beyond the rails at {vdd:g} V")
    ripple = ripple_current(vdd, duty)
    square = inductor ** 2 + ripple ** 2 / 12

    # conduction, I^2 R through the switches and pins and the inductor's resistance
    high_side = parameters.ron_p / count + board.PIN_OHM
    low_side = parameters.ron_n / count + board.PIN_OHM
    conduction = float(np.mean(square * (duty * high_side + (1 - duty) * low_side)))
    inductor_loss = float(np.mean(square)) * board.INDUCTOR_OHM

    # gate drive, V^2 C f as the energy a cycle of each switching segment
    gate = count * parameters.gate_energy * board.CARRIER_HZ

    # switch node and dead time; sw rises on the ripple's valley and falls on its peak
    valley = inductor - ripple / 2
    peak = inductor + ripple / 2
    node_rise, diode_rise = edge_losses(valley, parameters.dead_rise, parameters.switch_charge, vdd,
                                        parameters.diode_drop, valley > 0)
    node_fall, diode_fall = edge_losses(peak, parameters.dead_fall, parameters.switch_charge, vdd,
                                        parameters.diode_drop, peak < 0)
    node = float(np.mean(node_rise + node_fall)) * board.CARRIER_HZ
    diode = float(np.mean(diode_rise + diode_fall)) * board.CARRIER_HZ

    # R2 sees sw swing a half rail either side of mid-rail
    feedback = vdd ** 2 / (4 * board.R2)

    quiescent = vdd * parameters.quiescent_current + board.LOGIC_ALLOWANCE_W
    return {"conduction": conduction, "inductor": inductor_loss, "gate": gate, "node": node,
            "diode": diode, "feedback": feedback, "quiescent": quiescent}


def efficiency(parameters, power, count, waveform):
    """Speaker power over all supply power plus the logic allowance, in percent."""
    total = sum(loss_terms(parameters, power, count, waveform).values())
    return 100 * power / (power + total)


def input_peak(waveform, power):
    """Positive peak of the input at the pin, above mid-rail, that gives power in the speaker."""
    _, _, scale = operating_point(waveform, power)
    return scale * waveform.positive_peak
