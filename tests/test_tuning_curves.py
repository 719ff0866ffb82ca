import importlib.util
import pathlib

import pytest

PLOT = pathlib.Path(__file__).resolve().parents[1] / "doc/plots/tuning_curves.py"
spec = importlib.util.spec_from_file_location("tuning_curves", PLOT)
tuning_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning_curves)


def table(rows):
    return "band,vint_v,f_mhz\n" + "\n".join(rows) + "\n"


def full_rows():
    return [f"{band},{vint},{500 + 40 * band + 100 * vint:.1f}" for band in range(16) for vint in (0.4, 0.85, 1.3)]


def test_reads_every_band_in_vint_order(tmp_path):
    rows = full_rows()
    rows[0], rows[2] = rows[2], rows[0]
    (tmp_path / "tuning_curves.csv").write_text(table(rows))
    curves = tuning_curves.read_curves(tmp_path / "tuning_curves.csv")
    volts, megahertz = curves[3]
    assert list(volts) == [0.4, 0.85, 1.3]
    assert list(megahertz) == pytest.approx([660.0, 705.0, 750.0])


@pytest.mark.parametrize("rows", [full_rows()[:-1], full_rows()[:5] + ["5,0.85,fast"] + full_rows()[6:]])
def test_missing_or_garbled_rows_fail(tmp_path, rows):
    (tmp_path / "tuning_curves.csv").write_text(table(rows))
    with pytest.raises(SystemExit):
        tuning_curves.read_curves(tmp_path / "tuning_curves.csv")


def test_missing_file_or_header_fails(tmp_path):
    with pytest.raises(SystemExit):
        tuning_curves.read_curves(tmp_path / "tuning_curves.csv")
    (tmp_path / "tuning_curves.csv").write_text("\n".join(full_rows()))
    with pytest.raises(SystemExit):
        tuning_curves.read_curves(tmp_path / "tuning_curves.csv")
