import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402


LOG = """\
Circuit: * catwalk-spine d2c_duty
f_mhz               =  6.82330e+02
isum_ua_band00      =  2.172242e+02 from=  6.000000e-08 to=  1.000000e-07
i0_ua               =  7.022390e+01 at=  0.000000e+00
vvdd#branch                        -0.00095902
duty_pct = 47.787
duty_pct = 48.454
swing_mv = 5.3083e-06
rise1 = failed
"""


def test_figures_read_plain_window_and_repeated_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    found = crossings.figures(log)
    assert found["f_mhz"] == [pytest.approx(682.33)]
    assert found["isum_ua_band00"] == [pytest.approx(217.2242)]
    assert found["i0_ua"] == [pytest.approx(70.2239)]
    assert found["duty_pct"] == [pytest.approx(47.787), pytest.approx(48.454)]
    assert found["swing_mv"] == [pytest.approx(5.3083e-6)]


def test_figures_skip_branch_currents_and_failed_measures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    found = crossings.figures(log)
    assert "rise1" not in found
    assert not any("#" in name for name in found)


def test_figures_of_a_missing_log_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.figures(tmp_path / "missing.log")
