#!/usr/bin/env python3
"""Temperature bench: a band picked at one corner of the temperature and supply box must reach its target at the opposite corner."""

import concurrent.futures
import math
import os
import pathlib
import re
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

REFERENCE_HZ = 50e6
WINDOW = 64
DIVIDERS = (10, 13, 16)
BOX = ((-40, 1.71), (-40, 1.89), (125, 1.71), (125, 1.89))
VINT_LOW, VINT_MID, VINT_HIGH = 0.4, 0.85, 1.3
COUNT_ERRORS = (-1, 1)
WORKERS = 2

# A 40 ns tuning run resolves the frequency to about 300 ppm, about 1 mV of vint, so a refinement
# closer than this to a point already run adds scatter and not accuracy.
REFINE_APART_V = 0.005


class BenchError(ValueError):
    pass


# search and margin arithmetic

def window_count(hertz, n_div):
    """Divided-clock edges that a 64-cycle reference window holds, before the count error."""
    if not (isinstance(hertz, (int, float)) and math.isfinite(hertz) and hertz > 0):
        raise BenchError(f"no ring frequency to count ({hertz!r})")
    if n_div not in range(10, 17):
        raise BenchError(f"N = {n_div!r} is outside 10 to 16")
    return math.floor(WINDOW * hertz / (n_div * REFERENCE_HZ))


def next_probe(counts, error):
    """The next band the search probes, or None once it has decided.

    counts holds the error-free count of every band probed so far. Every count is read
    off by the same error, since a window end that reads early does so in every window.
    """
    code = 0
    for bit in (8, 4, 2, 1):
        probe = code | bit
        if probe not in counts:
            return probe
        if counts[probe] + error <= WINDOW:
            code = probe
    if code < 15 and code + 1 not in counts:
        return code + 1
    if code not in counts:
        return code
    return None


def pick_band(counts, error):
    """Band the search picks: f is the highest code at or below 64, then the closer of f and f + 1."""
    if next_probe(counts, error) is not None:
        raise BenchError("the search has not probed every band it needs")
    if error not in (-1, 0, 1):
        raise BenchError(f"a count is exact to within one, not {error!r}")
    code = 0
    for bit in (8, 4, 2, 1):
        if counts[code | bit] + error <= WINDOW:
            code |= bit
    if code == 15:
        return 15
    slow, fast = counts[code] + error, counts[code + 1] + error
    return code if abs(slow - WINDOW) <= abs(fast - WINDOW) else code + 1


def vint_for(points, target):
    """vint that gives the target frequency, from (vint, hertz) points of one band at one corner.

    Between points it interpolates linearly. Beyond the end points it extends the end
    segment, so that a target out of reach gives a vint beyond 0.4 or 1.3 V.
    """
    points = sorted(points)
    if len(points) < 2 or len({vint for vint, _ in points}) != len(points):
        raise BenchError("need at least two distinct vint points")
    hertz = [value for _, value in points]
    if not all(math.isfinite(value) and value > 0 for value in hertz):
        raise BenchError(f"garbled frequencies {hertz}")
    if any(later <= earlier for earlier, later in zip(hertz, hertz[1:])):
        raise BenchError(f"the ring does not speed up with vint: {points}")
    index = 0
    while index < len(points) - 2 and target > hertz[index + 1]:
        index += 1
    (v0, f0), (v1, f1) = points[index], points[index + 1]
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def ring_frequency(edges):
    """Frequency from the rising edges that a tuning run measured ({rise number: time}), 0 if it barely runs."""
    if any(not math.isfinite(time) for time in edges.values()):
        raise BenchError(f"garbled edge times {edges}")
    if 2 not in edges or len(edges) < 2:
        return 0.0
    last = max(edges)
    span = edges[last] - edges[2]
    if not span > 0:
        raise BenchError(f"edges out of order {edges}")
    return (last - 2) / span


def vint_margin(vint, low=VINT_LOW, high=VINT_HIGH):
    """Least distance from vint to either end of the usable range, negative outside it."""
    if not math.isfinite(vint):
        raise BenchError(f"no vint ({vint!r})")
    return min(vint - low, high - vint)


def least_margin(vints):
    """Smallest vint margin over every case."""
    margins = [vint_margin(vint) for vint in vints]
    if not margins:
        raise BenchError("no case to judge")
    return min(margins)


def opposite(corner):
    (temp, vdd) = corner
    temps = sorted({t for t, _ in BOX})
    supplies = sorted({v for _, v in BOX})
    return (temps[1 - temps.index(temp)], supplies[1 - supplies.index(vdd)])


# tuning runs

class Chain:
    def __init__(self, folder, header):
        self.folder, self.header = folder, header
        self.known = {}

    def deck(self, name, temp, vdd, band, vint):
        held = "vmid" if vint is None else "vint"
        levels = [f"vband{index} band{index} 0 {vdd if (band >> index) & 1 else 0}" for index in range(4)]
        return "\n".join([
            f"* catwalk-spine {name}",
            self.header,
            f".temp {temp}",
            ".include cells.spice",
            f'.include "{pathlib.Path(__file__).resolve().parents[1] / "top/catwalk_chain.spice"}"',
            f"vdd vdd 0 {vdd}",
            *levels,
            "* the search runs with vint preset to vmid",
            "" if vint is None else f"vint vint 0 {vint:.4f}",
            f"xchain vdd 0 vdd 0 {held} vref band3 band2 band1 band0 iref_cpp iref_cpi vref vmid outp outn clk catwalk_chain",
            "* divider and spine input, and the pumps' reference diodes",
            "cload clk 0 30f",
            "rcpp iref_cpp 0 70k",
            "rcpi iref_cpi 0 70k",
            ".option method=trap",
            ".tran 20p 40n 0 20p",
            *(f".meas tran edge{rise} when v(clk)={vdd / 2} rise={rise} td=12n" for rise in (2, 4, 6)),
            ".control",
            "set num_threads=1",
            "run",
            "quit",
            ".endc",
            ".end", ""])

    def run(self, key):
        temp, vdd, band, vint = key
        name = f"tune_t{temp}_v{vdd}_b{band}_" + ("vmid" if vint is None else f"{vint:.4f}")
        # A ring starved at vint = 0.4 V can be too slow for the later edges, so their measures may fail.
        try:
            text = ngspice.run(self.folder, name, self.deck(name, temp, vdd, band, vint),
                               tolerated=r"measure\s+edge\d", label="temperature")
        except ngspice.SimulationError as error:
            raise SystemExit(f"temperature: {error}") from None
        edges = {int(rise): float(value) for rise, value in re.findall(r"(?m)^edge(\d)\s*=\s*([-+0-9.eE]+)", text)}
        return ring_frequency(edges)

    def frequencies(self, keys):
        """Ring frequency for each (temp, vdd, band, vint) key; vint None means vint at vmid."""
        missing = sorted({key for key in keys if key not in self.known}, key=str)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            for key, hertz in zip(missing, pool.map(self.run, missing)):
                self.known[key] = hertz
        return [self.known[key] for key in keys]


def searches(chain):
    """Band picked at each box corner, N and count error."""
    counts = {(corner, n_div, error): {} for corner in BOX for n_div in DIVIDERS for error in COUNT_ERRORS}
    while True:
        wanted = {}
        for (corner, n_div, error), seen in counts.items():
            band = next_probe(seen, error)
            if band is not None:
                wanted[(corner, n_div, error)] = (*corner, band, None)
        if not wanted:
            break
        for job, hertz in zip(wanted, chain.frequencies(list(wanted.values()))):
            counts[job][wanted[job][2]] = window_count(hertz, job[1])
    return {job: pick_band(seen, job[2]) for job, seen in counts.items()}


def refinement(points, target):
    """The next vint to run for a target, or None when it lies outside the range or beside a point already run."""
    vint = round(vint_for(points, target), 4)
    if not VINT_LOW < vint < VINT_HIGH:
        return None
    if any(abs(vint - known) < REFINE_APART_V for known, _ in points):
        return None
    return vint


def vint_searches(chain, picks):
    """vint at the opposite corner for every pick, from the ends of the range and two refinements."""
    cases = {(opposite(corner), band, n_div) for (corner, n_div, _), band in picks.items()}
    ends = [(*corner, band, vint) for corner, band, _ in cases for vint in (VINT_LOW, VINT_MID, VINT_HIGH)]
    chain.frequencies(ends)

    def points(corner, band):
        return [(key[3], hertz) for key, hertz in chain.known.items()
                if key[:3] == (*corner, band) and key[3] is not None and hertz > 0]

    for _ in range(2):
        guesses = {}
        for corner, band, n_div in cases:
            known = points(corner, band)
            vint = refinement(known, n_div * REFERENCE_HZ)
            if vint is not None:
                guesses[(corner, band, n_div)] = (*corner, band, vint)
        chain.frequencies(list(guesses.values()))
    return {case: vint_for(points(case[0], case[1]), case[2] * REFERENCE_HZ) for case in cases}


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            raise SystemExit(f"temperature: {name} is not set")
    started = clock.process_time()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    chain = Chain(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())

    picks = searches(chain)
    solved = vint_searches(chain, picks)
    for n_div in DIVIDERS:
        vints = []
        for (corner, divider, error), band in sorted(picks.items()):
            if divider != n_div:
                continue
            vints.append(solved[(opposite(corner), band, n_div)])
            print(f"N {n_div}: search at {corner[0]} C {corner[1]} V with count error {error:+d} picks band {band}; "
                  f"vint {vints[-1]:.3f} V at {opposite(corner)[0]} C {opposite(corner)[1]} V", file=sys.stderr)
        print(f"vint_margin_v = {least_margin(vints):.4f}")

    # fixed-band drift from -40 to 125 C at 1.8 V, band picked at 1.71 V and -40 C, error +1
    for n_div in DIVIDERS:
        band = picks[((-40, 1.71), n_div, 1)]
        cold, hot = chain.frequencies([(-40, 1.8, band, None), (125, 1.8, band, None)])
        print(f"drift_pct = {100 * (hot - cold) / cold:.2f}")

    children = sum(getattr(os.times(), name) for name in ("children_user", "children_system"))
    print(f"temperature: {len(chain.known)} tuning runs, {children + clock.process_time() - started:.0f} s of CPU",
          file=sys.stderr)


if __name__ == "__main__":
    main()
