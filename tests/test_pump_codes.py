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
    # N = 16: the ring takes 460.2 uA at 800 MHz with 1.415 MHz/uA, so K_P/2pi 1.6 MHz needs
    # I_P 49.2 uA, and band 8 reads 459.8 uA at vmid (code 24 of 2.04 uA). g_mi 248.7 uA/V with
    # zeta 1.2 gives I_I 16.0 uA (code 8 of 2.05 uA). N = 10, band 1: 267.9 uA with 1.715 MHz/uA,
    # and band 1 reads 263.9 uA, so I_P is 25.0 uA (code 12) and I_I 14.9 uA (code 7).
    assert codes[16, 8] == (24, 8)
    assert codes[10, 1] == (12, 7)


def test_codes_follow_n_and_band(codes):
    for n in range(10, 17):
        ip = [codes[n, band][0] for band in range(16)]
        assert all(later >= earlier for earlier, later in zip(ip, ip[1:])) and ip[15] > 2 * ip[0]
    for band in range(16):
        assert codes[16, band][0] >= codes[10, band][0]
    # a band that needs more current for the same frequency gets more pump current
    assert codes[16, 14][0] > codes[16, 10][0] > codes[16, 7][0]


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
