#!/usr/bin/env python3
"""eff_2mw: the whole circuit at 2 mW under the controller, and the model beside it at the same corner.

The 2 mW deck (benches/eff_2mw.sp) and the block decks that feed the model run one after another
as fresh ngspice runs from the header and cells that signoff gives this command. benches/measure.py
reads the whole-circuit run as a deck bench's post script would; the model is then taken at the
speaker power and segment count that the run measured, and agreement_pts is the difference of the
two efficiencies. The trim pins of the whole-circuit run are held at code 0 (untrimmed).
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
from measure import print_figures, wander_ns  # noqa: E402

DECKS = {
    "circuit": "benches/eff_2mw.sp",
    "segment": "benches/segment_block.sp",
    "blocks": "benches/model_blocks.sp",
    "switch_node": "benches/model_switch_node.sp",
}
# the controller makes its last change at 40 us at every corner; over 50 to 250 us the waves of the
# clean run of commit 9c180de read within 0.02 point and 0.07 % of the former 100 to 300 us window
WINDOW = ("50e-6", "250e-6")
WANDER_CYCLES = (200, 1200)
NEEDED = ("efficiency_pct", "load_power_mw", "segments_min", "segments_max", "dead_time_ns_min", "wander_ns")


def measured(run_dir, log):
    """Figures of the whole-circuit run: those of benches/measure.py and the deck's rail bounce."""
    command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "efficiency",
               "--start", WINDOW[0], "--stop", WINDOW[1], "--segments", "--dead-time", "--wander",
               "--dir", os.path.join(run_dir, "circuit")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DeckError(f"measure failed on the 2 mW run: {result.stderr.strip()}")
    figures = printed_figures(result.stdout)
    bounce = printed_figures(log).get("rail_bounce_mv")
    if bounce is None:
        raise DeckError("the 2 mW run printed no rail_bounce_mv")
    figures["rail_bounce_mv"] = bounce
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise DeckError(f"no {', '.join(missing)} for the 2 mW run")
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
        circuit = measured(run_dir, logs["circuit"])
    except DeckError as error:
        print(f"eff_2mw: {error}", file=sys.stderr)
        return 1
    print_figures(circuit)

    # the model needs one count held through the window; the segment rows judge a count that moved
    if circuit["segments_min"] != circuit["segments_max"]:
        print(f"eff_2mw: the segment count moved from {circuit['segments_min']:g} to "
              f"{circuit['segments_max']:g} inside the window, so the model has no count", file=sys.stderr)
        return 1
    try:
        parameters = Parameters.from_figures(vdd, temp, {name: printed_figures(logs[name])
                                                          for name in ("segment", "blocks", "switch_node")})
        power = circuit["load_power_mw"] * 1e-3
        count = int(circuit["segments_min"])
        model = efficiency(parameters, power, count, tone_waveform())
        wander = model_wander_ns(parameters, power)
    except (ParameterError, ValueError) as error:
        print(f"eff_2mw: {error}", file=sys.stderr)
        return 1
    print_figures({
        "agreement_pts": abs(model - circuit["efficiency_pct"]),
        "model_efficiency_pct": model,
        "model_segments": count,
        "model_wander_ns": wander,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
