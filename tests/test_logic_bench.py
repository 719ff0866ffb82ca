import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import params  # noqa: E402


@pytest.fixture(scope="module")
def typical():
    return params.load(logic.SETS["typical"])


def test_band_frequency_at_vmid(typical):
    assert logic.vmid_frequency(typical, 5) == pytest.approx(675.4e6, rel=1e-3)
    assert logic.vmid_frequency(typical, 15) == pytest.approx(1047.7e6, rel=1e-3)


def test_scale_puts_target_between_bands(typical):
    # 800 MHz on band 5 (675.4 MHz) needs the ring sped up by 800/675.4
    assert logic.scale_for(typical, 16, 5.0) == pytest.approx(800 / 675.4, rel=1e-3)
    for position in (-0.4, 0.0, 7.8, 12.3, 15.4):
        scale = logic.scale_for(typical, 16, position)
        assert logic.band_position(typical, 16 * logic.F_REF / scale) == pytest.approx(position, abs=1e-9)


def test_band_position_orders_frequencies(typical):
    assert logic.band_position(typical, 400e6) < 0
    assert 0 < logic.band_position(typical, 470e6) < 1
    assert 8 < logic.band_position(typical, 830e6) < 9
    assert logic.band_position(typical, 1300e6) > 15


def test_bands_around():
    assert logic.bands_around(7.8) == (7, 8)
    assert logic.bands_around(-0.4) == (0, 0)
    assert logic.bands_around(15.4) == (15, 15)


def test_top_frequency_above_vmid(typical):
    assert logic.top_frequency(typical, 16, 15) > logic.vmid_frequency(typical, 15)


def test_top_of_the_working_range_lies_below_the_rail(typical):
    working = logic.top_frequency(typical, 16, 8, logic.VINT_TOP)
    assert logic.vmid_frequency(typical, 8) < working < logic.top_frequency(typical, 16, 8)
    # vint at 1.3 V alone gives 950.2 MHz at band 8; the proportional path adds 3.6%
    assert working == pytest.approx(984.5e6, rel=1e-3)


def test_search_band_takes_the_closer_band(typical):
    for position, band in ((5.3, 5), (5.7, 6), (7.8, 8), (8.2, 8)):
        frequency = 16 * logic.F_REF / logic.scale_for(typical, 16, position)
        assert logic.search_band(typical, frequency) == band


def test_short_after_lock_leaves_the_locked_band_two_percent_short(typical):
    band, scale = logic.short_after_lock(typical, 16)
    assert band == logic.search_band(typical, 800e6) == 8
    assert scale * logic.top_frequency(typical, 16, band, logic.VINT_TOP) == pytest.approx(784e6, rel=1e-9)
    assert scale * logic.vmid_frequency(typical, 15) > 800e6
    assert scale == pytest.approx(0.7963, abs=1e-4)


def test_short_after_lock_without_a_higher_band_fails(typical):
    with pytest.raises(logic.BenchError, match="no higher band"):
        logic.short_after_lock(typical, 16, shortfall=0.3)


def test_verdict():
    output = "  x: band 8, ip_code 14\ncase x: pass\n"
    assert logic.verdict("x", output) == (True, ["  x: band 8, ip_code 14"], 8)
    assert logic.verdict("x", "  x: hold late\ncase x: fail\n")[0] is False


def test_missing_or_doubled_verdict_fails():
    with pytest.raises(logic.BenchError):
        logic.verdict("x", "  x: band 8, ip_code 14\n")
    with pytest.raises(logic.BenchError):
        logic.verdict("x", "case x: pass\ncase x: fail\n")
    with pytest.raises(logic.BenchError):
        logic.verdict("x", "case xy: pass\n")


def test_missing_parameter_set_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "logic_none.json")


def test_reset_verdict():
    output = "guard_clr_in_reset = 1\nbias_fast_in_reset = 1\nunknown_outputs = 0\n"
    unknown, cases = logic.reset_verdict(output)
    assert unknown == 0 and [(name, passed) for name, passed, _, _ in cases] == [
        ("guard_clear_in_reset", True), ("bias_fast_in_reset", True)]
    unknown, cases = logic.reset_verdict("guard_clr_in_reset = 1\nbias_fast_in_reset = 0\nunknown_outputs = 2\n")
    assert unknown == 2 and [passed for _, passed, _, _ in cases] == [True, False]


def test_reset_verdict_without_a_line_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_verdict("guard_clr_in_reset = 1\nunknown_outputs = 0\n")
    with pytest.raises(logic.BenchError):
        logic.reset_verdict("guard_clr_in_reset = 1\nbias_fast_in_reset = x\nunknown_outputs = 0\n")


def test_bias_wait_from_the_rtl():
    assert logic.bias_wait_us("  localparam int BIAS_CYCLES = 50;\n") == pytest.approx(1.0)
    assert logic.bias_wait_us("  localparam int BIAS_CYCLES = 120;\n") == pytest.approx(2.4)
    assert logic.bias_wait_us() > 0


def test_bias_wait_missing_or_doubled_fails():
    with pytest.raises(logic.BenchError):
        logic.bias_wait_us("  localparam int SETTLE_CYCLES = 8;\n")
    with pytest.raises(logic.BenchError):
        logic.bias_wait_us("  localparam int BIAS_CYCLES = 50;\n  localparam int BIAS_CYCLES = 60;\n")


def test_bottom_frequency_below_ground_reach(typical):
    # band 6 at N = 16: 420.5 MHz with vint at ground, and the pump pulses pull it lower still
    at_ground = params.ring_frequency(typical, params.isum(typical, 6, 0.0))[0]
    assert at_ground == pytest.approx(420.48e6, rel=1e-3)
    assert logic.bottom_frequency(typical, 16, 6) == pytest.approx(382.55e6, rel=2e-3)
    assert logic.bottom_frequency(typical, 16, 6) < at_ground < logic.vmid_frequency(typical, 6)


def test_retune_search_known_answers(typical):
    slow = params.load(logic.SETS["slow"])
    # 750 MHz lies inside the usable vint range of bands 5 and 6
    assert logic.retune_search(typical, 16, 15) == 0
    assert logic.retune_search(typical, 15, 16) == 0
    # band 6 reaches 500 MHz only with vint at 0.16 V, outside 0.4 to 1.3 V, but still holds it
    assert logic.retune_search(typical, 16, 10) == 2
    # on the slow set bands 0 and 1 hold at most 713 and 787 MHz, short of 800 MHz
    assert logic.retune_search(slow, 10, 16) == 1


def test_retune_cases_listed():
    listed = {case[0]: case for case in logic.cases() if case[0].startswith("retune_")}
    assert set(listed) == {"retune_16_to_15", "retune_11_to_10", "retune_16_to_10", "retune_15_to_16",
                           "retune_10_to_11", "retune_10_to_16", "retune_13_to_16"}
    assert listed["retune_10_to_16"][1] == "slow" and listed["retune_10_to_16"][2]["search_after"] == 1
    assert all(case[2]["scenario"] == "retune" for case in listed.values())


def result(name, passed):
    return name, passed, [f"  {name}: detail"], 1.0


def test_summary_counts_a_listed_miss_apart_from_failures():
    listed = {"known": "reason"}
    lines = logic.summary([result("known", False), result("other", True)], 0, listed)
    assert "failures = 0" in lines and "listed_misses = 1" in lines
    assert "case known: fail (1.0 s, listed miss: reason)" in lines
    assert "  known: detail" in lines


def test_summary_counts_an_unlisted_failure_in_either_order():
    listed = {"known": "reason"}
    for results in ([result("known", False), result("new", False)], [result("new", False), result("known", False)]):
        lines = logic.summary(results, 2, listed)
        assert "failures = 1" in lines and "listed_misses = 1" in lines and "unknown_outputs = 2" in lines
        assert "failed cases: new" in lines and "listed misses: known" in lines


def test_summary_names_a_listed_case_that_passes():
    lines = logic.summary([result("known", True)], 0, {"known": "reason"})
    assert "failures = 0" in lines and "listed_misses = 0" in lines
    assert "case known: pass (1.0 s, listed miss that now passes)" in lines


def test_listed_misses_are_cases_of_the_bench():
    names = {case[0] for case in logic.cases()}
    assert set(logic.LISTED_MISSES) <= names
