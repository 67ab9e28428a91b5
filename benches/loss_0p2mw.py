#!/usr/bin/env python3
"""loss_0p2mw: stage loss at 0.2 mW with one segment forced and with three, and their ratio.

The two halves are fresh ngspice runs of benches/loss_0p2mw.sp, made at the same time from the
header and cells that signoff gives this command: the deck as written holds one segment, and its
copy with mode1_v=1 holds three. Each writes wave.dat in a folder of its own, and benches/measure.py
reads the stage loss over the same window of both.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "benches", "loss_0p2mw.sp")
HALVES = {"one": "0", "three": "1"}
WINDOW = ("30e-6", "230e-6")

# the simulator settings that signoff gives the decks that it runs itself
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)
FAILED = re.compile(r"error|aborted|timestep too small|simulation interrupted", re.I)


class DeckError(Exception):
    pass


def flattened(path, root=ROOT):
    """The file with every `.include $ROOT/...` replaced by that file's text, and $ROOT by root."""
    if not os.path.isfile(path):
        raise DeckError(f"missing deck file {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines.append(flattened(os.path.join(root, match.group(1)), root))
            else:
                lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def half_deck(deck, half, mode1_v, header, netlist):
    """The deck with signoff's header and cells after its title, and mode1_v set."""
    title, body = deck.split("\n", 1)
    title = title.split(",")[0] + f", {half}-segment half"
    body, count = re.subn(r"(^\.param\b.*\bmode1_v=)\S+", rf"\g<1>{mode1_v}", body, flags=re.M)
    if count != 1:
        raise DeckError(f"the deck sets mode1_v {count} times, not once")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def failure(log_path, code):
    """Why a half failed, or None."""
    if code != 0:
        return f"ngspice exited with {code}"
    with open(log_path) as handle:
        for line in handle:
            if FAILED.search(line):
                return f"ngspice printed: {line.strip()}"
    return None


def main():
    try:
        header, netlist, run_dir = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"loss_0p2mw: {missing} is not set", file=sys.stderr)
        return 1
    try:
        deck = flattened(DECK)
        processes = {}
        for half, mode1_v in HALVES.items():
            folder = os.path.join(run_dir, half)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(half_deck(deck, half, mode1_v, header, netlist))
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(SPICEINIT)
            log = open(os.path.join(folder, "run.log"), "w")
            processes[half] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                stderr=subprocess.STDOUT), log)
        reasons = []
        for half, (process, log) in processes.items():
            code = process.wait()
            log.close()
            reason = failure(os.path.join(run_dir, half, "run.log"), code)
            if reason:
                reasons.append(f"{half}-segment half: {reason}")
        if reasons:
            raise DeckError("; ".join(reasons))
    except DeckError as error:
        print(f"loss_0p2mw: {error}", file=sys.stderr)
        return 1
    measure = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "stage_loss",
               "--start", WINDOW[0], "--stop", WINDOW[1], "--three-start", WINDOW[0], "--three-stop", WINDOW[1],
               "--dir", os.path.join(run_dir, "one"), "--three-dir", os.path.join(run_dir, "three")]
    return subprocess.run(measure).returncode


if __name__ == "__main__":
    sys.exit(main())
