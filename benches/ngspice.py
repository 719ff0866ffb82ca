"""One ngspice deck in batch mode, for the command benches."""

import pathlib
import re
import subprocess
import sys
import time as clock

FAILURE = re.compile(
    r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|simulation interrupted|timestep too small|doanalyses:"
    r"|no such command|unable to open|^\s*undefined parameter|too (few|many) parameters for subcircuit"
    r"|is not available or has zero length")


class SimulationError(Exception):
    pass


def failures(text, tolerated=None):
    """Lines of a log that show a failed run, less those that match tolerated (a regex)."""
    found = []
    for line in text.splitlines():
        if FAILURE.search(line) and not (tolerated and re.search(tolerated, line, re.IGNORECASE)):
            found.append(line.strip())
    return found


def run(folder, name, deck, tolerated=None, label="ngspice"):
    """Write folder/name.sp, run it and return its log; a failed run raises SimulationError.

    tolerated is a regex for error lines that the caller handles itself, such as a measure that
    can't find an edge in a starved ring.
    """
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    started = clock.time()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    print(f"* {label} {name}: {clock.time() - started:.1f} s", file=sys.stderr)
    found = failures(text, tolerated)
    if done.returncode != 0 or found:
        first = found[0] if found else f"exit status {done.returncode}"
        raise SimulationError(f"ngspice failed in {name} ({first}), see {log}")
    return text
