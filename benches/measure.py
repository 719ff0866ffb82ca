"""Waveform measurements for the catwalk-spine benches."""

import math
import pathlib

import numpy


_integrate = getattr(numpy, "trapezoid", None) or numpy.trapz


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def distinct_times(table):
    """The table without the earlier of two rows at one time, as ngspice writes at breakpoints."""
    time = table["time"]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards")
    keep = numpy.append(numpy.diff(time) > 0, True)
    return {name: column[keep] for name, column in table.items()}


def _checked(time, value):
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on the given edge, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index], value[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from the rising edges inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= (start if start is not None else -math.inf)) & (edges <= (stop if stop is not None else math.inf))]
    if len(edges) < 2:
        raise MeasureError("fewer than two rising edges in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=None, stop=None):
    """High time over period, averaged over the whole cycles inside [start, stop]."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    low, high = (start if start is not None else -math.inf), (stop if stop is not None else math.inf)
    rises = rises[(rises >= low) & (rises <= high)]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges in the window")
    high_time = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError("a cycle does not hold exactly one falling edge")
        high_time += inside[0] - begin
    return high_time / (rises[-1] - rises[0])


def phase_errors(reference_edges, divider_edges):
    """(time, error) for each divider edge: its time less the nearest reference edge's.

    A positive error means the divider edge comes late."""
    reference = numpy.sort(numpy.asarray(reference_edges, float))
    divider = numpy.asarray(divider_edges, float)
    if len(reference) < 2 or len(divider) < 1:
        raise MeasureError("too few edges to pair")
    index = numpy.clip(numpy.searchsorted(reference, divider), 1, len(reference) - 1)
    before, after = reference[index - 1], reference[index]
    nearest = numpy.where(divider - before <= after - divider, before, after)
    return divider, divider - nearest


def lock_error(errors, cycles=10):
    """Largest magnitude of the last cycles phase errors."""
    errors = numpy.asarray(errors, float)
    if len(errors) < cycles:
        raise MeasureError(f"only {len(errors)} phase errors, {cycles} asked for")
    if not numpy.all(numpy.isfinite(errors[-cycles:])):
        raise MeasureError("a phase error is not finite")
    return float(numpy.max(numpy.abs(errors[-cycles:])))


def settling_time(times, errors, band):
    """First time after which every error stays within band; None if the last one is outside."""
    times, errors = numpy.asarray(times, float), numpy.asarray(errors, float)
    if len(errors) == 0:
        raise MeasureError("no phase errors")
    outside = numpy.nonzero(numpy.abs(errors) > band)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        return None
    return float(times[outside[-1] + 1])


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    time, value = _checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(_integrate(numpy.interp(grid, time, value), grid)) / (stop - start)


def average_power(time, supply_current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop].

    ngspice gives a source's current flowing into its positive node, so a supply that delivers
    power shows a negative current; the sign is turned here."""
    return -volts * window_mean(time, supply_current, start, stop)


def settled_within(times, errors, band, cycles=10):
    """Settling time, refused when fewer than cycles errors lie inside the band after it."""
    settled = settling_time(times, errors, band)
    if settled is None:
        return None
    inside = numpy.count_nonzero(numpy.asarray(times, float) >= settled)
    if inside < cycles:
        raise MeasureError(f"only {inside} phase errors after settling, {cycles} asked for")
    return settled


def _tone(time, value, window, hertz):
    return abs(numpy.sum(window * value * numpy.exp(-2j * numpy.pi * hertz * time)))


def reference_spur(time, value, carrier_hz, offset_hz, start, stop, points_per_cycle=64):
    """Larger sideband at carrier_hz +- offset_hz over the carrier, in dBc, within [start, stop].

    The window must hold a whole number of offset periods. The waveform is resampled on a uniform
    grid and Hann weighted, and each tone is read by a single-frequency DFT."""
    time, value = _checked(time, value)
    if not (carrier_hz > 0 and offset_hz > 0 and offset_hz < carrier_hz):
        raise MeasureError("the carrier and offset must be positive, the offset below the carrier")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    periods = (stop - start) * offset_hz
    if round(periods) < 2 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window holds {periods:.4f} offset periods, not a whole number of two or more")
    samples = int(round((stop - start) * carrier_hz * points_per_cycle))
    grid = start + (stop - start) * numpy.arange(samples) / samples
    signal = numpy.interp(grid, time, value)
    signal = signal - numpy.mean(signal)
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(samples) / samples)
    carrier = _tone(grid, signal, window, carrier_hz)
    if 2 * carrier / numpy.sum(window) < 0.1 * numpy.std(signal) or carrier == 0:
        raise MeasureError(f"no carrier at {carrier_hz:g} Hz in the window")
    sideband = max(_tone(grid, signal, window, carrier_hz + offset_hz), _tone(grid, signal, window, carrier_hz - offset_hz))
    return 20 * math.log10(max(sideband, 1e-300) / carrier)


def agreement(errors, model_errors, step, cycles=10):
    """Largest difference of two phase-error records, cycle by cycle, as a share of the step.

    Both records start at the first reference cycle after the step."""
    errors, model_errors = numpy.asarray(errors, float), numpy.asarray(model_errors, float)
    if errors.ndim != 1 or model_errors.ndim != 1:
        raise MeasureError("phase-error records must be one-dimensional")
    common = min(len(errors), len(model_errors))
    if common < cycles:
        raise MeasureError(f"the records share only {common} cycles, {cycles} asked for")
    if not (numpy.all(numpy.isfinite(errors[:common])) and numpy.all(numpy.isfinite(model_errors[:common]))):
        raise MeasureError("a phase error is not finite")
    if not (math.isfinite(step) and step != 0):
        raise MeasureError("the step must be finite and non-zero")
    return float(numpy.max(numpy.abs(errors[:common] - model_errors[:common]))) / abs(step)
