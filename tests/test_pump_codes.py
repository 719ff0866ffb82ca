import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))

import pump_codes  # noqa: E402
import pump_table  # noqa: E402


@pytest.fixture(scope="module")
def codes():
    return pump_codes.table()


def test_rtl_matches_design_point(codes):
    assert codes == pump_table.table()


def test_every_code_inside_range(codes):
    assert len(codes) == 7 * 16
    for ip, ii in codes.values():
        assert 1 <= ip <= 31
        assert 1 <= ii <= 31


def test_known_point(codes):
    # N = 16: extracted ring gain 1.518 MHz/uA at 800 MHz and K_P/2pi 1.6 MHz, so I_P 46.1 uA (code 23
    # of 2.02 uA), and at band 5 g_mi 205.6 uA/V with zeta 1.2 gives I_I 18.3 uA (code 9 of 2.04 uA)
    assert codes[16, 5] == (23, 9)
    assert codes[10, 0] == (10, 7)


def test_codes_follow_n_and_band(codes):
    for band in range(16):
        assert codes[16, band][0] > codes[10, band][0]
        assert codes[16, band][0] == codes[16, 0][0]
    assert codes[16, 0][1] > codes[16, 15][1]


def test_committed_table_is_current():
    run = subprocess.run([sys.executable, str(ROOT / "rtl" / "pump_table.py"), "--check"])
    assert run.returncode == 0


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pump_codes.table(rtl=tmp_path / "nothing.sv")


def test_broken_rtl_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module catwalk_pump_table (input logic [4:0] n_div\n")
    with pytest.raises(subprocess.CalledProcessError):
        pump_codes.table(rtl=broken)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        pump_codes.parse("code 16 5 x 6\n")
    with pytest.raises(ValueError):
        pump_codes.parse("code 16 5 13 6\n")
