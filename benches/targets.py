#!/usr/bin/env python3
"""Argument check and printed summaries of the make targets loop, hold, rnm and budget, and the loop sweep."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/catwalk.limits.toml"
TEMP_RANGE = (-40.0, 125.0)
N_RANGE = (10, 16)


class TargetError(ValueError):
    pass


def corners(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise TargetError(f"can't read the corners of {limits}: {error}") from None
    if not names:
        raise TargetError(f"{limits} names no corner")
    return names


def check(corner, temp, n_div, limits=LIMITS):
    """Raise TargetError with a one-line message on a corner, temperature or N that the IP doesn't have."""
    known = corners(limits)
    if corner not in known:
        raise TargetError(f"CORNER={corner} is not a corner of signoff/catwalk.limits.toml ({', '.join(known)})")
    if temp != "":
        try:
            value = float(temp)
        except ValueError:
            value = None
        if value is None or not TEMP_RANGE[0] <= value <= TEMP_RANGE[1]:
            raise TargetError(f"TEMP={temp} is not a temperature from {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not re.fullmatch(r"[0-9]+", n_div.strip()) or not N_RANGE[0] <= int(n_div) <= N_RANGE[1]:
        raise TargetError(f"N={n_div} is not a division ratio from {N_RANGE[0]} to {N_RANGE[1]}")


# printed summaries

def figures(text):
    """{name: value} of the 'name = number' lines of a bench's output."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", text):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


def command_log(folder):
    """(the run's corner as signoff names its folder, the bench's output)"""
    logs = sorted(pathlib.Path(folder).glob("**/command.log"))
    if len(logs) != 1:
        raise TargetError(f"{folder} holds {len(logs)} command logs, one expected")
    return logs[0].parent.name.replace("_", " "), logs[0].read_text()


def hold_summary(text, where=""):
    values = figures(text)
    needed = ["drift_ppm_per_us", "plain_drift_ppm_per_us"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise TargetError(f"the holdover bench printed no {', '.join(missing)}")
    lines = [f"Holdover drift{' at ' + where if where else ''}, schematic cp_int in hold with the vint gain of the chain",
             f"{'vint':>8} {'band':>5} {'f MHz':>8} {'gain MHz/V':>11} {'low-leakage ppm/us':>19} {'plain ppm/us':>13}"]
    for point, label in (("low", "0.4 V"), ("vmid", "vmid"), ("high", "1.3 V")):
        for target in ("800", "500"):
            name = f"{target}_{point}"
            row = [values.get(key) for key in (f"f_{name}_mhz", f"gain_{name}_mhz_per_v", f"drift_{name}_ppm_per_us",
                                               f"plain_drift_{name}_ppm_per_us")]
            if None in row:
                raise TargetError(f"the holdover bench printed no figures for {name}")
            band = values.get(f"band_{target}")
            lines.append(f"{label:>8} {band:5.0f} {row[0]:8.2f} {row[1]:11.1f} {row[2]:19.3f} {row[3]:13.3f}")
    lines.append(f"worst drift: low-leakage pump {values['drift_ppm_per_us']:.3f} ppm/us, "
                 f"plainly gated pump {values['plain_drift_ppm_per_us']:.3f} ppm/us")
    return "\n".join(lines)


def rnm_summary(text, where=""):
    """One row for each N from the model bench's output, which prints each N's line ahead of its figures."""
    rows, current = {}, None
    for line in text.splitlines():
        heading = re.match(r"\* N = (\d+): band (\d+), ip_code (\d+), ii_code (\d+)", line)
        if heading:
            current = int(heading[1])
            rows[current] = {"band": int(heading[2]), "ip_code": int(heading[3]), "ii_code": int(heading[4])}
            continue
        figure = re.match(r"(peaking_db|bandwidth_mhz|lock_time_us)\s*=\s*(\S+)\s*$", line)
        if figure:
            if current is None:
                raise TargetError(f"the model bench printed {figure[1]} ahead of any N")
            rows[current][figure[1]] = float(figure[2])
    if not rows:
        raise TargetError("the model bench printed no loop figures")
    if "lock_time_us" not in set().union(*rows.values()):
        raise TargetError("the model bench printed no lock time")
    lines = [f"Real-number model{' at ' + where if where else ''}, one row for each N "
             "(peaking and bandwidth from tones on the model, lock time with the band search)",
             f"{'N':>3} {'band':>5} {'ip_code':>8} {'ii_code':>8} {'peaking dB':>11} {'bandwidth MHz':>14} {'lock time us':>13}"]

    def cell(value, width, digits):
        return f"{'none':>{width}}" if value is None else f"{value:{width}.{digits}f}"

    for n_div, row in sorted(rows.items()):
        lines.append(f"{n_div:3d} {row['band']:5d} {row['ip_code']:8d} {row['ii_code']:8d} "
                     f"{cell(row.get('peaking_db'), 11, 3)} {cell(row.get('bandwidth_mhz'), 14, 3)} "
                     f"{cell(row.get('lock_time_us'), 13, 2)}")
    jitter = figures(text).get("jitter_ps")
    if jitter is not None:
        lines.append(f"random jitter at 800 MHz: {jitter:.2f} ps rms, 10 kHz to 25 MHz "
                     "(estimate from simulated sensitivities and device noise)")
    return "\n".join(lines)


def budget_summary(text):
    """The budget bench's two tables, from its first table line to its last."""
    values = figures(text)
    missing = [name for name in ("jitter_ps", "power_mw") if name not in values]
    if missing:
        raise TargetError(f"the budget bench printed no {', '.join(missing)}")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(("* Random jitter", "* Power by block"))]
    if len(starts) != 2:
        raise TargetError("the budget bench printed no power or no noise table")
    table = []
    for line in lines[starts[0]:]:
        if re.match(r"\* [\w ]+: [0-9.]+ s$", line) or line.startswith("* wall time"):
            continue
        if line.startswith("*"):
            table.append(line[2:] if line.startswith("* ") else "")
    return "\n".join(table)


# loop sweep

SWEEP_CORNERS = ("tt", "ss", "ff")
SWEEP_TEMPS = ("-40", "27", "125")
SWEEP_N = ("10", "13", "16")
SWEEP_JOBS = 6
SWEEP_FIGURES = (("lock_error_ps", "Lock error (ps)", 2), ("settle_us", "Settle time (us)", 3), ("power_mw", "Power (mW)", 3),
                 ("cpu_minutes", "CPU (min)", 1))


def loop_folder(root, corner, temp, n_div):
    """The run folder of make loop, named as the Makefile names it."""
    return pathlib.Path(root) / "build/signoff" / f"loop-{corner}{temp}-n{n_div}"


def make_loop(root, corner, temp, n_div, log):
    """One make loop run with its output in log; returns its exit status."""
    with open(log, "w") as output:
        done = subprocess.run(["make", "--no-print-directory", "loop", f"CORNER={corner}", f"TEMP={temp}", f"N={n_div}"],
                              cwd=root, stdout=output, stderr=subprocess.STDOUT)
    return done.returncode


def run_sweep(root, runs, jobs=SWEEP_JOBS, runner=make_loop):
    """Run every (corner, temp, N) with at most jobs at once; returns the exit status of each, in order."""
    for corner, temp, n_div in runs:
        check(corner, temp, n_div)
    logs = pathlib.Path(root) / "build/signoff/loop-sweep"
    logs.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(runner, root, corner, temp, n_div, logs / f"loop-{corner}{temp}-n{n_div}.log")
                   for corner, temp, n_div in runs]
        return [future.result() for future in futures]


def sweep_row(root, corner, temp, n_div, status):
    """One run's figures, exit status and, for a run without figures or with a failure, the reason."""
    row = {"corner": corner, "temp": temp, "n": n_div, "status": status, "note": ""}
    try:
        row.update(figures(command_log(loop_folder(root, corner, temp, n_div))[1]))
    except TargetError as error:
        row["note"] = str(error)
    if status != 0:
        log = pathlib.Path(root) / "build/signoff/loop-sweep" / f"loop-{corner}{temp}-n{n_div}.log"
        lines = [line.strip() for line in (log.read_text(errors="replace") if log.is_file() else "").splitlines()
                 if not line.startswith("make")]
        # the bench's own reason first, then a row that is not met, then any error
        for pattern in (r"\bloop: [^;]*", r"^row \S+, (?!met\b).*", r"(?i).*\b(error|fail).*"):
            reasons = [found[0] for found in (re.search(pattern, line) for line in lines) if found]
            if reasons:
                row["note"] = reasons[-1]
                break
        else:
            row["note"] = row["note"] or "no reason in the run's log"
    return row


def sweep_table(rows):
    """The sweep as a markdown table, one row a run, failures too."""
    heading = ["Corner", "Temperature (C)", "N", "Exit status", *(title for _, title, _ in SWEEP_FIGURES), "Note"]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for row in rows:
        cells = [row["corner"], row["temp"], row["n"], str(row["status"])]
        cells += [f"{row[name]:.{digits}f}" if name in row else "" for name, _, digits in SWEEP_FIGURES]
        cells.append(row["note"].replace("|", "/"))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def sweep(root, corners, temps, ns, jobs, out):
    runs = [(corner, temp, n_div) for corner in corners for temp in temps for n_div in ns]
    statuses = run_sweep(root, runs, jobs)
    rows = [sweep_row(root, *run, status) for run, status in zip(runs, statuses)]
    table = sweep_table(rows)
    pathlib.Path(out).write_text(table)
    return table, statuses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("--corner", default="tt")
    checking.add_argument("--temp", default="")
    checking.add_argument("--n", default="16")
    for name in ("hold", "rnm", "budget"):
        commands.add_parser(name).add_argument("folder")
    sweeping = commands.add_parser("sweep")
    sweeping.add_argument("--corners", default=" ".join(SWEEP_CORNERS))
    sweeping.add_argument("--temps", default=" ".join(SWEEP_TEMPS))
    sweeping.add_argument("--n", default=" ".join(SWEEP_N))
    sweeping.add_argument("--jobs", type=int, default=SWEEP_JOBS)
    sweeping.add_argument("--out", default="build/signoff/loop-sweep.md")
    arguments = parser.parse_args()
    try:
        if arguments.command == "check":
            check(arguments.corner.strip(), arguments.temp.strip(), arguments.n)
        elif arguments.command == "sweep":
            if not 1 <= arguments.jobs <= SWEEP_JOBS:
                raise TargetError(f"SWEEP_JOBS={arguments.jobs} is not from 1 to {SWEEP_JOBS}")
            table, statuses = sweep(ROOT, arguments.corners.split(), arguments.temps.split(), arguments.n.split(),
                                    arguments.jobs, arguments.out)
            print(table, end="")
            print(f"{sum(status != 0 for status in statuses)} of {len(statuses)} runs failed; table in {arguments.out}")
            return 1 if any(statuses) else 0
        elif arguments.command == "hold":
            print(hold_summary(*reversed(command_log(arguments.folder))))
        elif arguments.command == "rnm":
            print(rnm_summary(*reversed(command_log(arguments.folder))))
        else:
            print(budget_summary(command_log(arguments.folder)[1]))
    except TargetError as error:
        print(error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
