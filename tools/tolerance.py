#!/usr/bin/env python3
"""Whole-circuit figures under each candidate set of solver options, against a tighter set.

Each candidate runs in its own copy of the project, with benches/solver.spice replaced and no deck
keeping an xtrtol of its own, so that the runs share nothing. A candidate agrees when every figure
lies within its tolerance of the run under the set that it is held against.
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
    # ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, unless xtrtol is given
    "xtrtol": "klu bypass=1 xtrtol=7",
}

# the decks of least margin, each at its corner of least margin, with each figure's tolerance
RUNS = [
    ("eff_2mw", "ff_hot", {"efficiency_pct": 0.5, "dead_time_ns_min": 0.25, "load_power_mw": 0.01}),
    ("loss_0p2mw", "ss_hot", {"loss_ratio_pct": 0.5, "load_power_mw": 0.001}),
]
AGREEMENT_POINTS = 0.5


def without_deck_xtrtol(text):
    """A deck with its own xtrtol removed; ngspice takes the first xtrtol given, so a deck's own
    would override the candidate's."""
    return "".join(line for line in text.splitlines(keepends=True)
                   if not re.match(r"\.option\s+xtrtol=", line, re.I))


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
        if name.startswith("benches/") and name.endswith(".sp"):
            with open(target) as handle:
                deck = handle.read()
            with open(target, "w") as handle:
                handle.write(without_deck_xtrtol(deck))
    with open(os.path.join(folder, "benches", "solver.spice"), "w") as handle:
        handle.write(f".option {options}\n")
    os.makedirs(os.path.join(folder, "build"), exist_ok=True)
    for built in ("cosim", "gds", "pex"):
        os.symlink(os.path.join(ROOT, "build", built), os.path.join(folder, "build", built))


def run(folder, bench, corner, figures):
    command = ["signoff", "sim", "signoff/draseg.toml", bench, "--corner", corner, "--out", f"build/{bench}"]
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, _, usage = os.wait4(process.pid, 0)
    with open(os.path.join(folder, f"{bench}.log"), "w") as handle:
        handle.write(output)
    # a row that misses makes the command exit non-zero, so only a missing figure counts as a failed run
    values = {figure: figure_from_output(output, bench, corner, figure) for figure in figures}
    return values, usage.ru_utime + usage.ru_stime


def figure_from_output(output, bench, corner, figure):
    """The figure that `signoff sim` printed for this bench and corner, or None."""
    match = re.search(rf"^{bench} {corner}:(?:.*[ ,])?{figure}=([^,\s]+)", output, re.M)
    if not match:
        return None
    try:
        return float(match.group(1))
    except ValueError:
        return None


def agrees(value, reference, tolerance=AGREEMENT_POINTS):
    return value is not None and reference is not None and abs(value - reference) <= tolerance


def table(names, figures, against):
    """The comparison as a Markdown table, and whether any run gave no figure."""
    header = ["Options"]
    for bench, corner, tolerances in RUNS:
        header += [f"{bench} {figure} at {corner}" for figure in tolerances] + [f"{bench} CPU s"]
    lines = ["| " + " | ".join(header + [f"Agrees with `{CANDIDATES[against]}`"]) + " |",
             "|" + "---|" * (len(header) + 1)]
    failed = False
    for name in names:
        cells, every = [], True
        for bench, _, tolerances in RUNS:
            values, cpu = figures[(name, bench)]
            reference = figures[(against, bench)][0]
            for figure, tolerance in tolerances.items():
                value = values[figure]
                failed |= value is None
                every &= agrees(value, reference[figure], tolerance)
                cells.append("failed" if value is None else f"{value:.4g}")
            cells.append(f"{cpu:.0f}")
        verdict = "" if name == against else ("yes" if every else "no")
        lines.append(f"| `{CANDIDATES[name]}` | " + " | ".join(cells) + f" | {verdict} |")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="runs at once")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "tolerance"))
    parser.add_argument("--against", default=REFERENCE, choices=CANDIDATES, help="the tighter set")
    parser.add_argument("candidates", nargs="*", help="sets to run beside the tighter one (default: all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.candidates if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown candidate {', '.join(unknown)}; known: {', '.join(CANDIDATES)}")
    names = [args.against] + [name for name in (args.candidates or CANDIDATES) if name != args.against]

    jobs = []
    for name in names:
        folder = os.path.join(args.out, name)
        project_copy(folder, CANDIDATES[name])
        jobs += [(name, folder, *spec) for spec in RUNS]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda job: (job[0], job[2], *run(*job[1:])), jobs))
    figures = {(name, bench): (values, cpu) for name, bench, values, cpu in results}

    text, failed = table(names, figures, args.against)
    with open(os.path.join(args.out, "table.md"), "w") as handle:
        handle.write(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
