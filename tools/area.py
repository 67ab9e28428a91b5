#!/usr/bin/env python3
"""Area of the draseg IP: drawn blocks from their GDS, the others estimated from their devices."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BUDGET_MM2 = 0.15
TOP = "draseg"
DRAWN = ("pwm_comparator", "nonoverlap", "seg_driver")

# Summed W*L of the transistors, times this, gives an undrawn block's footprint. The drawn blocks
# come out at 3.3 to 6.4 times their W*L (diffusion, contacts, rings and wiring).
DEVICE_ALLOWANCE = 5.0
# poly resistors packed in serpentines: about half a micron of space beside 0.69 to 2 um lines, heads
RESISTOR_ALLOWANCE = 2.0
# plate enclosure, bottom-plate pickup and spacing of a MIM array
MIM_ALLOWANCE = 1.1
# Blocks whose devices are drawn on top of one another, so the footprint is the largest layer's
STACKED = ("decap", "power_switch")
# The decap transistors are long-channel capacitors, whose source and drain strips and tap ring add
# far less than a switching device's.
MOS_CAPACITORS = ("decap",)
CAPACITOR_ALLOWANCE = 1.4

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+_po$")
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+$")
LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class AreaError(Exception):
    pass


def read_netlists(paths):
    """Subcircuits by name: each a list of (instance, model, parameters) lines, continuations joined."""
    subcircuits = {}
    for path in paths:
        with open(path) as handle:
            lines = []
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line.strip() and not line.lstrip().startswith("*"):
                    lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise AreaError(f"{path}: .subckt without a name")
                current = words[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise AreaError(f"{path}: {words[0]} names no subcircuit")
                subcircuits[current].append((words[0], nodes[-1], parameters))
    return subcircuits


def number(parameters, name, instance, default=None):
    text = parameters.get(name)
    if text is None:
        if default is None:
            raise AreaError(f"{instance} gives no {name}")
        return default
    try:
        return float(text)
    except ValueError as error:
        raise AreaError(f"{instance}: {name}={text} is not a number") from error


def device_area(model, parameters, instance, capacitor=False):
    """Footprint in um2 of one kit device, its allowance included, and its layer."""
    size = number(parameters, "m", instance, 1.0) * number(parameters, "w", instance) * number(parameters, "l", instance)
    if size <= 0:
        raise AreaError(f"{instance} has no area")
    if MOS.match(model):
        return (CAPACITOR_ALLOWANCE if capacitor else DEVICE_ALLOWANCE) * size, "device"
    if RESISTOR.match(model):
        return RESISTOR_ALLOWANCE * size, "device"
    if MIM.match(model):
        return MIM_ALLOWANCE * size, model[-4:]
    raise AreaError(f"{instance}: no area rule for {model}")


def own_area(name, lines):
    """Estimated footprint of the kit devices of one subcircuit, its own instances left out."""
    layers = {}
    for instance, model, parameters in lines:
        if model.startswith("sky130_fd_pr__"):
            footprint, layer = device_area(model, parameters, instance, name in MOS_CAPACITORS)
            layers[layer] = layers.get(layer, 0.0) + footprint
    if name in STACKED:
        return max(layers.values(), default=0.0)
    return sum(layers.values())


def gds_area(path):
    import gdstk

    if not os.path.exists(path):
        raise AreaError(f"missing layout {path}")
    library = gdstk.read_gds(path)
    tops = library.top_level()
    if len(tops) != 1:
        raise AreaError(f"{path} holds {len(tops)} top cells")
    box = tops[0].bounding_box()
    if box is None:
        raise AreaError(f"{path} is empty")
    (x0, y0), (x1, y1) = box
    scale = library.unit / 1e-6
    return (x1 - x0) * (y1 - y0) * scale**2


def liberty_areas(path):
    with open(os.path.expandvars(path)) as handle:
        text = handle.read()
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r'cell \("(\w+)"\)\s*\{.*?\barea\s*:\s*([\d.]+)', text, re.S)}


def logic_area(root):
    """Core area of the controller: its cells after synthesis over the flow's core utilisation."""
    config = os.path.join(root, "flow", "seg_ctrl", "config.mk")
    with open(config) as handle:
        match = re.search(r"CORE_UTILIZATION\s*=\s*([\d.]+)", handle.read())
    if not match:
        raise AreaError(f"{config} sets no CORE_UTILIZATION")
    utilisation = float(match.group(1)) / 100
    if shutil.which("yosys") is None:
        raise AreaError("yosys is not on the path")
    liberty = os.path.expandvars(LIBERTY)
    script = (f"read_slang {os.path.join(root, 'rtl', 'seg_ctrl.sv')}; synth -top seg_ctrl; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; stat -liberty {liberty}")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    found = re.search(r"Chip area for module '\\?seg_ctrl':\s*([\d.]+)", result.stdout)
    if result.returncode != 0 or not found:
        raise AreaError(f"synthesis of seg_ctrl gave no area: {result.stderr.strip()[-300:]}")
    return float(found.group(1)) / utilisation


def leaf_counts(subcircuits, name, drawn, factor=1, counts=None):
    """How many times each leaf block is placed under name: drawn cells, kit cells, subcircuits with devices."""
    counts = {} if counts is None else counts
    if name not in subcircuits:
        raise AreaError(f"subcircuit {name} is not defined")
    lines = subcircuits[name]
    if any(model.startswith("sky130_fd_pr__") for _, model, _ in lines):
        counts[name] = counts.get(name, 0) + factor
    for instance, model, _ in lines:
        if model.startswith("sky130_fd_pr__"):
            continue
        if model in drawn or KIT_CELL.match(model):
            counts[model] = counts.get(model, 0) + factor
        elif model.endswith("_model"):
            continue
        else:
            leaf_counts(subcircuits, model, drawn, factor, counts)
    return counts


def area_table(subcircuits, counts, drawn_gds, kit_areas, logic_um2):
    rows = []
    for name, count in counts.items():
        if name in drawn_gds:
            each, source = gds_area(drawn_gds[name]), "layout"
        elif KIT_CELL.match(name):
            if name not in kit_areas:
                raise AreaError(f"the kit's library gives no area for {name}")
            each, source = kit_areas[name], "kit cell"
        else:
            each, source = own_area(name, subcircuits[name]), "estimate"
        if each <= 0:
            continue
        rows.append((name, count, each, source))
    if logic_um2 is not None:
        rows.append(("seg_ctrl", 1, logic_um2, "estimate, synthesis"))
    return rows


def print_table(rows, budget_mm2):
    print(f"| Block | Count | Each, um2 | Total, mm2 | From |")
    print("|---|---|---|---|---|")
    total = 0.0
    for name, count, each, source in sorted(rows, key=lambda row: -row[1] * row[2]):
        total += count * each
        print(f"| {name} | {count} | {each:.0f} | {count * each / 1e6:.4f} | {source} |")
    print(f"| total | | | {total / 1e6:.4f} | budget {budget_mm2} |")
    return total / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=ROOT)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--no-logic", action="store_true", help="leave the synthesised controller out")
    args = parser.parse_args(argv)
    try:
        cells = os.path.join(args.root, "cells")
        paths = sorted(os.path.join(cells, name) for name in os.listdir(cells) if name.endswith(".spice"))
        subcircuits = read_netlists(paths)
        drawn_gds = {name: os.path.join(args.root, "build", "gds", f"{name}.gds") for name in DRAWN}
        counts = leaf_counts(subcircuits, args.top, drawn_gds)
        kit = liberty_areas(LIBERTY) if any(KIT_CELL.match(name) for name in counts) else {}
        logic = None if args.no_logic else logic_area(args.root)
        rows = area_table(subcircuits, counts, drawn_gds, kit, logic)
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("Drawn blocks are their layout's bounding box. Estimates are device area times an allowance of")
    print(f"{DEVICE_ALLOWANCE:g} for transistors, {RESISTOR_ALLOWANCE:g} for resistors, {MIM_ALLOWANCE:g} for MIM plates and "
          f"{CAPACITOR_ALLOWANCE:g} for MOS capacitors under them. A block with plates over its devices takes the larger")
    print("of the two footprints. The controller is its synthesised cells over the flow's utilisation.")
    print()
    total = print_table(rows, BUDGET_MM2)
    return 0 if total <= BUDGET_MM2 else 2


if __name__ == "__main__":
    sys.exit(main())
