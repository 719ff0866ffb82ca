import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import holdover  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

MHZ = 1e6


def test_nearest_band():
    hertz = [520 * MHZ, 610 * MHZ, 700 * MHZ, 790 * MHZ, 880 * MHZ]
    assert tuning.nearest_band(hertz, 800 * MHZ) == 3
    assert tuning.nearest_band(hertz, 500 * MHZ) == 0
    assert tuning.nearest_band(hertz[::-1], 800 * MHZ) == 1


def test_nearest_band_refuses_garbage():
    with pytest.raises(MeasureError):
        tuning.nearest_band([], 800 * MHZ)
    with pytest.raises(MeasureError):
        tuning.nearest_band([600 * MHZ, math.nan], 800 * MHZ)


def clock_table(hertz, run=tuning.SHORT_RUN, vdd=1.8):
    time = numpy.linspace(0, run, 4001)
    value = numpy.zeros_like(time) if hertz == 0 else vdd / 2 * (1 + numpy.sin(2 * math.pi * hertz * time))
    return {"time": time, "v(clk)": value}


def test_point_frequency_of_a_known_clock():
    assert tuning.point_frequency(clock_table(800 * MHZ), 1.8, tuning.SHORT_RUN) == pytest.approx(800 * MHZ, rel=1e-3)
    assert tuning.point_frequency(clock_table(400 * MHZ), 1.8, tuning.SHORT_RUN, True) == pytest.approx(400 * MHZ, rel=1e-3)


def test_point_frequency_takes_a_stopped_ring_as_zero_only_when_asked():
    assert tuning.point_frequency(clock_table(0), 1.8, tuning.SHORT_RUN, slow_as_zero=True) == 0.0
    # 90 MHz gives one edge in the 10 ns after settling
    assert tuning.point_frequency(clock_table(90 * MHZ), 1.8, tuning.SHORT_RUN, slow_as_zero=True) == 0.0
    with pytest.raises(MeasureError):
        tuning.point_frequency(clock_table(0), 1.8, tuning.SHORT_RUN)
    garbled = clock_table(800 * MHZ)
    garbled["v(clk)"] = garbled["v(clk)"][:-5]
    with pytest.raises(MeasureError):
        tuning.point_frequency(garbled, 1.8, tuning.SHORT_RUN, slow_as_zero=True)


def test_overlap_of_two_bands():
    # band 0 spans 500 to 600 MHz, band 1 from 550 MHz: half of band 0 is shared
    low, middle, high = [500 * MHZ, 550 * MHZ], [550 * MHZ, 600 * MHZ], [600 * MHZ, 650 * MHZ]
    assert tuning.overlap_pct(low, middle, high) == pytest.approx(50.0)


def test_a_gap_between_bands_reads_negative():
    low, middle, high = [500 * MHZ, 620 * MHZ], [550 * MHZ, 660 * MHZ], [600 * MHZ, 700 * MHZ]
    assert tuning.overlap_pct(low, middle, high) == pytest.approx(-20.0)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_overlap_takes_the_least_pair_in_either_order(order):
    # pairs sharing 50% and 20% of the lower band's 100 MHz span
    if order == "worst first":
        low = [500, 580, 630]
    else:
        low = [500, 550, 630]
    high = [value + 100 for value in low]
    middle = [value + 50 for value in low]
    scaled = [[value * MHZ for value in values] for values in (low, middle, high)]
    assert tuning.overlap_pct(*scaled) == pytest.approx(20.0)


def test_overlap_ignores_pairs_outside_500_to_800_megahertz():
    # bands of 100 MHz; the pairs wholly below 500 MHz and wholly above 800 MHz share only 5%
    low = numpy.cumsum([300, 95, 60, 60, 60, 60, 60, 60, 60, 95]) * MHZ
    high, middle = low + 100 * MHZ, low + 50 * MHZ
    assert tuning.window_pairs(low, high) == [1, 2, 3, 4, 5, 6, 7]
    assert tuning.overlap_pct(low, middle, high) == pytest.approx(40.0)


def test_span_over_step():
    # each band spans 100 MHz and the bands step 40 MHz at vmid
    low = [500 * MHZ, 540 * MHZ, 580 * MHZ]
    high = [value + 100 * MHZ for value in low]
    middle = [value + 50 * MHZ for value in low]
    assert tuning.span_over_step(low, middle, high) == pytest.approx(2.5)


def test_reach_from_vmid():
    low, middle, high = [400 * MHZ, 500 * MHZ], [500 * MHZ, 600 * MHZ], [600 * MHZ, 720 * MHZ]
    assert tuning.reach_pct(low, middle, high) == pytest.approx((16.667, 20.0), abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reach_takes_the_least_band_in_either_order(order):
    bands = ([400 * MHZ, 540 * MHZ], [500 * MHZ, 600 * MHZ], [700 * MHZ, 630 * MHZ])
    low, middle, high = ([values[index] for index in order] for values in bands)
    assert tuning.reach_pct(low, middle, high) == pytest.approx((10.0, 5.0))


def test_reach_refuses_a_vmid_outside_its_span():
    with pytest.raises(MeasureError):
        tuning.reach_pct([500 * MHZ, 600 * MHZ], [450 * MHZ, 650 * MHZ], [550 * MHZ, 700 * MHZ])
    with pytest.raises(MeasureError):
        tuning.reach_pct([500 * MHZ, 600 * MHZ], [550 * MHZ], [600 * MHZ, 700 * MHZ])
    with pytest.raises(MeasureError):
        tuning.reach_pct([850 * MHZ, 900 * MHZ], [900 * MHZ, 950 * MHZ], [950 * MHZ, 1000 * MHZ])


def test_reach_leaves_out_bands_outside_500_to_800_megahertz():
    low, middle, high = [400 * MHZ, 820 * MHZ], [500 * MHZ, 1000 * MHZ], [600 * MHZ, 1050 * MHZ]
    assert tuning.reach_pct(low, middle, high) == pytest.approx((20.0, 20.0))


def test_range_figures_refuse_garbled_bands():
    with pytest.raises(MeasureError):
        tuning.overlap_pct([500 * MHZ], [550 * MHZ], [600 * MHZ])
    with pytest.raises(MeasureError):
        tuning.overlap_pct([500 * MHZ, 550 * MHZ], [550 * MHZ, 600 * MHZ], [600 * MHZ])
    with pytest.raises(MeasureError):
        # a band that slows down as vint rises
        tuning.overlap_pct([600 * MHZ, 650 * MHZ], [550 * MHZ, 600 * MHZ], [500 * MHZ, 700 * MHZ])
    with pytest.raises(MeasureError):
        tuning.span_over_step([500 * MHZ, math.nan], [550 * MHZ, 600 * MHZ], [600 * MHZ, 650 * MHZ])


def test_slope_of_a_ramp_with_ripple():
    time = numpy.linspace(0, 20e-6, 4001)
    ripple = 2e-6 * numpy.sin(2 * numpy.pi * 5e6 * time)
    assert tuning.slope(time, 0.85 + 5.0 * time + ripple, 3e-6, 13e-6) == pytest.approx(5.0, rel=0.01)
    assert tuning.slope(time, 0.85 - 5.0 * time + ripple, 3e-6, 13e-6) == pytest.approx(-5.0, rel=0.01)


def test_slope_refuses_a_window_outside_the_run_or_bad_values():
    time = numpy.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        tuning.slope(time, time, 3e-6, 13e-6)
    with pytest.raises(MeasureError):
        tuning.slope(time, numpy.where(time > 5e-6, math.nan, time), 3e-6, 9e-6)
    with pytest.raises(MeasureError):
        tuning.slope(time, time[:-1], 3e-6, 9e-6)


def test_drift_of_a_known_hold_current():
    # 0.1 nA on 20 pF is 5 uV/us; at 285 MHz/V and 800 MHz that is 1.78 ppm/us
    assert tuning.drift_ppm_per_us(5.0, 285 * MHZ, 800 * MHZ) == pytest.approx(1.78125)
    assert tuning.drift_ppm_per_us(-5.0, 285 * MHZ, 800 * MHZ) == pytest.approx(-1.78125)
    with pytest.raises(MeasureError):
        tuning.drift_ppm_per_us(5.0, 285 * MHZ, 0.0)


def test_largest_keeps_the_sign_in_either_order():
    assert tuning.largest([1.0, -3.0, 2.0]) == -3.0
    assert tuning.largest([-3.0, 1.0]) == -3.0
    assert tuning.largest([1.0, -3.0]) == -3.0
    assert tuning.largest([2.5, -1.0]) == 2.5
    with pytest.raises(MeasureError):
        tuning.largest([])
    with pytest.raises(MeasureError):
        tuning.largest([1.0, math.nan])


def test_gain_at_each_hold_voltage():
    # frequency rises 300 MHz/V from 600 MHz at vint 0
    volts = [0.4, 0.45, 0.825, 0.85, 0.875, 1.25, 1.3]
    hertz = [600 * MHZ + 300 * MHZ * value for value in volts]
    gains = holdover.gain_at(hertz)
    for point, vint in (("low", 0.4), ("vmid", 0.85), ("high", 1.3)):
        assert gains[point][0] == pytest.approx(600 * MHZ + 300 * MHZ * vint)
        assert gains[point][1] == pytest.approx(300 * MHZ)
    with pytest.raises(MeasureError):
        holdover.gain_at(hertz[:6])


def test_gain_points_follow_gain_at():
    points = holdover.gain_points(5)
    assert [band for band, _ in points] == [5] * 7
    assert points[0][1] == tuning.VINT_LOW and points[6][1] == tuning.VINT_HIGH
    assert points[3][1] == ("vmid", 0.0)


class Bands:
    """Band frequencies served a round at a time, as the chain's tuning runs would give them."""

    def __init__(self, hertz):
        self.hertz = hertz
        self.rounds = []

    def __call__(self, bands):
        self.rounds.append(list(bands))
        return [self.hertz[band] for band in bands]


# a chain that stops in band 0, then 60 MHz steps from 350 MHz
CURVE = [0.0] + [(350 + 60 * step) * MHZ for step in range(15)]


def test_search_finds_the_nearest_bands_in_two_rounds():
    bands = Bands(CURVE)
    picks, known = tuning.search_bands(bands, [800 * MHZ, 500 * MHZ])
    # 770 and 830 MHz lie 30 MHz either side of 800 MHz, so the lower band wins the tie
    assert picks == [8, 3]
    assert picks == [tuning.nearest_band(CURVE, target) for target in (800 * MHZ, 500 * MHZ)]
    assert len(bands.rounds) == 2 and len(known) <= 10


@pytest.mark.parametrize("targets", [(800 * MHZ, 500 * MHZ), (500 * MHZ, 800 * MHZ)])
def test_search_keeps_each_target_with_its_band_in_either_order(targets):
    curve = [(400 + 30 * band + 2 * band * band) * MHZ for band in range(16)]
    picks, _ = tuning.search_bands(Bands(curve), targets)
    assert picks == [tuning.nearest_band(curve, target) for target in targets]
    assert picks[targets.index(800 * MHZ)] != picks[targets.index(500 * MHZ)]


def test_search_agrees_with_the_whole_sweep():
    generator = numpy.random.default_rng(7)
    for _ in range(300):
        curve = list(numpy.cumsum(generator.uniform(5, 120, 16)) * MHZ + generator.uniform(100, 600) * MHZ)
        stopped = generator.integers(0, 3)
        curve[:stopped] = [0.0] * stopped
        targets = list(generator.uniform(200, 1600, 2) * MHZ)
        picks, known = tuning.search_bands(Bands(curve), targets)
        assert picks == [tuning.nearest_band(curve, target) for target in targets]
        assert len(known) <= 10


def test_search_refuses_a_band_that_runs_slower_or_a_missing_run():
    curve = list(CURVE)
    curve[8], curve[12] = curve[12], curve[8]
    with pytest.raises(MeasureError):
        tuning.search_bands(Bands(curve), [800 * MHZ])
    with pytest.raises(MeasureError):
        tuning.search_bands(lambda bands: [600 * MHZ] * (len(bands) - 1), [800 * MHZ])
    with pytest.raises(MeasureError):
        tuning.search_bands(lambda bands: [math.nan] * len(bands), [800 * MHZ])
    with pytest.raises(MeasureError):
        tuning.search_bands(Bands(CURVE), [])
