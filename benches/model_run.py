#!/usr/bin/env python3
"""model: block runs at the corner, the trim search of the threshold path, and the loss model.

Each block deck is a fresh ngspice run from the header and cells that signoff gives this command;
the threshold path's deck trims at 3.3 V and 27 C and then judges the same sample at the corner.
The model (package model/) takes their figures and prints the controller's tracking shortfall,
the pulse-tone shortfalls, THD+N and the fixed-count efficiencies. curves.csv in the run folder
holds the efficiency curves behind them.
"""
import os
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))

from decks import DeckError, corner_supply, environment, project_decks, run_decks  # noqa: E402
from model import ParameterError, Parameters, Thresholds, printed_figures  # noqa: E402
from model.report import evaluate  # noqa: E402

DECKS = {
    "segment": "benches/segment_block.sp",
    "blocks": "benches/model_blocks.sp",
    "switch_node": "benches/model_switch_node.sp",
    "noise": "benches/model_noise.sp",
    "thr": "benches/model_thr.sp",
}

CURVE_HEADER = "power_mw,eff_one_pct,eff_two_pct,eff_three_pct,count_rising,count_falling"


def main():
    try:
        header, netlist, run_dir = environment()
        vdd, temp = corner_supply()
        logs = run_decks(project_decks(DECKS, header, netlist), run_dir)
        figures = {name: printed_figures(log) for name, log in logs.items()}
        parameters = Parameters.from_figures(vdd, temp, figures)
        printed, rows = evaluate(parameters, Thresholds(**parameters.trips))
    except (DeckError, ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(run_dir, "curves.csv"), "w") as handle:
        handle.write(CURVE_HEADER + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    printed.update({
        "offset_mv": parameters.offset * 1e3,
        "error_mv": parameters.error * 1e3,
        "trim_code": parameters.trim_code,
        "quiescent_ua": parameters.quiescent_current * 1e6,
    })
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
