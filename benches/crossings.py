#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, outside CI."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
CROSSINGS = {
    "ss_cold": "ss, 1.71 V, -40 C, res and cap high",
    "ff_hot_low": "ff, 1.71 V, 125 C, res and cap low",
    "ss_passives_low": "ss, 1.71 V, 125 C, res and cap low",
    "ff_passives_high": "ff, 1.89 V, -40 C, res and cap high",
}
# ngspice prints an avg or find measure with its window after the value ("from= 6e-08 to= 1e-07")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+[a-z]+=.*)?\s*$")


def figures(log):
    """Every 'name = number' line of a run log, in order, repeats kept."""
    found = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def run(bench, corner, out):
    folder = out / f"{bench}-{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    # a deck writes run.log, a command bench command.log
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log")) or sorted(folder.glob(f"spec/{bench}/*/command.log"))
    tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
    if not logs:
        return bench, corner, None, tail, done.returncode
    table = folder / "spec/table.md"
    return bench, corner, figures(logs[0]), table.read_text() if table.is_file() else "", done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--crossings", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    jobs = [(bench, corner) for bench in arguments.benches for corner in arguments.crossings]
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        for bench, corner, found, detail, code in pool.map(lambda job: run(*job, out), jobs):
            if found is None:
                failed += 1
                print(f"{bench} {corner}: FAILED {' / '.join(detail)}")
                continue
            if code != 0:
                failed += 1
                print(f"{bench} {corner}: signoff sim exit {code}")
            print(f"{bench} {corner}: " + ", ".join(f"{name}=" + "/".join(f"{value:.5g}" for value in values)
                                                   for name, values in found.items()))
            rows = [line for line in detail.splitlines()[2:] if line.startswith("|")]
            for line in rows:
                print(f"  {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
