import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import fitted  # noqa: E402
import measure  # noqa: E402

RING = """.subckt ring vdd vss isum outp outn
X1 isum isum vss vss diode_model w=8 l=1
X2 x1_tailp isum vss vss diode_model w=8 l=1
X3 vss isum x1_tailn vss diode_model w=8 l=1
X4 vdd stage1p outp vdd other_model w=5.5 l=0.2
X5 vss isum isum vss diode_model w=8 l=1
C1 isum vss 2f
C2 stage1p isum 0.5f
C3 outp outn 1f
.ends
"""


def test_isum_load_keeps_devices_gated_by_isum():
    lines = fitted.isum_load(RING)
    assert "X1 diode isum vss vss diode_model w=8 l=1" in lines
    assert "X2 vdd isum vss vss diode_model w=8 l=1" in lines
    assert "X3 vss isum vdd vss diode_model w=8 l=1" in lines
    assert "X5 vss isum diode vss diode_model w=8 l=1" in lines
    assert not any(line.startswith("X4") for line in lines)
    assert "C1 isum vss 2f" in lines and "C2 isum vss 0.5f" in lines
    assert not any(line.startswith("C3") for line in lines)


DEGENERATED = """.subckt ring vdd vss isum outp outn
X0 degen isum isum vss diode_model w=10 l=1
X1 isum isum degen vss diode_model w=10
+ l=1
X2 x1_tailn isum x1_sourcen vss diode_model w=10 l=1
X3 x1_sourcep isum x1_tailp vss diode_model w=10 l=1
X4 degen vss vss sky130_fd_pr__res_high_po_1p41 l=1.4
X5 vss x1_sourcen vss sky130_fd_pr__res_high_po_1p41 l=1.4
R6 x1_sourcep vss 600
X7 stage1p vss vss sky130_fd_pr__res_high_po_1p41 l=1.4
X8 outp stage1p vdd vdd other_model w=5.5 l=0.2
.ends ring
"""


def test_isum_load_keeps_degeneration_on_either_terminal():
    lines = fitted.isum_load(DEGENERATED)
    assert "X0 degen isum diode vss diode_model w=10 l=1" in lines
    assert "X1 diode isum degen vss diode_model w=10 l=1" in lines
    assert "X2 vdd isum x1_sourcen vss diode_model w=10 l=1" in lines
    assert "X3 x1_sourcep isum vdd vss diode_model w=10 l=1" in lines
    assert "X4 degen vss vss sky130_fd_pr__res_high_po_1p41 l=1.4" in lines
    assert "X5 vss x1_sourcen vss sky130_fd_pr__res_high_po_1p41 l=1.4" in lines
    assert "R6 x1_sourcep vss 600" in lines
    assert not any(line.startswith(("X7", "X8")) for line in lines)


def test_isum_load_without_a_diode_fails():
    with pytest.raises(fitted.FitError):
        fitted.isum_load(RING.replace("X1 isum isum", "X1 other isum").replace("X5 vss isum isum", "X5 vss isum other"))


def test_rate_table_known_points_and_extension():
    pairs = fitted.rate_table([100e-6, 200e-6], [400e6, 800e6], 1.0, 16)
    assert [value for pair in pairs for value in pair] == pytest.approx([50, 12.5, 100, 25, 200, 50, 400, 100])
    doubled = fitted.rate_table([100e-6, 200e-6], [400e6, 800e6], 2.0, 16)
    assert [megahertz for _, megahertz in doubled] == pytest.approx([25, 50, 100, 200])
    # never below 1 MHz before the division by N
    steep = fitted.rate_table([100e-6, 200e-6], [100e6, 800e6], 1.0, 10)
    assert steep[0][1] == pytest.approx(0.1)


@pytest.mark.parametrize("current, hertz, scale, n_div", [
    ([200e-6, 100e-6], [400e6, 800e6], 1.0, 16),
    ([100e-6], [400e6], 1.0, 16),
    ([100e-6, 200e-6], [400e6], 1.0, 16),
    ([100e-6, 200e-6], [400e6, float("nan")], 1.0, 16),
    ([100e-6, 200e-6], [400e6, 800e6], 0.0, 16),
    ([100e-6, 200e-6], [400e6, 800e6], 1.0, 0),
])
def test_rate_table_refuses_bad_input(current, hertz, scale, n_div):
    with pytest.raises(fitted.FitError):
        fitted.rate_table(current, hertz, scale, n_div)


def test_subcircuit_missing_fails():
    assert fitted.subcircuit(RING, "ring").startswith(".subckt ring")
    with pytest.raises(fitted.FitError):
        fitted.subcircuit(RING, "d2c")


def test_fitted_oscillator_runs_at_the_table_frequency_over_n(tmp_path):
    # 300 uA into isum: 600 MHz from the table, scaled by 1.1 and divided by 12 gives 55 MHz at clk
    parts = fitted.stand_ins(RING, [100e-6, 500e-6], [200e6, 1000e6], 1.1, 12, 1.8)
    deck = "\n".join([
        "* fitted oscillator at a fixed tail current",
        ".subckt diode_model d g s b w=1 l=1",
        "rdiode d s 2k",
        ".ends",
        ".subckt other_model d g s b w=1 l=1",
        ".ends",
        parts["ring"], parts["d2c"], parts["divider"],
        "vdd vdd 0 1.8",
        "itail 0 isum 300u",
        "xring vdd 0 isum outp outn ring",
        "xd2c vdd 0 outp outn clk d2c",
        "xdivider vdd 0 clk 0 0 0 0 0 div divider",
        ".ic v(xring.x)=1 v(xring.y)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "tran 100p 1u 0 100p",
        "wrdata clock.txt v(div)",
        "quit",
        ".endc",
        ".end", ""])
    (tmp_path / "clock.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = measure.distinct_times(measure.read_table(tmp_path / "clock.txt", ["time"]))
    hertz = measure.frequency(table["time"], table["v(div)"], 0.9, 0.2e-6, 1e-6)
    assert hertz == pytest.approx(55e6, rel=1e-3)
    assert numpy.max(table["v(div)"]) == pytest.approx(1.8, abs=0.01)
