import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

PERIOD = model_bench.PERIOD


def retune_edges(n_before, n_after, change, rise=0.01, cycles=40):
    """Divider edges of a ring that runs at n_before x 50 MHz and, from the reload after the change
    on, counts n_after. Three cycles after the reload its frequency steps to the new target plus
    rise over it for cycles divider cycles, then to the target. Returns (divider edges, ring edges)."""
    ring, dividers, now = [], [0.0], 0.0
    hertz, count, reloaded = n_before * model_bench.REFERENCE_HZ, n_before, None
    for cycle in range(60 + cycles):
        for _ in range(count):
            now += 1 / hertz
            ring.append(now)
        dividers.append(now)
        if dividers[-2] < change <= now:
            count, reloaded = n_after, cycle
        if reloaded is not None and cycle >= reloaded + 3:
            settled = cycle > reloaded + 3 + cycles
            hertz = n_after * model_bench.REFERENCE_HZ * (1 if settled else 1 + rise)
    return numpy.array(dividers), numpy.array(ring)


# overshoot

def test_overshoot_of_a_known_rise():
    dividers, _ = retune_edges(15, 16, 5.5 * PERIOD, rise=0.012)
    taken = dividers[dividers > 5.5 * PERIOD][0]
    overshoot, worst = model_bench.retune_overshoot(dividers, taken, 16)
    assert overshoot == pytest.approx(1.2, abs=1e-6)
    assert worst >= taken


def test_overshoot_starts_at_the_reload():
    # Started one edge early, the last cycle at N = 15 (20 ns) would read as the target itself.
    dividers, _ = retune_edges(15, 16, 5.5 * PERIOD, rise=-0.02, cycles=200)
    dividers = dividers[:100]
    taken = dividers[dividers > 5.5 * PERIOD][0]
    earlier = dividers[list(dividers).index(taken) - 1]
    assert model_bench.retune_overshoot(dividers, earlier, 16)[0] == pytest.approx(0.0, abs=1e-6)
    assert model_bench.retune_overshoot(dividers, taken, 16)[0] == pytest.approx(-2.0, abs=1e-6)


def test_overshoot_picks_the_worst_cycle_wherever_it_lies():
    periods = numpy.full(30, PERIOD)
    for place in (0, 29):
        trial = periods.copy()
        trial[place] = PERIOD / 1.015
        trial[15] = PERIOD / 1.01
        dividers = numpy.concatenate([[0.0], numpy.cumsum(trial)])
        overshoot, worst = model_bench.retune_overshoot(dividers, 0.0, 16)
        assert overshoot == pytest.approx(1.5, abs=1e-6)
        assert worst == pytest.approx(dividers[place])


@pytest.mark.parametrize("dividers, n_after", [
    ([0.0, 20e-9], 16),
    ([0.0, 20e-9, 40e-9, numpy.nan], 16),
    ([0.0, 40e-9, 20e-9, 60e-9], 16),
    ([0.0, 20e-9, 40e-9, 60e-9], 32),
    ([0.0, 20e-9, 40e-9, 60e-9], 16.0),
])
def test_overshoot_refuses_a_garbled_record(dividers, n_after):
    with pytest.raises(model_bench.ModelError):
        model_bench.retune_overshoot(dividers, 0.0, n_after)


# edge pairing

def test_pairing_follows_each_edge_past_half_a_period():
    references = 1e-6 + PERIOD * numpy.arange(20)
    errors = numpy.concatenate([numpy.zeros(5), numpy.linspace(0, 14e-9, 10), numpy.full(5, 14e-9)])
    dividers = numpy.concatenate([[references[0] - 3 * PERIOD, references[0] - 2 * PERIOD + 1e-9], references + errors])
    times, found = model_bench.paired_errors(references, dividers)
    assert numpy.allclose(found, errors, atol=1e-18)
    assert numpy.allclose(times, references)


def test_pairing_needs_a_divider_edge_near_the_first_reference():
    references = PERIOD * numpy.arange(1, 20)
    with pytest.raises(model_bench.ModelError):
        model_bench.paired_errors(references, references + 11e-9)
    with pytest.raises(model_bench.ModelError):
        model_bench.paired_errors(references[:1], references)


# counts and the reload on the transistor run

def test_reload_edge_of_a_change_mid_cycle():
    dividers, ring = retune_edges(15, 16, 5.5 * PERIOD)
    counts = loop.cycle_counts(ring, dividers)
    assert list(counts[:6]) == [15] * 6 and counts[6] == 16
    order, taken = loop.reload_edge(dividers, counts, 5.5 * PERIOD, 15, 16)
    assert order == 1
    assert taken == pytest.approx(dividers[6])


def test_reload_edge_counts_edges_after_the_change():
    dividers, ring = retune_edges(15, 16, 5.5 * PERIOD)
    counts = loop.cycle_counts(ring, dividers)
    # a change read one cycle late puts the first cycle at N + 1 behind the second edge
    assert loop.reload_edge(dividers, counts, 4.5 * PERIOD, 15, 16)[0] == 2


@pytest.mark.parametrize("counts", [
    [15] * 6 + [17] + [16] * 30,
    [15] * 6 + [16, 15] + [16] * 29,
    [15] * 5 + [14, 16] + [16] * 30,
    [15] * 37,
])
def test_reload_edge_refuses_a_count_out_of_place(counts):
    dividers = PERIOD * numpy.arange(len(counts) + 1)
    with pytest.raises(measure.MeasureError):
        loop.reload_edge(dividers, counts, 5.5 * PERIOD, 15, 16)


def test_reload_edge_refuses_a_record_that_ends_at_the_change():
    dividers = PERIOD * numpy.arange(8)
    with pytest.raises(measure.MeasureError):
        loop.reload_edge(dividers, [15] * 7, 5.5 * PERIOD, 15, 16)
    with pytest.raises(measure.MeasureError):
        loop.reload_edge(dividers, [15] * 6, 3.5 * PERIOD, 15, 16)


# records side by side

def test_record_difference_over_the_largest_error():
    errors = numpy.array([0.0, 1e-9, 4e-9, 2e-9, -1e-9] + [0.0] * 10)
    model = errors.copy()
    model[3] += 0.5e-9
    assert loop.record_difference(errors, model) == pytest.approx(0.125)
    # the denominator is the transistor record's largest error, whichever sign it has
    assert loop.record_difference(-errors, -model) == pytest.approx(0.125)
    assert loop.record_difference(model, errors) == pytest.approx(0.5e-9 / 4e-9)


def test_record_difference_picks_the_worst_edge_wherever_it_lies():
    errors = numpy.full(20, 2e-9)
    for first, second in ((0, 19), (19, 0)):
        model = errors.copy()
        model[first] += 0.3e-9
        model[second] -= 0.1e-9
        assert loop.record_difference(errors, model) == pytest.approx(0.15)


@pytest.mark.parametrize("errors, model", [
    (numpy.ones(5), numpy.ones(20)),
    (numpy.zeros(20), numpy.zeros(20)),
    (numpy.r_[numpy.ones(19), numpy.nan], numpy.ones(20)),
    (numpy.ones((20, 2)), numpy.ones(20)),
])
def test_record_difference_refuses_a_short_or_garbled_record(errors, model):
    with pytest.raises(measure.MeasureError):
        loop.record_difference(errors, model)


def test_retune_preset_follows_the_slope_and_needs_its_tuning_run():
    tried = {(9, 0.85): (400e-6, 0.6, 790e6)}
    assert loop.retune_preset(tried, 9, 0.85, 300e6, 750e6) == pytest.approx(0.85 - 40e6 / 300e6)
    with pytest.raises(SystemExit):
        loop.retune_preset(tried, 8, 0.85, 300e6, 750e6)


def test_longer_cycle_edge_finds_the_first_cycle_at_n_plus_one():
    dividers, _ = retune_edges(15, 16, 5.5 * PERIOD)
    assert loop.longer_cycle_edge(dividers, 5.5 * PERIOD, 15, 750e6) == (1, pytest.approx(dividers[6]))
    assert loop.longer_cycle_edge(dividers, 4.5 * PERIOD, 15, 750e6)[0] == 2
    with pytest.raises(measure.MeasureError):
        loop.longer_cycle_edge(dividers[:7], 5.5 * PERIOD, 15, 750e6)
