import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_start  # noqa: E402
from measure import MeasureError  # noqa: E402

CONTROL = """
  localparam int BIAS_CYCLES = 50;
  localparam int GUARD_CLEAR_CYCLES = 4;
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 64;
"""


def test_controller_timing():
    # 51 cycles to the end of the wait, ten more to the first count, then 64 counted
    wait_end, window_open, window_close = bias_start.controller_timing(CONTROL)
    assert wait_end == pytest.approx(1.02e-6)
    assert window_open == pytest.approx(1.22e-6)
    assert window_close == pytest.approx(2.5e-6)
    wait_end, _, _ = bias_start.controller_timing((ROOT / "rtl/catwalk_ctrl.sv").read_text())
    assert wait_end > 1e-6


def test_controller_timing_without_a_constant_fails():
    with pytest.raises(MeasureError):
        bias_start.controller_timing(CONTROL.replace("SETTLE_CYCLES", "SETTLE"))
    with pytest.raises(MeasureError):
        bias_start.controller_timing(CONTROL + "  localparam int BIAS_CYCLES = 60;\n")


def ramp():
    # 0 to 100 uA over 1 us, then flat
    time = numpy.linspace(0, 2e-6, 201)
    return time, 100e-6 * numpy.minimum(time / 1e-6, 1.0)


def test_error_known_answer():
    time, current = ramp()
    assert bias_start.error_pct(time, current, 100e-6, 0.98e-6) == pytest.approx(2.0)
    assert bias_start.error_pct(time, current, 100e-6, 1.5e-6) == pytest.approx(0.0, abs=1e-9)
    # a current above its final value, and a negative final value, read the same distance
    assert bias_start.error_pct(time, 200e-6 - current, 100e-6, 0.98e-6) == pytest.approx(2.0)
    assert bias_start.error_pct(time, -current, -100e-6, 0.98e-6) == pytest.approx(2.0)


def test_worst_error_in_both_orders():
    time = numpy.linspace(0, 1e-6, 101)
    dip = 100e-6 - 3e-6 * numpy.exp(-((time - 0.3e-6) / 0.05e-6) ** 2)
    peak = 100e-6 + 1e-6 * numpy.exp(-((time - 0.7e-6) / 0.05e-6) ** 2)
    both = dip + peak - 100e-6
    assert bias_start.worst_error_pct(time, both, 100e-6, 0.1e-6, 0.9e-6) == pytest.approx(3.0, rel=1e-3)
    reversed_time = time[-1] - time[::-1]
    assert bias_start.worst_error_pct(reversed_time, both[::-1], 100e-6, 0.1e-6, 0.9e-6) == pytest.approx(3.0, rel=1e-3)
    # only the window counts
    assert bias_start.worst_error_pct(time, both, 100e-6, 0.5e-6, 0.9e-6) == pytest.approx(1.0, rel=1e-3)


def test_garbled_waveform_fails():
    time, current = ramp()
    with pytest.raises(MeasureError):
        bias_start.error_pct(time, current[:-1], 100e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        bias_start.error_pct(time, numpy.where(time > 1e-6, numpy.nan, current), 100e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        bias_start.error_pct(time[::-1], current, 100e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        bias_start.error_pct(time, current, 100e-6, 3e-6)
    with pytest.raises(MeasureError):
        bias_start.error_pct(time, current, 0.0, 0.5e-6)
    with pytest.raises(MeasureError):
        bias_start.worst_error_pct(time, current, 100e-6, 1.5e-6, 2.5e-6)


def test_printed_values():
    log = "Doing analysis\ni(v.xtail.vsense_ib) = 8.0524e-05\nv(isum) = 8.3e-01\n"
    assert bias_start.printed(log, ["i(v.xtail.vsense_ib)"]) == {"i(v.xtail.vsense_ib)": pytest.approx(80.524e-6)}


def test_missing_or_garbled_print_fails():
    with pytest.raises(MeasureError):
        bias_start.printed("v(isum) = 8.3e-01\n", ["i(v.xtail.vsense_ib)"])
    with pytest.raises(MeasureError):
        bias_start.printed("i(v.xtail.vsense_ib) = 1e-5\ni(v.xtail.vsense_ib) = 2e-5\n", ["i(v.xtail.vsense_ib)"])
    with pytest.raises(MeasureError):
        bias_start.printed("i(v.xtail.vsense_ib) = unknown\n", ["i(v.xtail.vsense_ib)"])


def test_tail_of_the_chain():
    text = bias_start.tail_subcircuit((ROOT / "top/catwalk_chain.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_start_tail " + " ".join(bias_start.TAIL_PORTS) + " isum_ring"
    assert not any(line.split()[-1] in ("ring", "d2c") for line in lines[1:-1])
    for name in ("ib", "ip", "ii"):
        assert f"vsense_{name} isum_{name} isum 0" in lines
    assert "vsense isum isum_ring 0" in lines


def test_a_chain_the_tail_does_not_fit_fails():
    chain = (ROOT / "top/catwalk_chain.spice").read_text()
    with pytest.raises(MeasureError):
        bias_start.tail_subcircuit(chain.replace("catwalk_chain", "other_chain"))
    with pytest.raises(MeasureError):
        bias_start.tail_subcircuit("\n".join(line for line in chain.splitlines() if not line.startswith("xband_dac")))
    with pytest.raises(MeasureError):
        bias_start.tail_subcircuit(chain.replace("iq_vti isum vtoi_int", "iq_vti isum isum vtoi_int"))
