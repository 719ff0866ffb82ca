#!/usr/bin/env python3
"""Flow bench: catwalk_ctrl through the stock OpenROAD flow, read back from the flow's reports."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"

STAGE = pathlib.Path("sky130hd", "catwalk_ctrl", "base")
FINISH_REPORT = pathlib.Path("reports") / STAGE / "6_finish.rpt"
DRC_REPORT = pathlib.Path("reports") / STAGE / "5_route_drc.rpt"
ROUTE_LOG = pathlib.Path("logs") / STAGE / "5_2_route.log"
POWER_REPORT = pathlib.Path("power.rpt")

CORNERS = ("slow", "fast")
RATES = ("reference", "search")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    """A report that is missing, or a line in it that does not read as expected."""


def read(folder, name):
    path = pathlib.Path(folder) / name
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(text, title):
    """Body of one '==== / TITLE / ----' section of an ORFS report."""
    pattern = re.compile(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{len(found)} sections titled '{title}'")
    return found[0]


# Slack
# report_checks prints one path for each path group, each closed by a '<slack> slack (MET)' or
# '(VIOLATED)' line and labelled with its 'Corner:' line.

def path_slacks(body):
    """(corner, slack in ns) of every path in a report_checks section."""
    paths = []
    for chunk in re.split(r"^(?=Startpoint: )", body, flags=re.M):
        if not chunk.startswith("Startpoint: "):
            if chunk.strip() and "slack" in chunk:
                raise ReportError("slack outside a path")
            continue
        corner = re.search(r"^Corner: (\S+)\s*$", chunk, re.M)
        slack = re.findall(r"^\s*(" + NUMBER + r")\s+slack \((MET|VIOLATED)\)\s*$", chunk, re.M)
        if not corner or len(slack) != 1:
            raise ReportError("path without one corner and one slack line")
        if corner.group(1) not in CORNERS:
            raise ReportError(f"path at corner {corner.group(1)}, not one of {', '.join(CORNERS)}")
        value, verdict = float(slack[0][0]), slack[0][1]
        if (verdict == "VIOLATED") != (value < 0):
            raise ReportError(f"slack {value} marked {verdict}")
        paths.append((corner.group(1), value))
    if not paths:
        raise ReportError("no path in a report_checks section")
    return paths


def worst_slack(text, delay):
    """Worst slack of the finish report's report_checks -path_delay DELAY (max or min). The report
    shows each path group at its worst corner, so the worst over every path is the worst over
    both corners."""
    body = section(text, f"finish report_checks -path_delay {delay}")
    return min(value for corner, value in path_slacks(body))


# Routing
# In the route log (5_2_route.log), the last 'Number of violations = N.' line (DRT-0199) is the
# detailed router's final DRC count, and 5_route_drc.rpt holds one 'violation type:' entry for
# each of them. The last 'Found N net violations.' line (ANT-0002) is check_antennas after routing.
# The route stage writes 5_2_route.odb only after its design_is_routed check, so a log that gets
# there has no unrouted net, and a log that names unrouted nets fails.

def drc_entries(text):
    return len(re.findall(r"^\s*violation type:", text, re.M))


def route_drc_count(log):
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not found:
        raise ReportError("route log without a 'Number of violations' line")
    return int(found[-1])


def antenna_count(log):
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.M)
    if not found:
        raise ReportError("route log without a 'Found N net violations' line")
    return int(found[-1])


def unrouted_count(log):
    if re.search(r"unrouted", log, re.I):
        raise ReportError("route log names unrouted nets")
    if not re.search(r"^write_db \S*5_2_route\.odb\s*$", log, re.M):
        raise ReportError("route log ends before the routed design is written")
    return 0


def violations(folder):
    log = read(folder, ROUTE_LOG)
    drc = route_drc_count(log)
    if drc_entries(read(folder, DRC_REPORT)) != drc:
        raise ReportError("DRC report and route log disagree")
    return drc + antenna_count(log) + unrouted_count(log)


# Power
# power.tcl writes one report_power for each rate, under a 'rate NAME' line and a 'design STAGE'
# line that names the database it read (6_final routed, 4_cts placed with its clock tree). In
# lock (rate reference) it first gives each clock gate the edges that it passes in a 64-cycle
# window, one 'gate NAME R registers, E edges a window' line each. A lock figure without them
# would take every gated clock as running, and the search rate has every gate open.

def gates_in_lock(block):
    """{gate: (registers, edges a window)} from the 'gate' lines of one rate's block."""
    gates = {}
    for line in block.splitlines():
        if not line.startswith("gate "):
            continue
        found = re.fullmatch(r"gate (\w+) (\d+) registers, (\d+) edges a window\s*", line)
        if not found:
            raise ReportError(f"unreadable line '{line}'")
        name, registers, edges = found.group(1), int(found.group(2)), int(found.group(3))
        if name in gates or registers == 0:
            raise ReportError(f"gate {name} listed twice or with no register")
        gates[name] = (registers, edges)
    return gates


def power_w(text, rate, design=None):
    blocks = re.split(r"^rate (\w+)\s*$", text, flags=re.M)
    named = dict(zip(blocks[1::2], blocks[2::2]))
    if rate not in named:
        raise ReportError(f"power report without rate {rate}")
    block = named[rate]
    stage = re.findall(r"^design (\w+)\s*$", block, re.M)
    if len(stage) != 1:
        raise ReportError(f"rate {rate} without one 'design' line")
    if design is not None and stage[0] != design:
        raise ReportError(f"rate {rate} was reported on {stage[0]}, not {design}")
    gates = gates_in_lock(block)
    if rate == "reference" and not gates:
        raise ReportError("rate reference without the clock gates' activity in lock")
    if rate != "reference" and gates:
        raise ReportError(f"rate {rate} holds clock gates' activity in lock")
    total = re.findall(r"^Total\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s+("
                       + NUMBER + r")\s+\S+%\s*$", block, re.M)
    if len(total) != 1:
        raise ReportError(f"rate {rate} without one 'Total' line")
    internal, switching, leakage, whole = (float(value) for value in total[0])
    if abs(internal + switching + leakage - whole) > 1e-3 * abs(whole) + 1e-12:
        raise ReportError(f"rate {rate}: parts do not add up to the total")
    return whole


def logic_power_mw(folder, rate="reference", design=None):
    """Power of the logic in mW at the typical corner, from a finished run of flow/run.sh in folder.
    Rate 'reference' has clk_div at 50 MHz (locked), 'search' at 146 MHz (band 15, N = 10).
    design, where given, is the database that the report must come from (6_final or 4_cts)."""
    if rate not in RATES:
        raise ValueError(f"rate is one of {', '.join(RATES)}")
    return 1e3 * power_w(read(folder, POWER_REPORT), rate, design)


# Running

def run_flow(folder, stage="finish", cores=None):
    """Runs flow/run.sh into folder, to the routed design (finish) or to the clock tree (cts).
    Raises ReportError when the flow fails. The bench's own time limit in signoff stops a hung flow."""
    environment = dict(os.environ, **({"NUM_CORES": str(cores)} if cores else {}))
    result = subprocess.run(["sh", str(RUN_SCRIPT), str(folder), stage], cwd=ROOT, env=environment)
    if result.returncode != 0:
        raise ReportError(f"flow/run.sh exited with {result.returncode}")


def figures(folder):
    finish = read(folder, FINISH_REPORT)
    return {
        "setup_slack_ns": worst_slack(finish, "max"),
        "hold_slack_ns": worst_slack(finish, "min"),
        "violations": violations(folder),
        "power_reference_mw": logic_power_mw(folder, "reference", "6_final"),
        "power_search_mw": logic_power_mw(folder, "search", "6_final"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR/flow)")
    parser.add_argument("--read-only", action="store_true", help="read a finished run, run nothing")
    arguments = parser.parse_args()

    if arguments.folder:
        folder = pathlib.Path(arguments.folder)
    elif "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        parser.error("give a folder, or run under signoff with SIGNOFF_DIR set")

    try:
        if not arguments.read_only:
            run_flow(folder)
        values = figures(folder)
    except ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}" if name != "violations" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
