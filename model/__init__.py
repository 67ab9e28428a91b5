"""Loss and noise model of draseg, fed by block runs at one corner."""
from .parameters import Parameters, ParameterError, printed_figures
from .losses import efficiency, loss_terms, tone_waveform, pulse_waveform
from . import board
from .controller import Thresholds, count_sweep, tracking_shortfall
