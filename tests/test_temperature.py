import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import temperature  # noqa: E402
from temperature import BenchError  # noqa: E402


def searched(counts_by_band, error):
    """Run the search on a table of counts and return the bands it probed and its pick."""
    seen = {}
    while (band := temperature.next_probe(seen, error)) is not None:
        seen[band] = counts_by_band[band]
    return seen, temperature.pick_band(seen, error)


# window counts

def test_window_count_known_answers():
    assert temperature.window_count(800e6, 16) == 64
    assert temperature.window_count(812.5e6, 16) == 65
    assert temperature.window_count(799e6, 16) == 63
    assert temperature.window_count(500e6, 10) == 64


def test_window_count_rejects_garbled_input():
    for hertz in (float("nan"), 0.0, -5e8, None, "800e6"):
        with pytest.raises(BenchError):
            temperature.window_count(hertz, 16)
    with pytest.raises(BenchError):
        temperature.window_count(800e6, 9)


# band search

def test_search_picks_the_closer_of_f_and_f_plus_one():
    counts = {band: math.floor(64 * (500 + 25 * band) / 650) for band in range(16)}
    probed, band = searched(counts, 0)
    assert band == 6
    assert set(probed) == {8, 4, 6, 7}


def test_count_error_moves_the_pick_in_both_directions():
    counts = {band: 50 + 3 * band for band in range(16)}
    assert searched(counts, 0)[1] == 5
    assert searched(counts, 1)[1] == 4
    assert searched(counts, -1)[1] == 5


def test_band_zero_gets_its_own_window():
    probed, band = searched({band: 70 + band for band in range(16)}, 0)
    assert band == 0
    assert 0 in probed and 1 in probed


def test_band_fifteen_needs_no_neighbour():
    probed, band = searched({band: 40 + band for band in range(16)}, 0)
    assert band == 15
    assert 16 not in probed


def test_pick_refuses_an_unfinished_search_or_a_large_error():
    with pytest.raises(BenchError):
        temperature.pick_band({8: 70, 4: 62}, 0)
    counts = searched({band: 50 + 3 * band for band in range(16)}, 0)[0]
    with pytest.raises(BenchError):
        temperature.pick_band(counts, 2)


# vint and its margin

def test_vint_interpolates_and_extends_beyond_the_range():
    points = [(0.4, 500e6), (0.85, 600e6), (1.3, 700e6)]
    assert temperature.vint_for(points, 650e6) == pytest.approx(1.075)
    assert temperature.vint_for(list(reversed(points)), 550e6) == pytest.approx(0.625)
    assert temperature.vint_for(points, 750e6) == pytest.approx(1.525)
    assert temperature.vint_for(points, 450e6) == pytest.approx(0.175)


def test_vint_rejects_garbled_points():
    with pytest.raises(BenchError):
        temperature.vint_for([(0.4, 500e6)], 550e6)
    with pytest.raises(BenchError):
        temperature.vint_for([(0.4, 500e6), (1.3, 480e6)], 550e6)
    with pytest.raises(BenchError):
        temperature.vint_for([(0.4, 500e6), (1.3, float("nan"))], 550e6)


def test_margin_is_the_nearer_end_and_negative_outside():
    assert temperature.vint_margin(0.45) == pytest.approx(0.05)
    assert temperature.vint_margin(1.28) == pytest.approx(0.02)
    assert temperature.vint_margin(1.525) == pytest.approx(-0.225)
    assert temperature.vint_margin(0.175) == pytest.approx(-0.225)
    with pytest.raises(BenchError):
        temperature.vint_margin(float("nan"))


def test_least_margin_in_both_orders():
    assert temperature.least_margin([0.45, 1.28]) == pytest.approx(0.02)
    assert temperature.least_margin([1.28, 0.45]) == pytest.approx(0.02)
    with pytest.raises(BenchError):
        temperature.least_margin([])


def test_opposite_corner():
    assert temperature.opposite((-40, 1.71)) == (125, 1.89)
    assert temperature.opposite((125, 1.71)) == (-40, 1.89)


# ring frequency from measured edges

def test_ring_frequency_from_edges():
    assert temperature.ring_frequency({2: 10e-9, 4: 14e-9, 6: 18e-9}) == pytest.approx(500e6)
    assert temperature.ring_frequency({2: 10e-9, 4: 15e-9}) == pytest.approx(400e6)
    assert temperature.ring_frequency({2: 30e-9}) == 0.0
    assert temperature.ring_frequency({}) == 0.0


def test_ring_frequency_rejects_garbled_edges():
    with pytest.raises(BenchError):
        temperature.ring_frequency({2: 14e-9, 4: 10e-9})
    with pytest.raises(BenchError):
        temperature.ring_frequency({2: 10e-9, 4: float("nan")})


def test_refinement_skips_points_beside_those_already_run():
    points = [(0.4, 600e6), (0.85, 800e6), (1.3, 1000e6)]
    assert temperature.refinement(points, 700e6) == pytest.approx(0.625)
    assert temperature.refinement(points, 801e6) is None
    assert temperature.refinement(points + [(0.625, 700e6)], 702e6) is None
    assert temperature.refinement(points, 1100e6) is None
    assert temperature.refinement(points, 500e6) is None
