"""Fresh ngspice runs of the project's decks from the header and cells that signoff gives a command."""
import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# the simulator settings that signoff gives the decks that it runs itself
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)
FAILED = re.compile(r"\berror\b|aborted|timestep too small|simulation interrupted", re.I)


class DeckError(Exception):
    pass


def environment():
    """Header, cell netlist and run folder that signoff sets for a command."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise DeckError(f"{missing} is not set") from None


def corner_supply():
    """Supply and temperature of the corner that signoff sets for a command."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise DeckError(f"corner supply or temperature not readable: {error}") from None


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


def with_header(deck, header, netlist):
    """The deck with signoff's header and cells after its title line."""
    title, body = deck.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def project_decks(paths, header, netlist):
    """Each project deck of the dict, by name, flattened with signoff's header and cells."""
    return {name: with_header(flattened(os.path.join(ROOT, path)), header, netlist) for name, path in paths.items()}


def failure(log_path, code):
    """Why a run failed, or None."""
    if code != 0:
        return f"ngspice exited with {code}"
    if not os.path.isfile(log_path):
        return "ngspice left no log"
    with open(log_path) as handle:
        for line in handle:
            if FAILED.search(line):
                return f"ngspice printed: {line.strip()}"
    return None


def run_decks(decks, run_dir):
    """Run each deck text of the dict in turn, each in a folder of its own; return each log's text.

    One run at a time, so that a command bench loads no more cores than the worker it runs in."""
    logs = {}
    for name, text in decks.items():
        folder = os.path.join(run_dir, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        log_path = os.path.join(folder, "run.log")
        with open(log_path, "w") as log:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        reason = failure(log_path, code)
        if reason:
            raise DeckError(f"{name}: {reason}")
        with open(log_path) as handle:
            logs[name] = handle.read()
    return logs
