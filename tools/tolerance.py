#!/usr/bin/env python3
"""Whole-circuit figures under each candidate set of solver options, against a converged reference.

Each candidate runs in its own copy of the project, with benches/solver.spice replaced, so that
the runs share nothing. A candidate agrees when both figures lie within 0.5 point of the reference.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

REFERENCE = "reference"
CANDIDATES = {
    REFERENCE: "klu reltol=1e-4",
    "default": "klu",
    "bypass": "klu bypass=1",
    "loose_charge": "klu bypass=1 abstol=1e-10 vntol=1e-5 chgtol=1e-13",
    "loose_reltol": "klu reltol=2e-3",
    "loose_all": "klu bypass=1 reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13",
}

# the figure of least margin of each deck, at its corner of least margin
RUNS = [
    ("eff_2mw", "ff_hot", "efficiency_pct"),
    ("loss_0p2mw", "ss_hot", "loss_ratio_pct"),
]
AGREEMENT_POINTS = 0.5


def project_copy(folder, options):
    if os.path.exists(folder):
        shutil.rmtree(folder)
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        if not os.path.isfile(os.path.join(ROOT, name)):
            continue
        target = os.path.join(folder, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), target)
    with open(os.path.join(folder, "benches", "solver.spice"), "w") as handle:
        handle.write(f".option {options}\n")
    os.makedirs(os.path.join(folder, "build"), exist_ok=True)
    os.symlink(os.path.join(ROOT, "build", "cosim"), os.path.join(folder, "build", "cosim"))


def run(folder, bench, corner, figure):
    command = ["signoff", "sim", "signoff/draseg.toml", bench, "--corner", corner, "--out", f"build/{bench}"]
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, _, usage = os.wait4(process.pid, 0)
    with open(os.path.join(folder, f"{bench}.log"), "w") as handle:
        handle.write(output)
    # a row that misses makes the command exit non-zero, so only a missing figure counts as a failed run
    return figure_from_output(output, bench, corner, figure), usage.ru_utime + usage.ru_stime


def figure_from_output(output, bench, corner, figure):
    """The figure that `signoff sim` printed for this bench and corner, or None."""
    match = re.search(rf"^{bench} {corner}:(?:.*[ ,])?{figure}=([^,\s]+)", output, re.M)
    if not match:
        return None
    try:
        return float(match.group(1))
    except ValueError:
        return None


def agrees(value, reference):
    return value is not None and reference is not None and abs(value - reference) <= AGREEMENT_POINTS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="runs at once")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "tolerance"))
    args = parser.parse_args(argv)

    jobs = []
    for name, options in CANDIDATES.items():
        folder = os.path.join(args.out, name)
        project_copy(folder, options)
        jobs += [(name, folder, *spec) for spec in RUNS]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda job: (job[0], job[2], *run(*job[1:])), jobs))
    figures = {(name, bench): (value, cpu) for name, bench, value, cpu in results}

    lines = ["| Options | " + " | ".join(f"{bench} at {corner} | CPU s" for bench, corner, _ in RUNS) + " | Agrees |",
             "|---|" + "---|---|" * len(RUNS) + "---|"]
    failed = False
    for name, options in CANDIDATES.items():
        cells, every = [], True
        for bench, _, _ in RUNS:
            value, cpu = figures[(name, bench)]
            reference = figures[(REFERENCE, bench)][0]
            if value is None:
                failed = True
            every &= agrees(value, reference)
            cells += ["failed" if value is None else f"{value:.2f}", f"{cpu:.0f}"]
        lines.append(f"| `{options}` | " + " | ".join(cells) + f" | {'yes' if every else 'no'} |")
    table = "\n".join(lines) + "\n"
    with open(os.path.join(args.out, "table.md"), "w") as handle:
        handle.write(table)
    print(table)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
