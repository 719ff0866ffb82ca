import copy
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402

CASE = ROOT / "tests/cases/model_first_cut_tt.json"


@pytest.fixture
def good():
    return json.loads(CASE.read_text())


def test_case_loads():
    loaded = params.load(CASE)
    assert loaded["c_i_f"] == pytest.approx(20e-12)
    assert len(loaded["band_dac_a"]) == params.BANDS


def test_missing_file(tmp_path):
    with pytest.raises(params.ParameterError, match="No such file"):
        params.load(tmp_path / "absent.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(params.ParameterError, match="not valid JSON"):
        params.load(path)


def test_missing_parameter(good):
    del good["c_p_f"]
    with pytest.raises(params.ParameterError, match="missing parameter c_p_f"):
        params.validate(good)


def test_misspelt_parameter(good):
    good["c_p_farad"] = good.pop("c_p_f")
    with pytest.raises(params.ParameterError, match="unknown parameter c_p_farad"):
        params.validate(good)


@pytest.mark.parametrize("value", ["1.6p", None, float("nan"), True])
def test_value_not_a_number(good, value):
    good["c_p_f"] = value
    with pytest.raises(params.ParameterError, match="c_p_f"):
        params.validate(good)


def test_value_in_wrong_unit(good):
    good["r_p_ohm"] = 10.0
    with pytest.raises(params.ParameterError, match="r_p_ohm: 10 Ohm lies outside"):
        params.validate(good)


def test_band_list_length(good):
    good["band_dac_a"] = good["band_dac_a"][:15]
    with pytest.raises(params.ParameterError, match="band_dac_a: 15 values, 16 expected"):
        params.validate(good)


def test_ring_table_must_rise(good):
    good["ring_frequency_hz"][3], good["ring_frequency_hz"][4] = good["ring_frequency_hz"][4], good["ring_frequency_hz"][3]
    with pytest.raises(params.ParameterError, match="ring_frequency_hz must rise"):
        params.validate(good)


def test_ring_table_lengths(good):
    good["ring_isum_a"].append(good["ring_isum_a"][-1] * 1.1)
    with pytest.raises(params.ParameterError, match="ring_isum_a has 17 values and ring_frequency_hz 16"):
        params.validate(good)


def test_guard_thresholds_in_order(good):
    good["guard_s"], good["guard_armed_s"] = good["guard_armed_s"], good["guard_s"]
    with pytest.raises(params.ParameterError, match="guard_armed_s must be shorter"):
        params.validate(good)


def test_simulator_lines_order_and_values(good):
    lines = params.simulator_lines(good)
    names = [line.split()[0] for line in lines]
    assert names[:4] == ["vdd_v", "vref_v", "vmid_v", "band_dac_a[0]"]
    assert names.index("vtoi_int_quiescent_a[0]") == names.index("band_dac_a[15]") + 1
    assert "ring_points 1.600000000000e+01" in lines
    assert f"c_i_f {20e-12:.12e}" in lines
    assert names[-1] == "ring_frequency_hz[15]"


def test_simulator_file_refuses_bad_set(good, tmp_path):
    del good["slip_s"]
    with pytest.raises(params.ParameterError):
        params.write_simulator_file(good, tmp_path / "model.txt")
    assert not (tmp_path / "model.txt").exists()


def test_ring_frequency_interpolates_and_extends():
    table = {"ring_isum_a": [100e-6, 200e-6, 400e-6], "ring_frequency_hz": [300e6, 500e6, 700e6]}
    assert params.ring_frequency(table, 150e-6)[0] == pytest.approx(400e6)
    assert params.ring_frequency(table, 300e-6)[1] == pytest.approx(1e12)
    assert params.ring_frequency(table, 500e-6)[0] == pytest.approx(800e6)
    assert params.ring_frequency(table, 50e-6)[0] == pytest.approx(200e6)


def test_vint_for_finds_target_and_refuses_out_of_reach(good):
    loaded = params.validate(good)
    vint = params.vint_for(loaded, 5, 800e6)
    assert 0.4 < vint < loaded["vmid_v"]
    current = params.isum(loaded, 5, vint)
    assert params.ring_frequency(loaded, current)[0] == pytest.approx(800e6, rel=1e-6)
    assert params.vint_for(loaded, 0, 800e6) is None


def test_save_round_trip(good, tmp_path):
    path = tmp_path / "saved.json"
    params.save(copy.deepcopy(good), path)
    assert params.load(path)["ring_isum_a"] == pytest.approx(good["ring_isum_a"])


def test_poles_optional_and_written(good):
    good.pop("vtoi_prop_pole_hz", None)
    good.pop("vtoi_int_pole_hz", None)
    good.update({"vtoi_int_zero_hz": 2.7e6, "vtoi_int_resonance_hz": 8.7e6, "vtoi_int_q": 0.88})
    lines = params.simulator_lines(good)
    start = lines.index(f"vtoi_prop_pole_hz {params.NO_POLE_HZ:.12e}")
    assert lines[start + 1:start + 4] == [f"vtoi_int_zero_hz {2.7e6:.12e}", f"vtoi_int_resonance_hz {8.7e6:.12e}",
                                          f"vtoi_int_q {0.88:.12e}"]


def test_one_int_pole_runs_as_a_pair_with_a_far_pole(good):
    good.pop("vtoi_int_resonance_hz", None)
    good.pop("vtoi_int_q", None)
    good["vtoi_int_pole_hz"] = 5e7
    zero_hz, resonance_hz, q = params.vtoi_int_dynamics(params.validate(good))
    # (1 + s/p)(1 + s/far) = 1 + s/(Q w_n) + s^2/w_n^2
    assert resonance_hz ** 2 == pytest.approx(5e7 * params.FAR_POLE_HZ, rel=1e-12)
    assert 1 / (q * resonance_hz) == pytest.approx(1 / 5e7 + 1 / params.FAR_POLE_HZ, rel=1e-12)
    assert f"vtoi_int_resonance_hz {resonance_hz:.12e}" in params.simulator_lines(good)
    good.pop("vtoi_int_pole_hz")
    assert params.vtoi_int_dynamics(params.validate(good))[1:] == (params.FAR_POLE_HZ, 0.5)


def test_resonance_needs_its_q_and_no_pole(good):
    good.pop("vtoi_int_pole_hz", None)
    good["vtoi_int_resonance_hz"] = 8.7e6
    with pytest.raises(params.ParameterError, match="go together"):
        params.validate(good)
    good["vtoi_int_q"] = 0.88
    params.validate(good)
    good["vtoi_int_pole_hz"] = 5e7
    with pytest.raises(params.ParameterError, match="not both"):
        params.validate(good)
    good.pop("vtoi_int_pole_hz")
    for bad in (0.0, -0.88, 50.0):
        good["vtoi_int_q"] = bad
        with pytest.raises(params.ParameterError, match="vtoi_int_q"):
            params.validate(good)
    good["vtoi_int_q"] = 0.88
    good["vtoi_int_resonance_hz"] = -8.7e6
    with pytest.raises(params.ParameterError, match="vtoi_int_resonance_hz"):
        params.validate(good)


def test_pole_out_of_range(good):
    good["vtoi_prop_pole_hz"] = 0.0
    with pytest.raises(params.ParameterError, match="vtoi_prop_pole_hz"):
        params.validate(good)


def test_zero_optional_and_written_after_the_poles(good):
    good.pop("vtoi_int_zero_hz", None)
    lines = params.simulator_lines(good)
    assert f"vtoi_int_zero_hz {params.NO_POLE_HZ:.12e}" in lines
    good["vtoi_int_zero_hz"] = 2e6
    lines = params.simulator_lines(good)
    assert lines.index(f"vtoi_int_zero_hz {2e6:.12e}") == lines.index(next(
        line for line in lines if line.startswith("vtoi_prop_pole_hz"))) + 1
    good["vtoi_int_zero_hz"] = -2e6
    with pytest.raises(params.ParameterError, match="vtoi_int_zero_hz"):
        params.validate(good)


def test_converters_push_and_pull_around_their_standing_current(good):
    good["vtoi_int_quiescent_a"] = [-1e-6] * params.BANDS
    good["vtoi_prop_quiescent_a"] = 0.5e-6
    checked = params.validate(good)
    base = checked["band_dac_a"][3] - 1e-6 + 0.5e-6
    below = params.isum(checked, 3, checked["vmid_v"] - 0.4, -0.1)
    expected = base - 0.4 * checked["vtoi_int_gm_a_per_v"][3] - 0.1 * checked["vtoi_prop_gm_a_per_v"]
    assert below == pytest.approx(expected)
    assert below < base


def curve(good, limit=45e-6):
    g_mp = good["vtoi_prop_gm_a_per_v"]
    offsets = [round(-0.3 + 0.05 * k, 9) for k in range(13)]
    return offsets, [limit * math.tanh(g_mp * offset / limit) for offset in offsets]


def test_proportional_curve_is_used_and_extended(good):
    offsets, currents = curve(good)
    good["vtoi_prop_curve_v"], good["vtoi_prop_curve_a"] = offsets, currents
    checked = params.validate(good)
    at_vref = params.isum(checked, 4, checked["vmid_v"])
    assert params.isum(checked, 4, checked["vmid_v"], 0.3) - at_vref == pytest.approx(currents[-1])
    assert params.isum(checked, 4, checked["vmid_v"], -0.325) - at_vref == pytest.approx(
        currents[0] - 0.5 * (currents[1] - currents[0]))
    assert params.isum(checked, 4, checked["vmid_v"], 0.3) - at_vref < 0.3 * checked["vtoi_prop_gm_a_per_v"] * 0.8
    lines = params.simulator_lines(checked)
    assert "vtoi_prop_curve_points 1.300000000000e+01" in lines
    assert lines.index(f"vtoi_prop_curve_v[0] {-0.3:.12e}") == lines.index("vtoi_prop_curve_points 1.300000000000e+01") + 1


def test_linear_set_writes_a_straight_curve(good):
    good.pop("vtoi_prop_curve_v", None)
    good.pop("vtoi_prop_curve_a", None)
    g_mp = good["vtoi_prop_gm_a_per_v"]
    lines = params.simulator_lines(good)
    assert "vtoi_prop_curve_points 3.000000000000e+00" in lines
    assert f"vtoi_prop_curve_a[2] {g_mp:.12e}" in lines
    assert params.isum(params.validate(good), 2, 0.85, -0.5) - params.isum(params.validate(good), 2, 0.85) == \
        pytest.approx(-0.5 * g_mp)


@pytest.mark.parametrize("change, message", [
    (lambda c: c.pop("vtoi_prop_curve_a"), "missing"),
    (lambda c: c["vtoi_prop_curve_a"].pop(), "13 values"),
    (lambda c: c["vtoi_prop_curve_v"].reverse(), "must rise from point"),
    (lambda c: c["vtoi_prop_curve_a"].reverse(), "must rise with"),
    (lambda c: c.update(vtoi_prop_curve_a=[2 * value for value in c["vtoi_prop_curve_a"]]), "slope"),
    (lambda c: c.update(vtoi_prop_curve_a=[0.5 * value for value in c["vtoi_prop_curve_a"]]), "slope"),
    (lambda c: c.update(vtoi_prop_curve_v=[value + 0.01 for value in c["vtoi_prop_curve_v"]]), "through 0 A at 0 V"),
    (lambda c: c.update(vtoi_prop_curve_a=[value + 1e-6 for value in c["vtoi_prop_curve_a"]]), "through 0 A at 0 V"),
    (lambda c: c.update(vtoi_prop_curve_v=c["vtoi_prop_curve_v"][:7], vtoi_prop_curve_a=c["vtoi_prop_curve_a"][:7]),
     "both sides"),
    (lambda c: c.update(vtoi_prop_curve_v=[0.0, 0.05], vtoi_prop_curve_a=[0.0, 1e-5]), "3 to 64"),
    (lambda c: c["vtoi_prop_curve_a"].__setitem__(3, "x"), "not a number"),
])
def test_bad_proportional_curve_fails(good, change, message):
    offsets, currents = curve(good)
    given = {"vtoi_prop_curve_v": offsets, "vtoi_prop_curve_a": currents}
    change(given)
    good.update(given)
    with pytest.raises(params.ParameterError, match=message):
        params.validate(good)
