import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(frequency, duty, stop, points_per_cycle=400, delay=0.0, high=1.8):
    time = numpy.linspace(0, stop, int(stop * frequency * points_per_cycle) + 1)
    phase = ((time - delay) * frequency) % 1.0
    return time, numpy.where(phase < duty, high, 0.0)


# crossings

def test_crossings_interpolate_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    value = numpy.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_unknown_edge_and_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)


# frequency and duty

def test_frequency_of_800_megahertz():
    time, value = square(800e6, 0.5, 20e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(800e6, rel=1e-3)


def test_frequency_needs_two_edges():
    time, value = square(800e6, 0.5, 1e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.9)


def test_duty_cycle_reads_high_time_not_low_time():
    time, value = square(500e6, 0.3, 40e-9)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=2e-3)


def test_duty_cycle_refuses_a_flat_line():
    with pytest.raises(MeasureError):
        measure.duty_cycle(numpy.linspace(0, 1, 100), numpy.zeros(100), 0.9)


# phase error

def test_phase_error_sign_late_divider_is_positive():
    reference = numpy.arange(10) * 20e-9
    late = reference + 3e-9
    early = reference - 3e-9
    assert measure.phase_errors(reference, late)[1] == pytest.approx(numpy.full(10, 3e-9))
    assert measure.phase_errors(reference, early[1:])[1] == pytest.approx(numpy.full(9, -3e-9))


def test_phase_error_pairs_the_nearest_reference_edge():
    reference = numpy.array([0.0, 20e-9, 40e-9])
    divider = numpy.array([11e-9, 29e-9])
    assert measure.phase_errors(reference, divider)[1] == pytest.approx([-9e-9, 9e-9])


def test_lock_error_takes_largest_magnitude_in_either_order():
    errors = [500e-12] * 5 + [10e-12, -40e-12, 20e-12] + [0.0] * 7
    assert measure.lock_error(errors, 10) == pytest.approx(40e-12)
    flipped = [500e-12] * 5 + [-10e-12, 40e-12, -20e-12] + [0.0] * 7
    assert measure.lock_error(flipped, 10) == pytest.approx(40e-12)
    assert measure.lock_error(errors[::-1][:10] + [0.0] * 10, 10) == pytest.approx(0.0)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.lock_error([1e-12] * 9, 10)
    with pytest.raises(MeasureError):
        measure.lock_error([1e-12] * 9 + [float("nan")], 10)


def test_settling_time():
    times = numpy.arange(6) * 1e-6
    assert measure.settling_time(times, [5, 3, 0.5, 0.2, -0.3, 0.1], 1) == pytest.approx(2e-6)
    assert measure.settling_time(times, [0.5, 3, 0.5, 0.2, -0.3, 2], 1) is None


# power

def test_average_power_of_a_known_current():
    time = numpy.linspace(0, 1e-6, 1001)
    current = numpy.where(time < 0.5e-6, -1e-3, -3e-3)
    assert measure.average_power(time, current, 1.8, 0, 1e-6) == pytest.approx(1.8 * 2e-3, rel=2e-3)
    assert measure.average_power(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(1.8 * 3e-3, rel=1e-6)


def test_average_power_refuses_a_window_outside_the_run():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, -numpy.ones(11), 1.8, 0.5e-6, 2e-6)


# wrdata files

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(div)\n 0 0 1\n 1e-9 1.8 0\n 2e-9 0 1.8\n")
    table = measure.read_table(path, ["time", "v(ref)"])
    assert table["v(div)"] == pytest.approx([1, 0, 1.8])


def test_read_table_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(ref)\n 0 0\n 1e-9 x\n 2e-9 0\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(ref)\n 0 0 0\n 1e-9 1 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(short)
    named = tmp_path / "named.txt"
    named.write_text(" time v(ref)\n 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(named, ["v(div)"])


def test_distinct_times_keeps_the_later_of_two_rows():
    table = {"time": numpy.array([0.0, 1.0, 1.0, 2.0]), "v": numpy.array([0.0, 1.0, 2.0, 3.0])}
    kept = measure.distinct_times(table)
    assert kept["time"] == pytest.approx([0.0, 1.0, 2.0])
    assert kept["v"] == pytest.approx([0.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.distinct_times({"time": numpy.array([0.0, 2.0, 1.0]), "v": numpy.zeros(3)})
