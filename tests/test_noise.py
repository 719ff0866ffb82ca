import copy
import json
import math
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

CASES = ROOT / "tests/cases"


def parameters():
    return noise.read_parameters(CASES / "noise_parameters.json")


def figures_with(sources):
    offsets = list(numpy.logspace(3, 9, 31))
    return {"run": "test", "offset_hz": offsets, "sources": sources}


def flat(value, count=31):
    return [value] * count


# integration

def test_white_phase_floor_integrates_to_its_closed_form():
    carrier = 800e6
    density = 2 * 10 ** (-110 / 10)
    offsets = numpy.logspace(3, 9, 61)
    expected = math.sqrt(density * (25e6 - 10e3)) / (2 * math.pi * carrier)
    assert noise.integrated_jitter(offsets, numpy.full(61, density), carrier) == pytest.approx(expected, rel=1e-3)
    assert expected * 1e12 == pytest.approx(4.448, rel=1e-3)


def test_one_over_f_squared_integrates_to_its_closed_form():
    carrier = 800e6
    offsets = numpy.logspace(3, 9, 61)
    density = 1e3 / offsets ** 2
    expected = math.sqrt(1e3 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * carrier)
    assert noise.integrated_jitter(offsets, density, carrier) == pytest.approx(expected, rel=2e-3)


def test_integration_refuses_a_short_or_bad_density():
    with pytest.raises(NoiseError):
        noise.integrated_jitter([20e3, 1e9], [1e-12, 1e-12], 800e6)
    with pytest.raises(NoiseError):
        noise.integrated_jitter([1e3, 1e9], [1e-12, float("nan")], 800e6)
    with pytest.raises(NoiseError):
        noise.integrated_jitter([1e3, 1e9], [1e-12, -1e-12], 800e6)


# loop dynamics against the table in the architecture's loop equations

@pytest.mark.parametrize("kp_hz, zeta, bandwidth_mhz, peaking_db, digits", [
    (0.8e6, 1.0, 1.15, 1.35, 0.01), (1.1e6, 1.3, 1.56, 0.90, 0.01), (1.5e6, 1.3, 2.32, 0.94, 0.01),
    (2.0e6, 1.0, 3.67, 1.59, 0.01), (2.5e6, 1.0, 4.9, 1.76, 0.05)])
def test_known_loops_give_their_bandwidth_and_peaking(kp_hz, zeta, bandwidth_mhz, peaking_db, digits):
    loop = noise.Loop.from_design(kp_hz, zeta)
    assert loop.kp / (2 * math.pi) == pytest.approx(kp_hz, rel=1e-9)
    assert loop.zeta == pytest.approx(zeta, rel=1e-9)
    bandwidth, peaking = loop.dynamics()
    assert bandwidth / 1e6 == pytest.approx(bandwidth_mhz, abs=digits)
    assert peaking == pytest.approx(peaking_db, abs=0.01)


def test_without_delay_and_pole_the_loop_is_the_textbook_second_order_one():
    loop = noise.Loop.from_design(1.1e6, 1.3, pole_hz=1e15, delay_s=0.0)
    natural = loop.kp / (2 * loop.zeta) / (2 * math.pi)
    spread = 1 + 2 * loop.zeta ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    assert loop.dynamics()[0] == pytest.approx(expected, rel=2e-3)
    assert expected / 1e6 == pytest.approx(1.260, abs=0.002)


def test_ring_noise_is_high_passed_and_input_noise_low_passed():
    loop = noise.Loop.from_design(1.1e6, 1.3, n_div=16)
    assert loop.transfer("ring_frequency", [1e9])[0] == pytest.approx(1 / 1e9 ** 2, rel=1e-2)
    assert loop.transfer("ring_frequency", [1e3])[0] < 1e-3 / 1e3 ** 2
    in_band = loop.transfer("input_timing", [1e3])[0]
    assert in_band == pytest.approx((2 * math.pi * 50e6 * 16) ** 2, rel=1e-3)
    assert loop.transfer("input_timing", [1e8])[0] < 1e-3 * in_band


def test_node_currents_pass_through_their_own_path():
    loop = noise.Loop.from_design(1.1e6, 1.3)
    offset = numpy.array([20e6])
    ring = loop.transfer("isum_current", offset)[0]
    impedance = abs(loop.r_p / (1 + 2j * math.pi * offset[0] * loop.r_p * loop.c_p)) ** 2
    assert loop.transfer("prop_node_current", offset)[0] == pytest.approx(ring * impedance * loop.g_mp ** 2, rel=1e-6)
    integrating = (loop.g_mi / (2 * math.pi * offset[0] * loop.c_i)) ** 2
    assert loop.transfer("int_node_current", offset)[0] == pytest.approx(ring * integrating, rel=1e-6)


def test_converter_poles_act_on_their_own_path():
    loop = noise.Loop.from_design(1.1e6, 1.3)
    offset = numpy.array([20e6])
    plain = loop.transfer("prop_node_current", offset)[0] / loop.transfer("isum_current", offset)[0]
    loop.pole_prop_hz = 20e6
    slowed = loop.transfer("prop_node_current", offset)[0] / loop.transfer("isum_current", offset)[0]
    assert slowed == pytest.approx(plain / 2, rel=1e-6)
    # at w_n the pair leaves Q, here 3, and a zero an octave below adds |1 + 2j|
    loop.resonance_int_hz = 20e6
    loop.q_int = 3.0
    ratio = loop.transfer("int_node_current", offset)[0] / loop.transfer("isum_current", offset)[0]
    assert ratio == pytest.approx((loop.g_mi / (2 * math.pi * offset[0] * loop.c_i)) ** 2 * 9, rel=1e-6)
    loop.zero_int_hz = 10e6
    ratio = loop.transfer("int_node_current", offset)[0] / loop.transfer("isum_current", offset)[0]
    assert ratio == pytest.approx((loop.g_mi / (2 * math.pi * offset[0] * loop.c_i)) ** 2 * 45, rel=1e-6)
    converter = loop.converter("int")(2j * math.pi * offset[0])
    assert abs(converter) == pytest.approx(3 * math.sqrt(5), rel=1e-9)
    assert math.degrees(numpy.angle(converter)) == pytest.approx(math.degrees(math.atan(2)) - 90, rel=1e-9)


# operating point and the whole estimate

def test_operating_point_reads_the_ring_curve():
    isum, gain = noise.operating_point(parameters(), 16)
    assert isum == pytest.approx(360e-6, rel=1e-6)
    assert gain == pytest.approx(1.75e12, rel=1e-6)


def test_design_codes_land_near_the_design_point():
    loop, point = noise.loop_from_parameters(parameters(), 16)
    assert loop.kp / (2 * math.pi) == pytest.approx(1.4e6, rel=0.05)
    assert loop.zeta == pytest.approx(1.3, rel=0.05)
    assert point["band"] == 5


def test_a_white_frequency_source_gives_its_jitter():
    """White frequency noise S_f gives S_f / f^2 above the loop and is suppressed inside it."""
    level = 1e4
    result = noise.jitter(parameters(), figures_with([
        {"name": "ring", "group": "ring", "kind": "ring_frequency", "white": flat(level)}]), 16)
    assert result["total_ps"] == result["by_source_ps"]["ring"] == result["by_group_ps"]["ring"]
    bandwidth = result["bandwidth_hz"]

    def open_loop(low):
        return math.sqrt(level * (1 / low - 1 / 25e6)) / (2 * math.pi * 800e6) * 1e12

    assert open_loop(3 * bandwidth) < result["total_ps"] < open_loop(bandwidth / 10)
    assert "estimate" in result["note"]


def test_sources_add_in_power_and_gating_uses_the_on_time():
    base = {"group": "pumps", "kind": "prop_node_current", "white": flat(1e-22)}
    result = noise.jitter(parameters(), figures_with([{**base, "name": "a"}, {**base, "name": "b"}]), 16)
    assert result["total_ps"] == pytest.approx(math.sqrt(2) * result["by_source_ps"]["a"], rel=1e-6)
    assert result["by_group_ps"]["pumps"] == pytest.approx(result["total_ps"], rel=1e-6)
    gated = noise.jitter(parameters(), figures_with([{**base, "name": "a", "gated": True}]), 16)
    duty = parameters()["pfd_reset_delay_s"] * 50e6
    assert gated["total_ps"] == pytest.approx(result["by_source_ps"]["a"] * math.sqrt(duty), rel=1e-6)


def test_doubling_a_density_raises_jitter_by_root_two():
    one = noise.jitter(parameters(), figures_with([{"name": "d", "group": "t", "kind": "isum_current", "white": flat(1e-22)}]), 16)
    two = noise.jitter(parameters(), figures_with([{"name": "d", "group": "t", "kind": "isum_current", "white": flat(2e-22)}]), 16)
    assert two["total_ps"] / one["total_ps"] == pytest.approx(math.sqrt(2), rel=1e-6)


def test_command_line_prints_the_table(tmp_path):
    figures = tmp_path / "figures.json"
    figures.write_text(json.dumps(figures_with([{"name": "ring", "group": "ring", "kind": "ring_frequency", "white": flat(1e4)}])))
    done = subprocess.run([sys.executable, str(ROOT / "model/noise.py"), str(CASES / "noise_parameters.json"), str(figures)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "estimate" in done.stdout and "total" in done.stdout


# bad inputs

def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_parameters(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"r_p_ohm": 1e4, ')
    with pytest.raises(NoiseError):
        noise.read_parameters(garbled)
    done = subprocess.run([sys.executable, str(ROOT / "model/noise.py"), str(garbled), str(garbled)], capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("change", [
    lambda raw: raw.pop("r_p_ohm"),
    lambda raw: raw.update(c_i_f="20p"),
    lambda raw: raw.update(c_p_f=-1e-12),
    lambda raw: raw.update(band_dac_a=raw["band_dac_a"][:15]),
    lambda raw: raw.update(ring_frequency_hz=list(reversed(raw["ring_frequency_hz"]))),
    lambda raw: raw.update(vtoi_prop_gm_a_per_v=float("nan")),
])
def test_bad_parameters_fail(change):
    raw = json.loads((CASES / "noise_parameters.json").read_text())
    change(raw)
    with pytest.raises(NoiseError):
        noise.parameters_from(raw)


@pytest.mark.parametrize("change", [
    lambda raw: raw.pop("offset_hz"),
    lambda raw: raw["sources"][0].update(kind="voltage"),
    lambda raw: raw["sources"][0].update(white=flat(1.0, 30)),
    lambda raw: raw["sources"][0].update(white=flat(-1.0)),
    lambda raw: raw.update(offset_hz=list(numpy.logspace(4.5, 9, 31))),
    lambda raw: raw.update(sources=[]),
    lambda raw: raw.update(sources=raw["sources"] * 2),
])
def test_bad_noise_figures_fail(change):
    raw = figures_with([{"name": "ring", "group": "ring", "kind": "ring_frequency", "white": flat(1e4)}])
    raw = copy.deepcopy(raw)
    change(raw)
    with pytest.raises(NoiseError):
        noise.jitter(parameters(), raw, 16)


def test_a_ring_curve_that_misses_the_target_fails():
    with pytest.raises(NoiseError):
        noise.operating_point(parameters(), 40)


# planted faults

def run_copy(tmp_path, fault=None):
    """Run these tests, planted-fault tests aside, on a copy of the model folder with a fault applied."""
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy_root / "model", ignore=shutil.ignore_patterns("__pycache__"))
    if fault is not None:
        subprocess.run(["patch", "-s", "-p1", "-i", str(fault)], cwd=copy_root, check=True)
    (copy_root / "tests").mkdir()
    shutil.copytree(CASES, copy_root / "tests/cases")
    shutil.copy(pathlib.Path(__file__), copy_root / "tests/test_noise.py")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "-k", "not planted",
                           "tests/test_noise.py"], cwd=copy_root, capture_output=True, text=True)


def test_planted_fault_harness_passes_a_clean_copy(tmp_path):
    done = run_copy(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]


@pytest.mark.parametrize("fault", sorted((ROOT / "tests/faults").glob("noise_*.patch")), ids=lambda path: path.stem)
def test_planted_faults_are_caught(fault, tmp_path):
    done = run_copy(tmp_path, fault)
    assert done.returncode == 1, f"{fault.name}: {done.stdout[-2000:]}"


def test_integral_zero_lifts_its_own_path():
    loop = noise.Loop.from_design(1.1e6, 1.3)
    loop.resonance_int_hz = 25e6
    loop.q_int = 0.7
    offset = numpy.array([25e6])
    poled = loop.transfer("int_node_current", offset)[0] / loop.transfer("isum_current", offset)[0]
    loop.zero_int_hz = 25e6 / 3
    lifted = loop.transfer("int_node_current", offset)[0] / loop.transfer("isum_current", offset)[0]
    assert lifted == pytest.approx(poled * 10, rel=1e-6)


def test_loop_takes_the_resonance_from_the_parameters():
    values = dict(parameters())
    values.pop("vtoi_int_pole_hz", None)
    values.update({"vtoi_int_zero_hz": 2.05e6, "vtoi_int_resonance_hz": 7.0e6, "vtoi_int_q": 0.96})
    loop, _ = noise.loop_from_parameters(values, 16)
    assert (loop.zero_int_hz, loop.resonance_int_hz, loop.q_int) == (2.05e6, 7.0e6, 0.96)
    values.pop("vtoi_int_resonance_hz")
    values.pop("vtoi_int_q")
    values["vtoi_int_pole_hz"] = 20e6
    loop, _ = noise.loop_from_parameters(values, 16)
    offset = 5e6
    expected = (1 + 1j * offset / 2.05e6) / (1 + 1j * offset / 20e6)
    assert loop.converter("int")(2j * math.pi * offset) == pytest.approx(expected, rel=1e-4)
