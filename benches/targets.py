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
CONFIG = ROOT / "signoff/catwalk.toml"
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


# rows at one corner

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def table_cells(line):
    """The cells of a line of signoff's table.md, which writes a pipe inside a cell as \\|."""
    line = line.strip()
    if not line.endswith("|") or line.endswith(r"\|"):
        raise TargetError(f"a line of table.md does not end its last cell: {line}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def bench_rows(bench, config=CONFIG):
    """The rows that judge a bench, in the order signoff lists them: the included limits first."""
    config = pathlib.Path(config)
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
        rows = []
        if "include" in settings:
            with open(config.parent.parent / settings["include"], "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
        rows += settings.get("spec", [])
        return [row for row in rows if row["figure"].split(".")[0] == bench]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise TargetError(f"can't read the rows of {config}: {error}") from None


def applies(row, corner, temp=""):
    """Whether a row holds at this corner and, for a row set at named temperatures, at this temperature."""
    if corner not in row.get("corners", [corner]):
        return False
    temps = row.get("at", {}).get("temp")
    if temp == "" or temps is None:
        return True
    return float(temp) in [float(value) for value in (temps if isinstance(temps, list) else [temps])]


def where_set(row):
    """Where a row is set, for the line that says it does not apply."""
    parts = []
    if "corners" in row:
        parts.append(f"set at {' and '.join(row['corners'])}")
    temps = row.get("at", {}).get("temp")
    if temps is not None:
        parts.append(f"at {' and '.join(f'{value:g}' for value in (temps if isinstance(temps, list) else [temps]))} C")
    return " ".join(parts)


def table_statuses(folder, rows):
    """{row name: status} from the run's spec/table.md, whose rows follow the configuration's order."""
    path = pathlib.Path(folder) / "spec/table.md"
    if not path.is_file():
        raise TargetError(f"the run wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_COLUMNS:
        raise TargetError(f"{path} holds no table with the columns {', '.join(TABLE_COLUMNS)}")
    cells = [table_cells(line) for line in lines[2:]]
    if len(cells) != len(rows) or any(len(line) != len(TABLE_COLUMNS) for line in cells):
        raise TargetError(f"{path} has {len(cells)} rows, against {len(rows)} rows of the configuration for this bench")
    statuses = {}
    for line, row in zip(cells, rows):
        if line[0] != row.get("about", row["name"]):
            raise TargetError(f"{path}: the row '{line[0]}' is not the configuration's row {row['name']}")
        statuses[row["name"]] = line[-1] or "not measured"
    return statuses


def rows_verdict(folder, bench, corner, temp="", sim_status=0, config=CONFIG):
    """(lines, passed): every row that applies here must be met. A row set elsewhere is listed, not judged,
    and so is a stretch row. A non-zero exit of signoff sim passes only where an unjudged row explains it."""
    rows = bench_rows(bench, config)
    statuses = table_statuses(folder, rows) if rows else {}
    here = corner + (f" and {temp} C" if temp != "" else "")
    lines, failed, explained = [f"Rows of the {bench} bench at {here}"], [], False
    for row in rows:
        status = statuses[row["name"]]
        met = status.startswith("met")
        if not applies(row, corner, temp):
            lines.append(f"  {row['name']}: does not apply here ({where_set(row)}); signoff sim reads it as {status}")
            explained = explained or not met
        elif row.get("stretch"):
            lines.append(f"  {row['name']}: stretch, {status}")
            explained = explained or not met
        else:
            lines.append(f"  {row['name']}: {status}")
            if not met:
                failed.append(row["name"])
    if not rows:
        lines.append("  no row judges this bench")
    if failed:
        lines.append(f"row {failed[0]}, {statuses[failed[0]]} at {here}" if len(failed) == 1 else
                     f"rows {', '.join(failed)}, not met at {here}")
    elif sim_status != 0 and not explained:
        failed.append("signoff sim")
        lines.append(f"signoff sim exited {sim_status} although every row is met")
    else:
        lines.append(f"every row that applies at {here} is met")
    return "\n".join(lines), not failed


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
    for name in ("loop", "hold", "rnm", "budget"):
        target = commands.add_parser(name)
        target.add_argument("folder")
        target.add_argument("--corner", default="", help="the corner that make ran; the run folder's by default")
        target.add_argument("--temp", default="")
        target.add_argument("--sim-status", type=int, default=0, help="signoff sim's exit status")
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
        else:
            return judged(arguments)
    except TargetError as error:
        print(error)
        return 1
    return 0


BENCHES = {"loop": "loop", "hold": "holdover", "rnm": "model", "budget": "budget"}


def judged(arguments):
    """A make target's summary table, then its rows at the run's corner; 1 where either fails."""
    where, text = command_log(arguments.folder)
    corner = arguments.corner.strip() or where.split()[0]
    if corner != where.split()[0]:
        raise TargetError(f"{arguments.folder} holds a run at {where}, not at {corner}")
    temp = arguments.temp.strip()
    check(corner, temp, "16")
    status = 0
    try:
        if arguments.command == "hold":
            print(hold_summary(text, where))
        elif arguments.command == "rnm":
            print(rnm_summary(text, where))
        elif arguments.command == "budget":
            print(budget_summary(text))
    except TargetError as error:
        print(error)
        status = 1
    lines, passed = rows_verdict(arguments.folder, BENCHES[arguments.command], corner, temp, arguments.sim_status)
    print(lines)
    return status if passed else 1


if __name__ == "__main__":
    sys.exit(main())
