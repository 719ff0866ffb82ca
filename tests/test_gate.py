import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gate  # noqa: E402
import measure  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1.25e-9
STEP = 5e-12
VDD = 1.8


def square(cycles, high=0.5, skip=(), runt=None, delay=0.0):
    """A clock from 0 to VDD with straight 20 ps edges, one cycle of low lead-in, the pulses in skip
    left out, and pulse runt (index, width) made narrow."""
    time = numpy.arange(0, (cycles + 2) * PERIOD, STEP)
    value = numpy.zeros_like(time)
    for index in range(cycles):
        if index in skip:
            continue
        width = runt[1] if runt and runt[0] == index else high * PERIOD
        start = delay + (index + 1) * PERIOD
        rise = numpy.clip((time - start) / 20e-12, 0, 1)
        fall = numpy.clip((time - start - width) / 20e-12, 0, 1)
        value += VDD * (rise - fall)
    return time, value


def test_pulses_are_timed_from_rise_to_fall():
    time, value = square(6, high=0.3)
    rises, widths = gate.high_pulses(time, value, VDD / 2)
    assert len(widths) == 6
    assert widths == pytest.approx(0.3 * PERIOD, abs=2e-12)
    assert rises[0] == pytest.approx(PERIOD + 10e-12, abs=2e-12)
    _, lows = gate.low_pulses(time, value, VDD / 2)
    assert len(lows) == 5
    assert lows == pytest.approx(0.7 * PERIOD, abs=2e-12)


def test_a_runt_of_known_width_is_the_shortest_pulse_wherever_it_lies():
    for index in (0, 5):
        time, value = square(6, runt=(index, 0.3e-9))
        _, widths = gate.high_pulses(time, value, VDD / 2)
        assert len(widths) == 6
        assert numpy.argmin(widths) == index
        assert 100 * widths.min() / PERIOD == pytest.approx(24.0, abs=0.2)


def test_a_record_that_starts_high_leaves_out_the_cut_pulse():
    time, value = square(6, high=0.3)
    inverted = VDD - value
    _, widths = gate.high_pulses(time, inverted, VDD / 2)
    assert len(widths) == 5
    assert widths == pytest.approx(0.7 * PERIOD, abs=2e-12)


def test_a_pulse_missing_at_one_tap_shows_in_the_spread():
    counts = [len(gate.high_pulses(*square(8, skip=skip), VDD / 2)[1]) for skip in ((), (), (3,), ())]
    assert counts == [8, 8, 7, 8]
    assert gate.count_spread(counts) == 1
    assert gate.count_spread([7, 8, 8, 8]) == 1
    assert gate.count_spread([8, 8, 8, 6]) == 2
    assert gate.count_spread([8, 8, 8, 8]) == 0
    with pytest.raises(MeasureError):
        gate.count_spread([8])


def test_phases_are_measured_from_the_ring_edge_before():
    rises = numpy.arange(10) * PERIOD
    changes = [2.25 * PERIOD, 5.75 * PERIOD, 6.0 * PERIOD]
    assert gate.change_phases(changes, rises) == pytest.approx([0.25, 0.75, 0.0])
    # a longer period in the second cycle gives its own fraction
    uneven = numpy.array([0.0, 1.0, 3.0, 4.0]) * 1e-9
    assert gate.change_phases([1.5e-9, 0.5e-9], uneven) == pytest.approx([0.25, 0.5])
    with pytest.raises(MeasureError):
        gate.change_phases([-1e-9], rises)
    with pytest.raises(MeasureError):
        gate.change_phases([20 * PERIOD], rises)
    with pytest.raises(MeasureError):
        gate.change_phases([1e-9], rises[::-1])


def test_the_largest_gap_wraps_round_the_period():
    assert gate.largest_gap([0.05 * index for index in range(20)]) == pytest.approx(0.05)
    assert gate.largest_gap([0.1, 0.2, 0.3]) == pytest.approx(0.8)
    assert gate.largest_gap([0.3, 0.1, 0.9]) == pytest.approx(0.6)
    assert gate.largest_gap([0.5]) == pytest.approx(1.0)
    for bad in ([], [0.2, 1.0], [-0.1, 0.5], [0.2, numpy.nan]):
        with pytest.raises(MeasureError):
            gate.largest_gap(bad)


def test_edges_are_timed_from_ten_to_ninety_percent():
    time, value = square(4)
    rises = gate.transition_times(time, value, 0.1 * VDD, 0.9 * VDD, "rise")
    falls = gate.transition_times(time, value, 0.1 * VDD, 0.9 * VDD, "fall")
    assert rises == pytest.approx(16e-12, abs=1e-12)
    assert falls == pytest.approx(16e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        gate.transition_times(time, numpy.zeros_like(time), 0.1 * VDD, 0.9 * VDD, "rise")


def test_garbled_or_missing_waveforms_fail(tmp_path):
    time, value = square(4)
    broken = value.copy()
    broken[10] = numpy.nan
    with pytest.raises(MeasureError):
        gate.high_pulses(time, broken, VDD / 2)
    with pytest.raises(MeasureError):
        gate.high_pulses(time[::-1], value, VDD / 2)
    with pytest.raises(MeasureError):
        gate.high_pulses(time, value[:-1], VDD / 2)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "gate.txt", ["time", "v(tap3)"])
    (tmp_path / "gate.txt").write_text("time v(tap3)\n0 0\n1e-9 garbled\n")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "gate.txt", ["time", "v(tap3)"])


# the bench's own figures on a synthetic run

def run(runt_tap=None, missing_tap=None, enable_delay=0.0):
    """A table like the bench's: a ring, clk_en changed at every planned phase, and four taps that
    follow the gate SPACING periods at a time."""
    cycles = int((gate.FIRST_CHANGE + (2 * gate.PHASES * gate.SPACING + gate.TAIL + 2) * PERIOD) / PERIOD)
    time, ring = square(cycles)
    enable = numpy.zeros_like(time)
    for periods, level in gate.schedule():
        at = gate.FIRST_CHANGE + periods * PERIOD + enable_delay
        step = numpy.clip((time - at) / 20e-12, 0, 1)
        enable = enable + (VDD * step if level else -VDD * step)
    # GATE follows 0.3 ns after the ring edge that samples clk_en
    gate_enable = numpy.zeros_like(time)
    for periods, level in gate.schedule():
        at = (numpy.floor((gate.FIRST_CHANGE + periods * PERIOD + enable_delay) / PERIOD) + 1) * PERIOD + 0.3e-9
        step = numpy.clip((time - at) / 20e-12, 0, 1)
        gate_enable = gate_enable + (VDD * step if level else -VDD * step)
    table = {"time": time, "v(clk)": ring, "v(enable)": enable, "v(gate_enable)": gate_enable}
    openings = [gate.FIRST_CHANGE + periods * PERIOD for periods, level in gate.schedule()]
    pulses = [index for index in range(cycles)
              if any(start + 2 * PERIOD < (index + 1) * PERIOD <= stop + 2 * PERIOD
                     for start, stop in zip(openings[::2], openings[1::2]))]
    for tap in range(gate.TAPS):
        runt = (pulses[7], 0.3e-9) if tap == runt_tap else None
        skip = {pulses[11]} if tap == missing_tap else set()
        _, value = square(cycles, skip=skip | (set(range(cycles)) - set(pulses)), runt=runt, delay=0.2e-9 * tap)
        table[f"v(tap{tap})"] = value
    return table


def test_figures_of_a_clean_run():
    found = gate.figures(run(), VDD)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert len(set(found["counts"])) == 1 and found["counts"][0] == 4 * gate.PHASES
    assert found["shortest"] == pytest.approx([50.0] * 4, abs=0.5)
    rises = sorted(found["phases"]["rise"])
    assert gate.largest_gap(rises) == pytest.approx(1 / gate.PHASES, abs=0.01)
    assert min(rises) >= 0 and max(rises) < 1
    assert found["gate_phases"] == pytest.approx([0.3e-9 / PERIOD] * 2 * gate.PHASES, abs=0.01)


def test_figures_find_a_runt_and_a_missing_pulse():
    found = gate.figures(run(runt_tap=3), VDD)
    assert found["shortest"][3] == pytest.approx(24.0, abs=0.3)
    assert found["shortest"][0] == pytest.approx(50.0, abs=0.5)
    found = gate.figures(run(missing_tap=2), VDD)
    assert found["counts"][2] == found["counts"][0] - 1
    assert gate.count_spread(found["counts"]) == 1


def test_figures_refuse_a_run_without_every_change():
    table = run()
    table["v(enable)"] = numpy.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="changed"):
        gate.figures(table, VDD)


def test_figures_refuse_a_gate_that_does_not_follow_clk_en():
    table = run()
    table["v(gate_enable)"] = numpy.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="GATE"):
        gate.figures(table, VDD)


def test_the_schedule_rises_and_falls_at_every_phase():
    changes = gate.schedule()
    assert len(changes) == 2 * gate.PHASES
    assert [level for _, level in changes] == [1, 0] * gate.PHASES
    phases = [periods % 1 for periods, _ in changes]
    assert sorted(phases[::2]) == pytest.approx([index / gate.PHASES for index in range(gate.PHASES)])
    assert phases[::2] == pytest.approx(phases[1::2])
    assert all(later - earlier >= gate.SPACING for (earlier, _), (later, _) in zip(changes, changes[1:]))


def test_the_benches_place_the_gate_cells_of_the_top():
    top = (ROOT / "top/catwalk_top.spice").read_text()
    placed = dict(re.findall(r"(?m)^x(gate_\w+)\s.*\s(sky130_fd_sc_hd__\w+)\s*$", top))
    bench = dict(re.findall(r"(?m)^x(gate_\w+)\s.*\s(sky130_fd_sc_hd__\w+)\s*$", tuning.clock_gate("gate", "clk", "en", "gclk")))
    assert placed.pop("gate_sync") == "sky130_fd_sc_hd__dfxtp_1"
    assert placed == bench
    # the top's ring-domain flop and latch are clocked by the ungated clock, as the bench's are
    assert re.search(r"(?m)^xgate_retime clk enable_div ", top)
    assert re.search(r"(?m)^xgate_latch clk enable_ring ", top)
    assert re.search(r"(?m)^xspine vdd vss gclk ", top)
    assert re.search(r"(?m)^xdivider vdd vss clk ", top)
