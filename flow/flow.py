#!/usr/bin/env python3
"""flow: seg_ctrl through the kit's stock OpenROAD flow on sky130hd, and its slack, routing and power."""
import json
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = os.path.join(ROOT, "flow", "seg_ctrl", "config.mk")
RESULT = os.path.join("logs", "sky130hd", "seg_ctrl", "base")
REPORT = os.path.join("reports", "sky130hd", "seg_ctrl", "base", "6_finish.rpt")


class FlowError(Exception):
    pass


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"the flow reported no {name}")
    return float(metrics[name])


def corner_power_w(report):
    """Total power of each corner in the final report_power."""
    section = re.search(r"^finish report_power\n-+\n(.*?)(?=^=+$|\Z)", report, re.M | re.S)
    if not section:
        raise FlowError("the final report holds no report_power")
    powers = {}
    for corner, block in re.findall(r"^Corner: (\w+)\n(.*?)(?=^Corner: |\Z)", section.group(1), re.M | re.S):
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", block, re.M)
        if not total:
            raise FlowError(f"no total power for corner {corner}")
        powers[corner] = float(total.group(1))
    if not powers:
        raise FlowError("the final report holds no power of any corner")
    return powers


def figures(work):
    try:
        with open(os.path.join(work, RESULT, "6_report.json")) as handle:
            final = json.load(handle)
        with open(os.path.join(work, RESULT, "5_2_route.json")) as handle:
            route = json.load(handle)
        with open(os.path.join(work, REPORT)) as handle:
            report = handle.read()
    except (OSError, ValueError) as error:
        raise FlowError(f"unread flow result: {error}") from error
    powers = corner_power_w(report)
    return {
        "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws"),
        "route_violations": int(metric(route, "detailedroute__route__drc_errors")),
        "logic_power_uw": 1e6 * max(powers.values()),
        "cell_count": int(metric(final, "finish__design__instance__count__stdcell")),
    }


def main():
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "orfs"))
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
        os.makedirs(work, exist_ok=True)
        command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"DRASEG_ROOT={ROOT}",
                   "NUM_CORES=2"]
        with open(os.path.join(work, "flow.log"), "w") as log:
            code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        if code != 0:
            raise FlowError(f"the flow exited with {code}, see {work}/flow.log")
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
