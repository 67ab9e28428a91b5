"""Fixed parts around the chip, as in benches/board.spice, harness.spice and pin.spice."""
import math

INDUCTANCE = 290e-6
INDUCTOR_OHM = 1.0
FILTER_CAP = 140e-9
BLOCKING_CAP = 220e-6
SPEAKER_OHM = 32.0
PIN_OHM = 0.1

# wire load on sw in cells/draseg.spice and cells/integrator.spice, outside the segments
SW_WIRE_CAP = 0.5e-12 + 20e-15
SOURCE_OHM = 1e3

CARRIER_HZ = 1e6
CARRIER_LOW = 0.45
CARRIER_HIGH = 0.75

R1 = 400e3
R2 = 400e3
C1 = 10e-12

LOGIC_ALLOWANCE_W = 10e-6
SEGMENTS = 3
BOLTZMANN = 1.380649e-23


def filter_impedances(freq):
    """Impedance seen by sw, and the part of it after the inductor, at freq (Hz, > 0)."""
    omega = 2 * math.pi * freq
    speaker_branch = SPEAKER_OHM + 1 / (1j * omega * BLOCKING_CAP)
    after = 1 / (1j * omega * FILTER_CAP + 1 / speaker_branch)
    return INDUCTOR_OHM + 1j * omega * INDUCTANCE + after, after, speaker_branch


def loop_gain(freq):
    """Integrator times modulator gain: 1/(j w R2 C1) over a carrier of 0.3 vdd peak to peak."""
    return 1 / (2j * math.pi * freq * R2 * C1) / (CARRIER_HIGH - CARRIER_LOW)


def closed_loop(freq):
    """Gain magnitude from the pin in to sw; the sign is inverting."""
    gain = loop_gain(freq)
    return abs(R2 / R1 * gain / (1 + gain))
