#!/usr/bin/env python3
"""Gate bench: clk_en stepped at every phase of the ring into the retiming flop, the clock gate and the spine."""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import runner  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

TARGET_HZ = 800e6
PHASES = 20
# ring periods from one change of clk_en to the next, before the phase step
SPACING = 4
TAIL = 10
FIRST_CHANGE = 24e-9
# The period for the schedule is measured over RING_CYCLES rising edges after RING_FROM. The ring
# still drifts by a few parts in 10^4 after 10 ns, which adds up over the run's 170 periods.
RING_FROM = 16e-9
RING_CYCLES = 16
EDGE = 100e-12
TAPS = 4
# a measured phase step may exceed the planned 1/PHASES of a period by this much before the bench refuses
COVER_LIMIT = 2 / PHASES


# pulse and phase measurements

def high_pulses(time, value, level):
    """(rise, width) of every whole high pulse, from a rising crossing of level to the falling one
    after it. A pulse cut off by either end of the record is left out."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if len(rises):
        falls = falls[falls > rises[0]]
    count = min(len(rises), len(falls))
    rises, falls = rises[:count], falls[:count]
    if numpy.any(falls <= rises) or numpy.any(rises[1:] <= falls[:-1]):
        raise MeasureError("rising and falling crossings do not alternate")
    return rises, falls - rises


def low_pulses(time, value, level):
    """(fall, width) of every whole low pulse."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    return high_pulses(time, 2 * level - value, level)


def count_spread(counts):
    """Largest difference between pulse counts."""
    counts = [int(count) for count in counts]
    if len(counts) < 2:
        raise MeasureError("a spread needs two or more counts")
    return max(counts) - min(counts)


def change_phases(changes, ring_rises):
    """Phase of each change in ring periods after the rising ring edge before it, from 0 up to 1,
    taken over the ring period in which it falls."""
    changes, ring_rises = numpy.asarray(changes, float), numpy.asarray(ring_rises, float)
    if len(changes) == 0 or len(ring_rises) < 2:
        raise MeasureError("no changes, or fewer than two ring edges")
    if numpy.any(numpy.diff(ring_rises) <= 0):
        raise MeasureError("the ring edges are not in order")
    after = numpy.searchsorted(ring_rises, changes, side="right")
    if numpy.any(after == 0) or numpy.any(after == len(ring_rises)):
        raise MeasureError("a change lies outside the ring edges")
    before = ring_rises[after - 1]
    return (changes - before) / (ring_rises[after] - before)


def largest_gap(phases):
    """Largest gap between phases on the circle of one period, the wrap from the last to the first included."""
    phases = numpy.sort(numpy.asarray(phases, float))
    if len(phases) == 0 or not numpy.all(numpy.isfinite(phases)) or phases[0] < 0 or phases[-1] >= 1:
        raise MeasureError("phases must be finite, from 0 up to 1")
    return float(max(numpy.max(numpy.diff(phases), initial=0.0), 1 + phases[0] - phases[-1]))


def transition_times(time, value, low, high, edge):
    """Duration of every whole rising (low to high) or falling (high to low) edge."""
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(time, value, first, edge)
    ends = measure.crossings(time, value, last, edge)
    if len(starts) == 0 or len(ends) == 0:
        raise MeasureError(f"no whole {edge} edge")
    index = numpy.searchsorted(ends, starts)
    keep = index < len(ends)
    durations = ends[index[keep]] - starts[keep]
    if len(durations) == 0:
        raise MeasureError(f"no whole {edge} edge")
    return durations


# the schedule of clk_en

def schedule():
    """(ring periods after the first change, level) of every change: each of PHASES phases rises,
    then falls SPACING periods later at the same phase."""
    changes = []
    for index in range(2 * PHASES):
        phase = index // 2
        changes.append((index * SPACING + phase / PHASES, 1 if index % 2 == 0 else 0))
    return changes


def enable_waveform(vdd):
    """PWL of clk_en in terms of the parameter period, so that one alterparam moves the whole schedule."""
    points = ["0 0"]
    level = 0
    for periods, new in schedule():
        at = f"{FIRST_CHANGE:.6e}+{periods:.4f}*period"
        points += [f"{{{at}}} {level * vdd}", f"{{{at}+{EDGE:.3e}}} {new * vdd}"]
        level = new
    return f"pwl({' '.join(points)})"


def gate_deck(vdd, band, vmid, period):
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"vvint vint 0 {vmid:.4f}",
        *(f"vband{bit} band{bit} 0 {tuning.level(band, bit, vdd)}" for bit in range(4)),
        tuning.chain("ring", "vint", [f"band{bit}" for bit in (3, 2, 1, 0)], "clk"),
        "* divider clock input, estimate",
        "cdivider clk 0 10f",
        f".param period={period:.6e}",
        "* clk_en as the clk_div flop's output gives it, at any phase of the ring",
        "vbench bench 0 {vdd}",
        *runner.buffered("enable", "enable", enable_waveform(vdd)),
        tuning.clock_gate("gate", "clk", "enable", "gclk"),
        "xspine vdd 0 gclk tap0 tap1 tap2 tap3 spine",
        *(f"cload{tap} tap{tap} 0 150f" for tap in range(TAPS)),
    ])


def gate_control(vdd):
    """Measure the ring's period, move the schedule onto it, and run the changes with TAIL periods after."""
    vectors = ["v(clk)", "v(enable)", "v(gate_enable)", "v(gclk)", *(f"v(tap{tap})" for tap in range(TAPS))]
    length = 2 * PHASES * SPACING + 1 + TAIL
    return vectors, "\n".join([
        "save " + " ".join(vectors),
        f"tran 10p {RING_FROM + (RING_CYCLES + 4) * 1.5e-9:.6e} 0 10p",
        f"meas tran ring_first when v(clk)={vdd / 2:.4f} rise=1 td={RING_FROM:.3e}",
        f"meas tran ring_last when v(clk)={vdd / 2:.4f} rise={RING_CYCLES + 1} td={RING_FROM:.3e}",
        f"let period_run = (ring_last - ring_first) / {RING_CYCLES}",
        'set period_text = "$&period_run"',
        "echo period_s = $period_text",
        "alterparam period = $period_text",
        "reset",
        f"let stop_time = {FIRST_CHANGE:.6e} + {length} * $period_text",
        "tran 10p $&stop_time 0 10p",
        "wrdata gate.txt " + " ".join(vectors),
    ])


def figures(table, vdd):
    """The bench's figures from its waveforms, from just before the first change to the end."""
    time = table["time"]
    ring = measure.crossings(time, table["v(clk)"], vdd / 2, "rise")
    start = FIRST_CHANGE - 1e-9
    ring = ring[ring >= start]
    if len(ring) < 2:
        raise MeasureError("the ring gave fewer than two edges in the run")
    period = float(numpy.mean(numpy.diff(ring)))

    changes = {edge: measure.crossings(time, table["v(enable)"], vdd / 2, edge) for edge in ("rise", "fall")}
    if any(len(found) != PHASES for found in changes.values()):
        raise MeasureError(f"clk_en changed {len(changes['rise'])} and {len(changes['fall'])} times, "
                           f"{PHASES} of each planned")
    phases = {edge: change_phases(found, ring) for edge, found in changes.items()}

    # GATE's delay after the ring edge that moved it; the latch needs it settled before the next edge
    moves = numpy.concatenate([measure.crossings(time, table["v(gate_enable)"], vdd / 2, edge) for edge in ("rise", "fall")])
    moves = moves[moves >= start]
    if len(moves) != 2 * PHASES:
        raise MeasureError(f"GATE changed {len(moves)} times for {2 * PHASES} changes of clk_en")
    gate_phases = change_phases(moves, ring)

    window = time >= start
    counts, shortest, shortest_low = [], [], []
    for tap in range(TAPS):
        value = table[f"v(tap{tap})"]
        if value[window][0] > vdd / 2:
            raise MeasureError(f"tap{tap} is high before the first change, so the gate was not closed")
        rises, widths = high_pulses(time[window], value[window], vdd / 2)
        _, low_widths = low_pulses(time[window], value[window], vdd / 2)
        if len(widths) == 0:
            raise MeasureError(f"tap{tap} gave no pulse")
        counts.append(len(widths))
        shortest.append(100 * float(numpy.min(widths)) / period)
        shortest_low.append(100 * float(numpy.min(low_widths)) / period if len(low_widths) else math.inf)
    return {"period": period, "phases": phases, "gate_phases": gate_phases, "counts": counts, "shortest": shortest,
            "shortest_low": shortest_low}


def main():
    environment = tuning.Environment("gate")
    vdd = environment.vdd

    # band nearest 800 MHz at vmid, as the spine bench picks it
    try:
        vmid, (band,), known = tuning.band_search(environment, "bands", [TARGET_HZ])
    except MeasureError as error:
        raise SystemExit(f"gate: {error}")
    if not known[band] > 0:
        raise SystemExit(f"gate: band {band} does not run")

    vectors, control = gate_control(vdd)
    environment.simulate("gate", gate_deck(vdd, band, vmid, 1 / known[band]), control)
    try:
        table = measure.distinct_times(measure.read_table(environment.folder / "gate.txt", ["time"] + vectors))
        found = figures(table, vdd)
        gaps = {edge: largest_gap(phases) for edge, phases in found["phases"].items()}
    except MeasureError as error:
        raise SystemExit(f"gate: {error}")

    print(f"band = {band}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"f_mhz = {1e-6 / found['period']:.2f}")
    for edge, phases in found["phases"].items():
        print(f"* clk_en {edge} phases (% of the ring period after its rising edge): "
              + " ".join(f"{100 * phase:.1f}" for phase in sorted(phases)))
        print(f"phase_{edge}_min_pct = {100 * float(numpy.min(phases)):.2f}")
        print(f"phase_{edge}_max_pct = {100 * float(numpy.max(phases)):.2f}")
        print(f"phase_{edge}_gap_pct = {100 * gaps[edge]:.2f}")
    print(f"gate_delay_min_pct = {100 * float(numpy.min(found['gate_phases'])):.2f}")
    print(f"gate_delay_max_pct = {100 * float(numpy.max(found['gate_phases'])):.2f}")
    for tap in range(TAPS):
        print(f"count_tap{tap} = {found['counts'][tap]}")
        print(f"pulse_min_tap{tap}_pct = {found['shortest'][tap]:.2f}")
        print(f"low_min_tap{tap}_pct = {found['shortest_low'][tap]:.2f}")
    print(f"pulse_min_pct = {found['shortest'][TAPS - 1]:.2f}")
    print(f"count_spread = {count_spread(found['counts'])}")

    # A schedule that missed part of the period has not tested the gate there.
    if max(gaps.values()) > COVER_LIMIT:
        raise SystemExit(f"gate: the changes leave {100 * max(gaps.values()):.1f}% of the ring period untried, "
                         f"more than {100 * COVER_LIMIT:.0f}%")


if __name__ == "__main__":
    main()
