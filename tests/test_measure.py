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


def test_window_mean_of_a_step_weighs_time_not_samples():
    time = numpy.concatenate((numpy.linspace(0, 0.5e-6, 501), numpy.linspace(0.6e-6, 1e-6, 3)))
    value = numpy.where(time < 0.55e-6, 1e-3, 3e-3)
    assert measure.window_mean(time, value, 0, 1e-6) == pytest.approx(1.9e-3, rel=0.03)
    assert measure.window_mean(time, value, 0.6e-6, 1e-6) == pytest.approx(3e-3, rel=1e-9)
    assert measure.window_mean(time, -value, 0.6e-6, 1e-6) == pytest.approx(-3e-3, rel=1e-9)


def test_window_mean_refuses_a_window_outside_the_run_or_a_garbled_wave():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, numpy.ones(11), 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(time, numpy.ones(10), 0, 1e-6)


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


def test_settling_time_in_either_polarity():
    times = numpy.arange(8) * 20e-9
    ringing = numpy.array([3e-9, -1.2e-9, 400e-12, -150e-12, 90e-12, -60e-12, 30e-12, -10e-12])
    assert measure.settling_time(times, ringing, 100e-12) == pytest.approx(80e-9)
    assert measure.settling_time(times, -ringing, 100e-12) == pytest.approx(80e-9)
    assert measure.settling_time(times, 2 * ringing, 100e-12) == pytest.approx(120e-9)


def test_settled_within_needs_cycles_inside_the_band():
    times = numpy.arange(12) * 20e-9
    errors = numpy.array([3e-9, 1e-9] + [10e-12] * 10)
    assert measure.settled_within(times, errors, 100e-12, 10) == pytest.approx(40e-9)
    with pytest.raises(MeasureError):
        measure.settled_within(times[:-1], errors[:-1], 100e-12, 10)
    assert measure.settled_within(times, numpy.append(errors[:-1], 1e-9), 100e-12, 10) is None


# reference spur

def phase_modulated(deviation, stop=400e-9, carrier=800e6, offset=50e6, points=30001, jitter=0.3):
    """A ring-like wave whose phase swings by deviation radians at the offset, on uneven time points."""
    generator = numpy.random.default_rng(7)
    step = stop / (points - 1)
    time = numpy.arange(points) * step + generator.uniform(-jitter, jitter, points) * step
    time[0], time[-1] = 0.0, stop
    phase = 2 * numpy.pi * carrier * time + deviation * numpy.sin(2 * numpy.pi * offset * time)
    return time, 0.9 * numpy.tanh(3 * numpy.sin(phase))


def sideband_dbc(deviation):
    from scipy.special import jv
    return 20 * numpy.log10(jv(1, deviation) / jv(0, deviation))


def test_spur_of_a_known_phase_modulation():
    for deviation in (0.02, 0.002):
        time, value = phase_modulated(deviation)
        assert measure.reference_spur(time, value, 800e6, 50e6, 200e-9, 400e-9) == pytest.approx(sideband_dbc(deviation), abs=0.3)


def test_spur_doubles_with_the_deviation():
    time, value = phase_modulated(0.04)
    assert measure.reference_spur(time, value, 800e6, 50e6, 0, 400e-9) == pytest.approx(sideband_dbc(0.02) + 6.02, abs=0.3)


def test_spur_picks_the_larger_sideband_in_either_order():
    time = numpy.linspace(0, 200e-9, 20001)
    carrier = numpy.sin(2 * numpy.pi * 800e6 * time)
    upper = 0.01 * numpy.sin(2 * numpy.pi * 850e6 * time)
    lower = 0.001 * numpy.sin(2 * numpy.pi * 750e6 * time)
    assert measure.reference_spur(time, carrier + upper + lower, 800e6, 50e6, 0, 200e-9) == pytest.approx(-40, abs=0.1)
    mirrored = 0.001 * numpy.sin(2 * numpy.pi * 850e6 * time) + 0.01 * numpy.sin(2 * numpy.pi * 750e6 * time)
    assert measure.reference_spur(time, carrier + mirrored, 800e6, 50e6, 0, 200e-9) == pytest.approx(-40, abs=0.1)


def test_spur_refuses_a_bad_window_or_waveform():
    time, value = phase_modulated(0.02)
    with pytest.raises(MeasureError):
        measure.reference_spur(time, value, 800e6, 50e6, 200e-9, 390e-9)
    with pytest.raises(MeasureError):
        measure.reference_spur(time, value, 800e6, 50e6, 300e-9, 500e-9)
    with pytest.raises(MeasureError):
        measure.reference_spur(time, numpy.zeros_like(value), 800e6, 50e6, 0, 400e-9)
    garbled = value.copy()
    garbled[100] = numpy.nan
    with pytest.raises(MeasureError):
        measure.reference_spur(time, garbled, 800e6, 50e6, 0, 400e-9)


# model against transistors

def test_agreement_of_a_known_difference():
    cycles = numpy.arange(40)
    transistor = 3e-9 * numpy.exp(-cycles / 8) * numpy.cos(cycles / 5)
    model = transistor + 0.3e-9 * numpy.exp(-cycles / 8)
    assert measure.agreement(transistor, model, 3e-9) == pytest.approx(0.10)
    assert measure.agreement(model, transistor, 3e-9) == pytest.approx(0.10)
    assert measure.agreement(transistor, model, -3e-9) == pytest.approx(0.10)


def test_agreement_catches_a_factor_of_two_and_a_swapped_sign():
    cycles = numpy.arange(40)
    transistor = 3e-9 * numpy.exp(-cycles / 8)
    assert measure.agreement(transistor, transistor, 3e-9) == pytest.approx(0.0)
    assert measure.agreement(transistor, 2 * transistor, 3e-9) == pytest.approx(1.0)
    assert measure.agreement(transistor, -transistor, 3e-9) == pytest.approx(2.0)


def test_agreement_refuses_short_or_garbled_records():
    record = numpy.linspace(3e-9, 0, 20)
    with pytest.raises(MeasureError):
        measure.agreement(record, record[:9], 3e-9)
    with pytest.raises(MeasureError):
        measure.agreement(record, numpy.where(record > 1e-9, numpy.nan, record), 3e-9)
    with pytest.raises(MeasureError):
        measure.agreement(record, record, 0.0)
    with pytest.raises(MeasureError):
        measure.agreement(record.reshape(4, 5), record.reshape(4, 5), 3e-9)
