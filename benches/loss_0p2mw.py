#!/usr/bin/env python3
"""loss_0p2mw: stage loss at 0.2 mW with one segment forced and with three, and their ratio.

The two halves are fresh ngspice runs of benches/loss_0p2mw.sp, made one after the other from the
header and cells that signoff gives this command: the deck as written holds one segment, and its
copy with mode1_v=1 holds three. Each writes wave.dat in a folder of its own, and benches/measure.py
reads the stage loss over the same window of both.
"""
import os
import re
import subprocess
import sys

from decks import ROOT, DeckError, environment, failure, flattened, run_decks, with_header  # noqa: F401

DECK = os.path.join(ROOT, "benches", "loss_0p2mw.sp")
# against trtol 1, the one-segment half at trtol 3 read the ratio within 0.41 point and the speaker
# power within 0.0006 mW at every corner, and the three-segment half at trtol 2 the ratio within
# 0.08 point
HALVES = {"one": ("0", "3"), "three": ("1", "2")}
WINDOW = ("30e-6", "230e-6")


def half_deck(deck, half, mode1_v, header, netlist, xtrtol="1"):
    """The deck with signoff's header and cells after its title, mode1_v and its xtrtol set."""
    title, body = deck.split("\n", 1)
    title = title.split(",")[0] + f", {half}-segment half"
    body, count = re.subn(r"(^\.param\b.*\bmode1_v=)\S+", rf"\g<1>{mode1_v}", body, flags=re.M)
    if count != 1:
        raise DeckError(f"the deck sets mode1_v {count} times, not once")
    # the copies that make tolerance runs carry no xtrtol of their own, so the candidate's holds there
    body, count = re.subn(r"^(\.option\s+xtrtol=)\S+", rf"\g<1>{xtrtol}", body, flags=re.M | re.I)
    if count > 1:
        raise DeckError(f"the deck sets xtrtol {count} times, not once")
    return with_header(f"{title}\n{body}", header, netlist)


def main():
    try:
        header, netlist, run_dir = environment()
        deck = flattened(DECK)
        run_decks({half: half_deck(deck, half, mode1_v, header, netlist, xtrtol)
                   for half, (mode1_v, xtrtol) in HALVES.items()}, run_dir)
    except DeckError as error:
        print(f"loss_0p2mw: {error}", file=sys.stderr)
        return 1
    measure = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "stage_loss",
               "--start", WINDOW[0], "--stop", WINDOW[1], "--three-start", WINDOW[0], "--three-stop", WINDOW[1],
               "--dir", os.path.join(run_dir, "one"), "--three-dir", os.path.join(run_dir, "three")]
    return subprocess.run(measure).returncode


if __name__ == "__main__":
    sys.exit(main())
