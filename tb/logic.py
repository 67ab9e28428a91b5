#!/usr/bin/env python3
"""logic: the self-checking Verilator testbench of seg_ctrl over fixed seeds, and the Icarus reset test."""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "seg_ctrl.sv")
TESTBENCH = os.path.join(ROOT, "tb", "seg_ctrl_tb.sv")
RESET_TEST = os.path.join(ROOT, "tb", "seg_ctrl_reset_tb.sv")
SEEDS = (1, 2, 3, 4)


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log_name}")
    return result.stdout


def printed(output, name):
    """The one value printed as `name = N`."""
    values = re.findall(rf"^{name} = (-?\d+)$", output, re.M)
    if len(values) != 1:
        raise BenchError(f"the bench printed {name} {len(values)} times, not once")
    return int(values[0])


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    os.makedirs(folder, exist_ok=True)
    figures = {}
    try:
        run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--x-initial", "0",
             "--build-jobs", "1", "--Mdir", "obj", "--top-module", "seg_ctrl_tb", RTL, TESTBENCH], folder, "verilator.log")
        bench_failures = 0
        for seed in SEEDS:
            output = run([os.path.join(folder, "obj", "Vseg_ctrl_tb"), f"+seed={seed}"], folder, f"seed{seed}.log")
            if printed(output, "checks") == 0:
                raise BenchError(f"seed {seed} made no check")
            bench_failures += printed(output, "failures")
            figures[f"steps_up_seed{seed}"] = printed(output, "steps_up")
            figures[f"steps_down_seed{seed}"] = printed(output, "steps_down")

        run(["iverilog", "-g2012", "-o", "reset.vvp", RTL, RESET_TEST], folder, "iverilog.log")
        output = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
        if printed(output, "checks") == 0:
            raise BenchError("the reset test made no check")
        reset_failures = printed(output, "failures")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    figures.update(bench_failures=bench_failures, reset_failures=reset_failures,
                   failures=bench_failures + reset_failures)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
