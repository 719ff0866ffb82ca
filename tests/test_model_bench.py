import json
import math
import pathlib
import subprocess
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
    times, errors = record([-3e-9] * 40 + [150e-12] + [-99e-12] * 150)
    assert model_bench.lock_time(times, errors, times[-1] + PERIOD / 2) == pytest.approx(41 * PERIOD)


def test_lock_time_treats_an_unpaired_edge_as_outside():
    times, errors = record([3e-9] * 10 + [10e-12] * 200)
    keep = numpy.ones(len(times), bool)
    keep[60] = False
    assert model_bench.lock_time(times[keep], errors[keep], times[-1] + PERIOD / 2) == pytest.approx(61 * PERIOD)


def test_lock_time_needs_the_hold_before_the_end():
    # a slipping phase that passes through zero just before the run ends is no lock
    times, errors = record([3e-9] * 300 + [10e-12] * 90)
    assert model_bench.lock_time(times, errors, times[-1] + PERIOD / 2) is None
    times, errors = record([3e-9] * 300 + [10e-12] * 110)
    assert model_bench.lock_time(times, errors, times[-1] + PERIOD / 2) == pytest.approx(300 * PERIOD)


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

def test_step_response_sign_and_start(tmp_path):
    times, errors = model_bench.step_response(CASE, tmp_path, 16, 5, 0.70, 14, 10, 800e6, 3e-9, 1.0e-6)
    assert times[0] == pytest.approx(2e-9, abs=1e-12)
    assert errors[0] == pytest.approx(3e-9, abs=50e-12)
    assert numpy.all(numpy.diff(times) == pytest.approx(PERIOD))
    assert abs(errors[-1]) < 0.2 * errors[0]
    late, _ = model_bench.step_response(CASE, tmp_path, 16, 5, 0.70, 14, 10, 800e6, -2e-9, 0.2e-6)
    assert _[0] == pytest.approx(-2e-9, abs=50e-12)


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


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")
    lines = params.simulator_lines(json.loads(CASE.read_text()))
    lines[5] = lines[5].replace("band_dac_a[2]", "band_dac_a[3]")
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.ModelError, match="failed"):
        model_bench.run(runner, tmp_path, "bad", [f"+params={tmp_path / 'bad.txt'}", "+band=5", "+ip_code=14",
                                                   "+ii_code=10", "+n_div=16", "+stop_ns=100"])


@pytest.mark.parametrize("zero_hz", [None, 8e6])
def test_pumped_phase_matches_a_fine_integration(tmp_path, zero_hz):
    # One UP pulse 3 ns long, then the next reference and divider edges. The model integrates in
    # closed form from event to event, and here scipy integrates the same equations with tight
    # tolerances. A straight ring curve keeps the model's linearisation exact, so the two must
    # agree to the simulators' femtosecond.
    from scipy.integrate import solve_ivp

    parameters = params.load(CASE)
    parameters.update({"ring_isum_a": [100e-6, 800e-6], "ring_frequency_hz": [300e6, 1500e6],
                       "hold_leakage_a": 0.0, "vtoi_prop_pole_hz": 40e6, "vtoi_int_pole_hz": 25e6})
    parameters.pop("vtoi_int_zero_hz", None)
    if zero_hz is not None:
        parameters["vtoi_int_zero_hz"] = zero_hz
    band, vint0, n_div, ip_code, ii_code = 5, 0.80, 16, 14, 10
    hertz = params.ring_frequency(parameters, params.isum(parameters, band, vint0))[0]
    delay = parameters["divider_delay_s"]
    first_divider = n_div / hertz + delay
    reference = first_divider + n_div / hertz - 3e-9
    params.write_simulator_file(parameters, tmp_path / "p.txt")
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")
    times, errors, _ = model_bench.run(runner, tmp_path, "pulse", [
        f"+params={tmp_path / 'p.txt'}", f"+band={band}", f"+ip_code={ip_code}", f"+ii_code={ii_code}",
        f"+n_div={n_div}", f"+vint_start={vint0}", f"+first_ns={reference * 1e9:.9f}",
        f"+enable_ns={(reference - 2e-9) * 1e9:.9f}", f"+stop_ns={(reference + 30e-9) * 1e9:.9f}"])
    model_edges = times[:2] + errors[:2]

    p = parameters
    slope = (1500e6 - 300e6) / 700e-6
    up_p, dn_p = p["cp_prop_up_a_per_lsb"] * ip_code, p["cp_prop_dn_a_per_lsb"] * ip_code
    up_i, dn_i = p["cp_int_up_a_per_lsb"] * ii_code, p["cp_int_dn_a_per_lsb"] * ii_code
    g_p, g_i = p["vtoi_prop_gm_a_per_v"], p["vtoi_int_gm_a_per_v"][band]
    tau_p, tau_i = 1 / (2 * math.pi * 40e6), 1 / (2 * math.pi * 25e6)
    direct = 25e6 / (zero_hz or params.NO_POLE_HZ)

    def derivative(up, dn):
        def f(t, state):
            x, y_p, vint, y_i, cycles = state
            pump_p = up * up_p - dn * dn_p
            pump_i = up * up_i - dn * dn_i
            current = (p["band_dac_a"][band] + p["vtoi_int_quiescent_a"][band]
                       + direct * g_i * (vint - p["vmid_v"]) + (1 - direct) * y_i
                       + p["vtoi_prop_quiescent_a"] + y_p)
            return [(pump_p - x / p["r_p_ohm"]) / p["c_p_f"], (g_p * x - y_p) / tau_p, pump_i / p["c_i_f"],
                    (g_i * (vint - p["vmid_v"]) - y_i) / tau_i, 300e6 + slope * (current - 100e-6)]
        return f

    def crossing(target):
        def event(t, state):
            return state[4] - target
        event.terminal = True
        return event

    state = [0.0, 0.0, vint0, g_i * (vint0 - p["vmid_v"]), 0.0]
    options = {"rtol": 1e-12, "atol": 1e-18, "method": "DOP853"}
    # free until the reference edge, UP alone until the second count, then the divider delay
    done = solve_ivp(derivative(0, 0), (0, reference), state, **options)
    state = done.y[:, -1]
    done = solve_ivp(derivative(1, 0), (reference, reference + 10e-9), state, events=crossing(2 * n_div), **options)
    count = done.t_events[0][0]
    state = done.y_events[0][0]
    divider = count + delay
    done = solve_ivp(derivative(1, 0), (count, divider), state, **options)
    state = done.y[:, -1]
    reset = divider + p["pfd_reset_delay_s"]
    done = solve_ivp(derivative(1, 1), (divider, reset), state, **options)
    state = done.y[:, -1]
    done = solve_ivp(derivative(0, 0), (reset, reference + PERIOD), state, **options)
    state = done.y[:, -1]
    done = solve_ivp(derivative(1, 0), (reference + PERIOD, reference + PERIOD + 30e-9), state,
                     events=crossing(3 * n_div), **options)
    second = done.t_events[0][0] + delay

    assert model_edges[0] == pytest.approx(divider, abs=3e-15)
    assert model_edges[1] == pytest.approx(second, abs=3e-15)
    assert reference + PERIOD < second


@pytest.mark.parametrize("case", ["ramp", "step"])
def test_resonant_converter_matches_a_fine_integration(tmp_path, case):
    # vtoi_int as a zero and a resonant pair (the ss fit) with the PFD held off. In "ramp" the hold
    # leakage ramps vint from the start, and in "step" preset steps vint to vmid at 100 ns. scipy
    # integrates the same equations, and every divider edge must agree to the femtosecond.
    from scipy.integrate import solve_ivp

    parameters = params.load(CASE)
    parameters.pop("vtoi_int_pole_hz", None)
    parameters.update({"ring_isum_a": [100e-6, 800e-6], "ring_frequency_hz": [300e6, 1500e6],
                       "vtoi_prop_pole_hz": 40e6, "vtoi_int_zero_hz": 2.05e6, "vtoi_int_resonance_hz": 7.0e6,
                       "vtoi_int_q": 0.96, "hold_leakage_a": 1e-6 if case == "ramp" else 0.0})
    band, n_div, step_at = 5, 16, 100e-9
    parameters["vtoi_int_gm_a_per_v"][band] = 2e-4
    p = parameters
    vint0 = p["vmid_v"] - 0.05
    scale = 800e6 / params.ring_frequency(p, params.isum(p, band, p["vmid_v"]))[0]
    params.write_simulator_file(parameters, tmp_path / "p.txt")
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")
    arguments = [f"+params={tmp_path / 'p.txt'}", f"+band={band}", "+ip_code=14", "+ii_code=10", f"+n_div={n_div}",
                 f"+ring_scale={scale:.15g}", f"+vint_start={vint0}", "+first_ns=20", "+enable_ns=100000",
                 "+stop_ns=400"]
    if case == "step":
        arguments.append(f"+preset_ns={step_at * 1e9}")
    times, errors, _ = model_bench.run(runner, tmp_path, case, arguments)
    model_edges = times + errors
    assert len(model_edges) >= 15

    g_i = p["vtoi_int_gm_a_per_v"][band]
    natural, zero, q = 2 * math.pi * 7.0e6, 2 * math.pi * 2.05e6, 0.96
    slope = (1500e6 - 300e6) / 700e-6
    ramp = p["hold_leakage_a"] / p["c_i_f"]

    def derivative(held):
        def f(t, state):
            vint, z, z_slope, cycles = state
            drive = g_i * (vint - p["vmid_v"])
            current = (p["band_dac_a"][band] + p["vtoi_int_quiescent_a"][band] + z + z_slope / zero
                       + p["vtoi_prop_quiescent_a"])
            return [0.0 if held else ramp, z_slope, natural ** 2 * (drive - z - z_slope / (q * natural)),
                    scale * (300e6 + slope * (current - 100e-6))]
        return f

    def crossing(count):
        def event(t, state):
            return state[3] - count
        return event

    counts = [n_div * k for k in range(1, 40)]
    options = {"rtol": 1e-12, "atol": 1e-18, "method": "DOP853", "events": [crossing(count) for count in counts]}
    start = 1e-15
    state = [vint0, g_i * (vint0 - p["vmid_v"]), 0.0, 0.0]
    stop = 400e-9
    if case == "step":
        first = solve_ivp(derivative(False), (start, step_at), state, **options)
        state = first.y[:, -1].copy()
        state[0] = p["vmid_v"]
        second = solve_ivp(derivative(True), (step_at, stop), state, **options)
        counted = [*first.t_events, *second.t_events]
    else:
        done = solve_ivp(derivative(False), (start, stop), state, **options)
        counted = done.t_events
    edges = numpy.sort(numpy.concatenate([numpy.atleast_1d(t) for t in counted])) + p["divider_delay_s"]

    nearest = edges[numpy.argmin(numpy.abs(edges[None, :] - model_edges[:, None]), axis=1)]
    assert numpy.max(numpy.abs(model_edges - nearest)) < 3e-15
    # the converter's ringing must show, or the test would not tell a wrong transient
    steady = edges[0] + n_div / 800e6 * numpy.arange(len(edges))
    assert numpy.ptp(edges - steady) > 100e-12


def test_limiting_proportional_path_matches_a_fine_integration(tmp_path):
    # One UP pulse 15 ns long at full code drives vp well past vtoi_prop's linear range, and its
    # current follows a tanh-shaped curve that limits at 45 uA. scipy integrates the same equations,
    # and the next two divider edges must agree within 0.2 ps, the error of linearising the curve
    # every CURVE_STEP_S. The same run on a straight curve lands nanoseconds away.
    from scipy.integrate import solve_ivp

    parameters = params.load(CASE)
    g_p, limit = parameters["vtoi_prop_gm_a_per_v"], 45e-6
    offsets = [round(-0.3 + 0.02 * k, 9) for k in range(31)]
    curve = [limit * math.tanh(g_p * offset / limit) for offset in offsets]
    parameters.update({"ring_isum_a": [100e-6, 800e-6], "ring_frequency_hz": [300e6, 1500e6],
                       "hold_leakage_a": 0.0, "vtoi_prop_pole_hz": 40e6, "vtoi_int_pole_hz": 25e6,
                       "vtoi_prop_curve_v": offsets, "vtoi_prop_curve_a": curve})
    parameters.pop("vtoi_int_zero_hz", None)
    band, vint0, n_div, ip_code, ii_code = 5, 0.80, 16, 31, 10
    hertz = params.ring_frequency(parameters, params.isum(parameters, band, vint0))[0]
    delay = parameters["divider_delay_s"]
    first_divider = n_div / hertz + delay
    reference = first_divider + n_div / hertz - 15e-9
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")

    def model_edges(chosen, name):
        params.write_simulator_file(chosen, tmp_path / f"{name}.txt")
        times, errors, _ = model_bench.run(runner, tmp_path, name, [
            f"+params={tmp_path / name}.txt", f"+band={band}", f"+ip_code={ip_code}", f"+ii_code={ii_code}",
            f"+n_div={n_div}", f"+vint_start={vint0}", f"+first_ns={reference * 1e9:.9f}",
            f"+enable_ns={(reference - 2e-9) * 1e9:.9f}", f"+stop_ns={(reference + 60e-9) * 1e9:.9f}"])
        return times + errors

    def nearest(edges, at):
        return edges[numpy.argmin(numpy.abs(edges - at))]

    p = parameters
    slope = (1500e6 - 300e6) / 700e-6
    up_p, dn_p = p["cp_prop_up_a_per_lsb"] * ip_code, p["cp_prop_dn_a_per_lsb"] * ip_code
    up_i, dn_i = p["cp_int_up_a_per_lsb"] * ii_code, p["cp_int_dn_a_per_lsb"] * ii_code
    g_i = p["vtoi_int_gm_a_per_v"][band]
    tau_p, tau_i = 1 / (2 * math.pi * 40e6), 1 / (2 * math.pi * 25e6)

    def derivative(up, dn):
        def f(t, state):
            x, y_p, vint, y_i, cycles = state
            current = (p["band_dac_a"][band] + p["vtoi_int_quiescent_a"][band] + y_i + p["vtoi_prop_quiescent_a"]
                       + params.interpolate(offsets, curve, y_p / g_p)[0])
            return [(up * up_p - dn * dn_p - x / p["r_p_ohm"]) / p["c_p_f"], (g_p * x - y_p) / tau_p,
                    (up * up_i - dn * dn_i) / p["c_i_f"], (g_i * (vint - p["vmid_v"]) - y_i) / tau_i,
                    300e6 + slope * (current - 100e-6)]
        return f

    def crossing(target):
        def event(t, state):
            return state[4] - target
        event.terminal = True
        return event

    options = {"rtol": 1e-12, "atol": 1e-18, "method": "DOP853"}
    state = [0.0, 0.0, vint0, g_i * (vint0 - p["vmid_v"]), 0.0]
    done = solve_ivp(derivative(0, 0), (0, reference), state, **options)
    done = solve_ivp(derivative(1, 0), (reference, reference + 30e-9), done.y[:, -1], events=crossing(2 * n_div), **options)
    count, state = done.t_events[0][0], done.y_events[0][0]
    divider = count + delay
    done = solve_ivp(derivative(1, 0), (count, divider), state, **options)
    reset = divider + p["pfd_reset_delay_s"]
    done = solve_ivp(derivative(1, 1), (divider, reset), done.y[:, -1], **options)
    done = solve_ivp(derivative(0, 0), (reset, reference + PERIOD), done.y[:, -1], **options)
    assert max(abs(value) for value in done.y[0]) > 0.2
    done = solve_ivp(derivative(1, 0), (reference + PERIOD, reference + PERIOD + 30e-9), done.y[:, -1],
                     events=crossing(3 * n_div), **options)
    second = done.t_events[0][0] + delay

    limited = model_edges(parameters, "limited")
    assert nearest(limited, divider) == pytest.approx(divider, abs=0.2e-12)
    assert nearest(limited, second) == pytest.approx(second, abs=0.2e-12)
    straight = dict(parameters)
    del straight["vtoi_prop_curve_v"], straight["vtoi_prop_curve_a"]
    assert abs(nearest(model_edges(straight, "straight"), second) - second) > 1e-9


# jitter by group and source

def test_jitter_parts_print_each_group_and_source():
    import noise
    offsets = list(numpy.logspace(3, 9, 31))
    base = {"kind": "isum_current", "white": [1e-22] * 31}
    figures = {"run": "test", "offset_hz": offsets, "sources": [
        {**base, "name": "vtoi_int", "group": "pumps, R_P and converters"},
        {**base, "name": "band DAC", "group": "tail path", "white": [4e-22] * 31},
        {**base, "name": "isum diode", "group": "tail path"}]}
    result = noise.jitter(noise.read_parameters(ROOT / "tests/cases/noise_parameters.json"), figures, 16)
    lines = model_bench.jitter_parts(result)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert list(values) == ["jitter_pumps_r_p_and_converters_ps", "jitter_tail_path_ps", "jitter_vtoi_int_ps",
                            "jitter_band_dac_ps", "jitter_isum_diode_ps"]
    assert values["jitter_band_dac_ps"] == pytest.approx(2 * values["jitter_isum_diode_ps"], rel=2e-3)
    assert values["jitter_tail_path_ps"] == pytest.approx(math.sqrt(5) * values["jitter_isum_diode_ps"], rel=2e-3)
    assert values["jitter_vtoi_int_ps"] == pytest.approx(values["jitter_isum_diode_ps"], rel=2e-3)


@pytest.mark.parametrize("result", [
    {"by_group_ps": {"bias": 1.0}, "by_source_ps": {"Bias": 2.0}},
    {"by_group_ps": {"tail path": 1.0}, "by_source_ps": {"bias": float("nan")}},
    {"by_group_ps": {"tail path": -1.0}, "by_source_ps": {"bias": 1.0}},
    {"by_group_ps": {"tail path": "3"}, "by_source_ps": {"bias": 1.0}},
    {"by_source_ps": {"bias": 1.0}},
    {"by_group_ps": {}, "by_source_ps": {"bias": 1.0}},
])
def test_jitter_parts_refuse_clashing_or_bad_values(result):
    with pytest.raises(model_bench.ModelError):
        model_bench.jitter_parts(result)


@pytest.mark.parametrize("after_edge, first_long", [(-8.0, 4), (-0.2, 4), (0.3, 4), (0.7, 5), (8.0, 5)])
def test_new_n_counts_from_the_reload_after_the_change(tmp_path, after_edge, first_long):
    # PFD held off and no hold leakage, so the ring runs at a fixed frequency. n_div changes from 16
    # to 17 after_edge ring cycles from the fifth divider edge. Up to half a cycle after that edge
    # the cycle that began there counts 17, as the divider's terminal state reads n; later the
    # change waits for the next edge. The first model counted to the live n_div and stretched the
    # cycle in progress.
    parameters = params.load(CASE)
    parameters["hold_leakage_a"] = 0.0
    hertz = 801e6
    scale = hertz / params.ring_frequency(parameters, params.isum(parameters, 7, 0.9))[0]
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")
    params.write_simulator_file(parameters, tmp_path / "p.txt")
    fifth = 5 * 16 / hertz + parameters["divider_delay_s"]
    change = fifth + after_edge / hertz
    model_bench.run(runner, tmp_path, "reload", [
        f"+params={tmp_path / 'p.txt'}", "+band=7", "+ip_code=14", "+ii_code=10", "+n_div=16", f"+ring_scale={scale:.15g}",
        "+vint_start=0.9", "+first_ns=20", "+enable_ns=100000", "+stop_ns=300", f"+retune_ns={change * 1e9:.6f}",
        "+n_after=17", "+ip_after=14", "+ii_after=10", f"+divider_log={tmp_path / 'edges.txt'}"])
    edges = numpy.loadtxt(tmp_path / "edges.txt") * 1e-9
    cycles = numpy.rint(numpy.diff(edges) * hertz).astype(int)
    assert edges[4] == pytest.approx(fifth, abs=1e-14)
    assert list(cycles[:first_long]) == [16] * first_long
    assert numpy.all(cycles[first_long:] == 17) and len(cycles) > first_long + 3
    assert numpy.allclose(numpy.diff(edges)[first_long:], 17 / hertz, atol=1e-14)


def test_model_stops_on_a_divider_n_below_two(tmp_path):
    # At N = 0 the count event would fall due again at once for ever. The model must stop with a
    # message, within the time-out, rather than spin; N = 2 runs.
    parameters = params.load(CASE)
    runner = model_bench.build(tmp_path, "model_loop_tb", [model_bench.MODEL, model_bench.LOOP_BENCH], "icarus")
    params.write_simulator_file(parameters, tmp_path / "p.txt")
    common = [f"+params={tmp_path / 'p.txt'}", "+band=7", "+ip_code=14", "+ii_code=10", "+vint_start=0.9",
              "+first_ns=20", "+enable_ns=100000", "+stop_ns=200", f"+phase_log={tmp_path / 'phase.txt'}"]
    for n_div in (0, 1):
        done = subprocess.run([*runner, *common, f"+n_div={n_div}"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=60)
        assert "the model counts N of 2 or more" in done.stdout + done.stderr
    done = subprocess.run([*runner, *common, "+n_div=16", "+retune_ns=100", "+n_after=0", "+ip_after=14",
                           "+ii_after=10"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "n_div = 0, and the model counts N of 2 or more" in done.stdout + done.stderr
    done = subprocess.run([*runner, *common, "+n_div=2"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "fatal" not in (done.stdout + done.stderr).lower()
