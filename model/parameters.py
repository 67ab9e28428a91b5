"""Model parameters, read from the figures that the block decks print."""
import math
import re
from dataclasses import dataclass, field

from . import board

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# figures each block deck must print, with the scale to SI units
NEEDED = {
    "segment": {"ron_p_ohm": 1, "ron_n_ohm": 1, "gate_energy_pj": 1e-12,
                "dead_time_rise_ns": 1e-9, "dead_time_fall_ns": 1e-9},
    "blocks": {"bias_gen_ua": 1e-6, "ref_ladder_ua": 1e-6, "int_amp_ua": 1e-6, "pwm_comparator_ua": 1e-6,
               "nonoverlap_ua": 1e-6, "peak_detector_ua": 1e-6, "thr_comparator_ua": 1e-6,
               "level_shifter_ua": 1e-6},
    "switch_node": {"sw_charge_pc": 1e-12, "diode_drop_v": 1},
    "noise": {"noise_sw_uv": 1e-6, "resistor_noise_uv": 1e-6, "expected_resistor_noise_uv": 1e-6},
    "thr": {"u1_trip_v": 1, "d2_trip_v": 1, "u2_trip_v": 1, "d3_trip_v": 1, "offset_mv": 1e-3,
            "error_mv": 1e-3, "trim_code": 1, "trim_step_mv": 1e-3},
}

BLOCKS = ("bias_gen", "ref_ladder", "int_amp", "pwm_comparator", "nonoverlap", "peak_detector",
          "thr_comparator", "level_shifter")

# the res_high_po resistors must make at least this share of their thermal noise
RESISTOR_NOISE_SHARE = 0.8


class ParameterError(Exception):
    pass


def printed_figures(text):
    """The `name = number` lines of a log; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def picked(figures, deck):
    """The figures that the model takes from one deck, in SI units."""
    values = {}
    for name, scale in NEEDED[deck].items():
        if name not in figures:
            raise ParameterError(f"{deck} deck printed no {name}")
        value = figures[name]
        if not math.isfinite(value):
            raise ParameterError(f"{deck} deck printed {name} = {value}")
        values[name] = value * scale
    return values


@dataclass
class Parameters:
    vdd: float
    temp: float
    ron_p: float
    ron_n: float
    gate_energy: float
    dead_rise: float
    dead_fall: float
    switch_charge: float
    diode_drop: float
    block_current: dict = field(default_factory=dict)
    noise_sw: float = 0.0
    trips: dict = field(default_factory=dict)
    offset: float = 0.0
    error: float = 0.0
    trim_code: int = 0

    def __post_init__(self):
        positive = {"vdd": self.vdd, "ron_p": self.ron_p, "ron_n": self.ron_n, "gate_energy": self.gate_energy,
                    "dead_rise": self.dead_rise, "dead_fall": self.dead_fall,
                    "switch_charge": self.switch_charge, "diode_drop": self.diode_drop}
        for name, value in positive.items():
            if not (math.isfinite(value) and value > 0):
                raise ParameterError(f"{name} = {value} is not a positive number")
        for name, value in self.block_current.items():
            if not (math.isfinite(value) and value >= 0):
                raise ParameterError(f"{name} current {value} is not a number at or above zero")

    @property
    def quiescent_current(self):
        return sum(self.block_current.values())

    @classmethod
    def from_figures(cls, vdd, temp, figures):
        """figures maps each deck name to the figures it printed; thr and noise may be left out."""
        for deck in ("segment", "blocks", "switch_node"):
            if deck not in figures:
                raise ParameterError(f"no figures from the {deck} deck")
        segment = picked(figures["segment"], "segment")
        blocks = picked(figures["blocks"], "blocks")
        node = picked(figures["switch_node"], "switch_node")
        if not node["sw_charge_pc"] > 0:
            raise ParameterError(f"switch-node charge {node['sw_charge_pc']} C is not positive")
        parameters = cls(
            vdd=vdd, temp=temp,
            ron_p=segment["ron_p_ohm"], ron_n=segment["ron_n_ohm"], gate_energy=segment["gate_energy_pj"],
            dead_rise=segment["dead_time_rise_ns"], dead_fall=segment["dead_time_fall_ns"],
            switch_charge=node["sw_charge_pc"] + board.SW_WIRE_CAP * vdd, diode_drop=node["diode_drop_v"],
            block_current={name: blocks[f"{name}_ua"] for name in BLOCKS})
        if "noise" in figures:
            noise = picked(figures["noise"], "noise")
            if not noise["noise_sw_uv"] > 0:
                raise ParameterError(f"integrator noise {noise['noise_sw_uv']} V is not positive")
            if noise["resistor_noise_uv"] < RESISTOR_NOISE_SHARE * noise["expected_resistor_noise_uv"]:
                raise ParameterError(
                    f"the poly resistors make {noise['resistor_noise_uv'] * 1e6:.3g} uV of noise against "
                    f"{noise['expected_resistor_noise_uv'] * 1e6:.3g} uV of thermal noise")
            parameters.noise_sw = noise["noise_sw_uv"]
        if "thr" in figures:
            thr = picked(figures["thr"], "thr")
            parameters.trips = {name: thr[f"{name}_trip_v"] for name in ("u1", "d2", "u2", "d3")}
            parameters.offset = thr["offset_mv"]
            parameters.error = thr["error_mv"]
            parameters.trim_code = int(round(thr["trim_code"]))
        return parameters
