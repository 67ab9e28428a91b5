#!/usr/bin/env python3
"""Merge the parallel fingers of a flat Magic netlist into multi-finger devices.

Magic writes each drawn finger as a device of its own. Fingers of one model and size that share
gate, body and both diffusion nets are one multi-finger device, which the transient evaluates once.
Areas and perimeters are summed on the side that each finger turns to the merged drain, and every
capacitor and net is kept as extracted.
"""
import argparse
import re
import sys
from pathlib import Path

SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_device(line):
    fields = line.split()
    nets, params = [], {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
        else:
            nets.append(field)
    if len(nets) != 5:
        raise NetlistError(f"a device needs drain, gate, source, body and model: {line}")
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise NetlistError(f"a device has no {key}: {line}")
    try:
        values = {key: float(value) for key, value in params.items()}
    except ValueError:
        raise NetlistError(f"a device has a value that is not a number: {line}") from None
    drain, gate, source, body, model = nets
    return {"drain": drain, "gate": gate, "source": source, "body": body, "model": model,
            "params": values}


def group_key(device):
    params = device["params"]
    return (device["model"], device["gate"], device["body"],
            frozenset((device["drain"], device["source"])), params["w"], params["l"])


def merged_line(name, devices):
    first = devices[0]
    fingers = sum(int(device["params"].get("nf", 1)) for device in devices)
    sums = dict.fromkeys(SUMMED, 0.0)
    for device in devices:
        params = device["params"]
        same = device["drain"] == first["drain"]
        sums["ad"] += params["ad"] if same else params["as"]
        sums["as"] += params["as"] if same else params["ad"]
        sums["pd"] += params["pd"] if same else params["ps"]
        sums["ps"] += params["ps"] if same else params["pd"]
    width = first["params"]["w"] * fingers / int(first["params"].get("nf", 1))
    fields = [name, first["drain"], first["gate"], first["source"], first["body"], first["model"],
              f"w={width:.6g}", f"l={first['params']['l']:.6g}"]
    if fingers > 1:
        fields.append(f"nf={fingers}")
    fields += [f"{key}={sums[key]:.6g}" for key in SUMMED]
    return " ".join(fields)


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    groups, out = {}, []
    for line in lines:
        if re.match(r"[xXmM]", line):
            device = parse_device(line)
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(device)
        elif line.strip().startswith("+"):
            raise NetlistError(f"a continued line is not read: {line}")
        else:
            out.append(line)
    if not groups:
        raise NetlistError("no device in the netlist")

    names = {key: f"X{index}" for index, key in enumerate(groups)}
    out.insert(1, "* parallel fingers merged by layout/merge_fingers.py")
    return "\n".join(merged_line(names[item], groups[item]) if isinstance(item, tuple) else item
                     for item in out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        merged = merge(args.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(merged)
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
