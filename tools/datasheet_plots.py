#!/usr/bin/env python3
"""Datasheet plots from a signoff out folder: efficiency against speaker power at each corner.

The model's curves come from curves.csv in each run folder of the model bench, and the transistor
points from the figures printed by eff_20mw, eff_2mw and loss_0p2mw in the same out folder.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# (bench, efficiency figure, power figure or fixed power in mW, label)
POINTS = (
    ("eff_20mw", "efficiency_pct", "load_power_mw", "20 mW, three forced"),
    ("eff_2mw", "efficiency_pct", "load_power_mw", "2 mW, controller"),
    ("loss_0p2mw", "efficiency_one_pct", "load_power_mw", "0.2 mW, one forced"),
    ("loss_0p2mw", "efficiency_three_pct", "load_power_three_mw", "0.2 mW, three forced"),
)


def figures(folder):
    """Every `name = number` line in the logs of one run folder."""
    found = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return found


def curves(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def controller(table, direction):
    counts = table[f"count_{direction}"]
    names = ("eff_one_pct", "eff_two_pct", "eff_three_pct")
    return [table[names[int(count) - 1]][index] for index, count in enumerate(counts)]


def efficiency_plot(spec, output):
    fig, axes = plt.subplots(2, 2, figsize=(9, 6.5), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        table = curves(spec / "model" / corner / "curves.csv")
        power = table["power_mw"]
        for name, label, style in (("eff_one_pct", "one segment", ":"), ("eff_two_pct", "two", "--"),
                                   ("eff_three_pct", "three", "-.")):
            axis.plot(power, table[name], style, color="0.4", label=label)
        axis.plot(power, controller(table, "rising"), color="C0", label="controller, rising")
        axis.plot(power, controller(table, "falling"), color="C1", lw=1, label="controller, falling")
        for (bench, figure, power_figure, label), marker in zip(POINTS, "os^v"):
            printed = figures(spec / bench / corner)
            if figure in printed and power_figure in printed:
                axis.plot(printed[power_figure], printed[figure], marker, color="C3", label=label)
            else:
                print(f"no {bench} point at {corner}: {figure} or {power_figure} not printed", file=sys.stderr)
        axis.set_xscale("log")
        axis.set_title(corner)
        axis.grid(True, which="both", lw=0.3)
    for axis in axes[1]:
        axis.set_xlabel("speaker power (mW)")
    for axis in axes[:, 0]:
        axis.set_ylabel("efficiency (%)")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff out folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "efficiency.png")
    args = parser.parse_args(argv)
    try:
        efficiency_plot(args.spec, args.out)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
