#!/usr/bin/env python3
"""model_check: the model against the transistors, efficiency at 2 mW under the controller.

The eff_2mw deck runs here as a fresh ngspice run of its own, beside the block decks that feed the
model, all from the header and cells that signoff gives this command. The model is then taken at
the speaker power and segment count that this run measured, and agreement_pts is the difference
of the two efficiencies.
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))

from decks import ROOT, DeckError, corner_supply, environment, project_decks, run_decks  # noqa: E402
from model import ParameterError, Parameters, efficiency, printed_figures, tone_waveform  # noqa: E402
from model import board  # noqa: E402
from model.loop import simulate  # noqa: E402
from model.losses import input_peak  # noqa: E402
from measure import wander_ns  # noqa: E402

DECKS = {
    "eff_2mw": "benches/eff_2mw.sp",
    "segment": "benches/segment_block.sp",
    "blocks": "benches/model_blocks.sp",
    "switch_node": "benches/model_switch_node.sp",
}
WINDOW = ("100e-6", "300e-6")
WANDER_CYCLES = (200, 1200)


def measured(run_dir):
    """Figures of the eff_2mw run, read by benches/measure.py as the eff_2mw bench reads them."""
    command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "efficiency",
               "--start", WINDOW[0], "--stop", WINDOW[1], "--segments", "--wander",
               "--dir", os.path.join(run_dir, "eff_2mw")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DeckError(f"measure failed on the eff_2mw run: {result.stderr.strip()}")
    figures = printed_figures(result.stdout)
    for name in ("efficiency_pct", "load_power_mw", "segments_min", "segments_max", "wander_ns"):
        if name not in figures:
            raise DeckError(f"measure printed no {name} for the eff_2mw run")
    if figures["segments_min"] != figures["segments_max"]:
        raise DeckError(f"the segment count moved from {figures['segments_min']:g} to "
                        f"{figures['segments_max']:g} inside the window")
    return figures


def model_wander_ns(parameters, power):
    """Pulse-width wander of the sampled loop at the same tone and power, no jitter added."""
    waveform = tone_waveform()
    _, widths, _ = simulate(parameters, input_peak(waveform, power), waveform.freq, WANDER_CYCLES[1])
    starts = (WANDER_CYCLES[0] + np.arange(WANDER_CYCLES[1] - WANDER_CYCLES[0])) / board.CARRIER_HZ
    return wander_ns(starts, widths[WANDER_CYCLES[0]:], waveform.freq)


def main():
    try:
        header, netlist, run_dir = environment()
        vdd, temp = corner_supply()
        logs = run_decks(project_decks(DECKS, header, netlist), run_dir)
        transistors = measured(run_dir)
        parameters = Parameters.from_figures(vdd, temp, {name: printed_figures(logs[name])
                                                          for name in ("segment", "blocks", "switch_node")})
        power = transistors["load_power_mw"] * 1e-3
        count = int(transistors["segments_min"])
        model = efficiency(parameters, power, count, tone_waveform())
        wander = model_wander_ns(parameters, power)
    except (DeckError, ParameterError, ValueError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1
    figures = {
        "agreement_pts": abs(model - transistors["efficiency_pct"]),
        "model_efficiency_pct": model,
        "efficiency_pct": transistors["efficiency_pct"],
        "load_power_mw": transistors["load_power_mw"],
        "segments": count,
        "wander_ns": transistors["wander_ns"],
        "model_wander_ns": wander,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
