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
    assert logic.vmid_frequency(typical, 5) == pytest.approx(762.5e6, rel=1e-3)
    assert logic.vmid_frequency(typical, 15) == pytest.approx(1212.1e6, rel=1e-3)


def test_scale_puts_target_between_bands(typical):
    # 800 MHz on band 5 (762.5 MHz) needs the ring sped up by 800/762.5
    assert logic.scale_for(typical, 16, 5.0) == pytest.approx(800 / 762.5, rel=1e-3)
    for position in (-0.4, 0.0, 7.8, 12.3, 15.4):
        scale = logic.scale_for(typical, 16, position)
        assert logic.band_position(typical, 16 * logic.F_REF / scale) == pytest.approx(position, abs=1e-9)


def test_band_position_orders_frequencies(typical):
    assert logic.band_position(typical, 400e6) < 0
    assert 0 < logic.band_position(typical, 500e6) < 1
    assert 6 < logic.band_position(typical, 830e6) < 7
    assert logic.band_position(typical, 1300e6) > 15


def test_bands_around():
    assert logic.bands_around(7.8) == (7, 8)
    assert logic.bands_around(-0.4) == (0, 0)
    assert logic.bands_around(15.4) == (15, 15)


def test_top_frequency_above_vmid(typical):
    assert logic.top_frequency(typical, 16, 15) > logic.vmid_frequency(typical, 15)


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
