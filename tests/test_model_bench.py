import json
import math
import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import params  # noqa: E402

CASE = ROOT / "tests/cases/model_first_cut_tt.json"
PERIOD = model_bench.PERIOD
START = model_bench.FIRST_EDGE


def record(errors):
    errors = numpy.asarray(errors, float)
    return START + PERIOD * numpy.arange(len(errors)), errors


# lock time

def test_lock_time_from_first_edge():
    times, errors = record([3e-9] * 100 + [50e-12] * 200)
    assert model_bench.lock_time(times, errors, times[-1] + PERIOD / 2) == pytest.approx(100 * PERIOD)


def test_lock_time_counts_both_signs():
    times, errors = record([-3e-9] * 40 + [150e-12] + [-99e-12] * 100)
    assert model_bench.lock_time(times, errors, times[-1] + PERIOD / 2) == pytest.approx(41 * PERIOD)


def test_lock_time_treats_an_unpaired_edge_as_outside():
    times, errors = record([3e-9] * 10 + [10e-12] * 100)
    keep = numpy.ones(len(times), bool)
    keep[60] = False
    assert model_bench.lock_time(times[keep], errors[keep], times[-1] + PERIOD / 2) == pytest.approx(61 * PERIOD)


def test_lock_time_none_when_last_edge_outside():
    times, errors = record([10e-12] * 100 + [200e-12])
    assert model_bench.lock_time(times, errors, times[-1] + PERIOD / 2) is None


# transfer from the tones

def first_order(hertz, corner):
    return 1 / (1 + 1j * hertz / corner)


def tone_record(response, start, stop):
    tones = list(zip(model_bench.TONE_HZ, [model_bench.TONE_S] * len(model_bench.TONE_HZ),
                     model_bench.tone_phases(len(model_bench.TONE_HZ))))
    nominal = numpy.arange(start, stop, PERIOD)
    reference = model_bench.tone_shift(nominal, tones)
    divider = sum(abs(response(hertz)) * amplitude * numpy.sin(2 * math.pi * hertz * nominal + phase + numpy.angle(response(hertz)))
                  for hertz, amplitude, phase in tones)
    # the model records the actual reference edge time and the divider edge less it
    return nominal + reference, divider - reference, tones


def test_transfer_recovers_a_known_response():
    start, stop = START + 150 * PERIOD, START + 650 * PERIOD
    times, errors, tones = tone_record(lambda hertz: first_order(hertz, 2e6), start, stop)
    response = model_bench.transfer(times, errors, tones, start, stop)
    expected = first_order(numpy.array(model_bench.TONE_HZ), 2e6)
    assert numpy.allclose(response, expected, atol=1e-6)
    peaking, bandwidth = model_bench.peaking_and_bandwidth(model_bench.TONE_HZ, response)
    assert peaking == pytest.approx(0.0, abs=1e-3)
    assert bandwidth == pytest.approx(2e6, rel=0.03)


def test_transfer_refuses_a_missing_edge():
    start, stop = START + 150 * PERIOD, START + 650 * PERIOD
    times, errors, tones = tone_record(lambda hertz: first_order(hertz, 2e6), start, stop)
    with pytest.raises(model_bench.ModelError, match="499 paired edges"):
        model_bench.transfer(numpy.delete(times, 7), numpy.delete(errors, 7), tones, start, stop)


def second_order(hertz, natural, zeta):
    s = 2j * math.pi * numpy.asarray(hertz) / (2 * math.pi * natural)
    return (2 * zeta * s + 1) / (s * s + 2 * zeta * s + 1)


@pytest.mark.parametrize("zeta", [0.7, 1.3])
def test_peaking_and_bandwidth_of_a_second_order_loop(zeta):
    hertz = numpy.geomspace(1e4, 1e8, 4001)
    response = second_order(hertz, 1e6, zeta)
    gain = 20 * numpy.log10(numpy.abs(response))
    peaking, bandwidth = model_bench.peaking_and_bandwidth(hertz, response)
    assert peaking == pytest.approx(gain.max(), abs=1e-3)
    wn = 1.0
    exact = wn * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1)) * 1e6
    assert bandwidth == pytest.approx(exact, rel=2e-3)


def test_peak_found_wherever_it_lies():
    hertz = [1e5, 2e5, 3e5, 4e5, 5e5]
    early = numpy.array([1.3, 1.1, 1.0, 0.5, 0.2])
    late = numpy.array([1.0, 1.1, 1.3, 0.5, 0.2])
    assert model_bench.peaking_and_bandwidth(hertz, early)[0] == pytest.approx(20 * math.log10(1.3))
    assert model_bench.peaking_and_bandwidth(hertz, late)[0] == pytest.approx(20 * math.log10(1.3))


def test_no_minus_three_point_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.peaking_and_bandwidth([1e5, 1e6], [1.0, 0.9])


# the model itself, through Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@needs_icarus
def test_step_response_sign_and_start(tmp_path):
    times, errors = model_bench.step_response(CASE, tmp_path, 16, 5, 0.70, 14, 10, 800e6, 3e-9, 1.0e-6)
    assert times[0] == pytest.approx(2e-9, abs=1e-12)
    assert errors[0] == pytest.approx(3e-9, abs=50e-12)
    assert numpy.all(numpy.diff(times) == pytest.approx(PERIOD))
    assert abs(errors[-1]) < 0.2 * errors[0]
    late, _ = model_bench.step_response(CASE, tmp_path, 16, 5, 0.70, 14, 10, 800e6, -2e-9, 0.2e-6)
    assert _[0] == pytest.approx(-2e-9, abs=50e-12)


@needs_icarus
def test_free_running_divider_period_is_exact(tmp_path):
    # With the PFD held off and no hold leakage the divider period must be N over the ring
    # frequency at band and vint.
    parameters = params.load(CASE)
    parameters["hold_leakage_a"] = 0.0
    scale = 801e6 / params.ring_frequency(parameters, params.isum(parameters, 7, 0.9))[0]
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")
    params.write_simulator_file(parameters, tmp_path / "p.txt")
    times, errors, _ = model_bench.run(runner, tmp_path, "free", [
        f"+params={tmp_path / 'p.txt'}", "+band=7", "+ip_code=14", "+ii_code=10", "+n_div=16", f"+ring_scale={scale:.15g}",
        "+vint_start=0.9", "+first_ns=20", "+enable_ns=100000", "+stop_ns=400"])
    drift = numpy.diff(errors) / numpy.diff(times)
    assert len(drift) > 15
    # each edge is placed to the simulators' 1 fs precision
    assert numpy.allclose(drift, 16 / 801e6 / PERIOD - 1, atol=2e-7)
    assert (errors[-1] - errors[0]) / (times[-1] - times[0]) == pytest.approx(16 / 801e6 / PERIOD - 1, abs=1e-8)


@needs_icarus
def test_model_refuses_a_garbled_parameter_file(tmp_path):
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")
    lines = params.simulator_lines(json.loads(CASE.read_text()))
    lines[5] = lines[5].replace("band_dac_a[2]", "band_dac_a[3]")
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.ModelError, match="failed"):
        model_bench.run(runner, tmp_path, "bad", [f"+params={tmp_path / 'bad.txt'}", "+band=5", "+ip_code=14",
                                                   "+ii_code=10", "+n_div=16", "+stop_ns=100"])
