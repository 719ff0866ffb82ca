import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ngspice  # noqa: E402

DIVIDER = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
quit
.endc
.end
"""


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out2)",
    "doAnalyses: TRAN:  Timestep too small; time = 2.45955e-07, timestep = 6.25e-24",
    "tran simulation(s) aborted",
    "fatal: out of memory",
    "Error on line 12 or its substitute:",
    "Unable to open file cells.spice",
    "too many parameters for subcircuit type ring",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
])
def test_failed_runs_are_found(line):
    assert ngspice.failures(f"Circuit: deck\n{line}\nngspice-45 done\n") == [line]


def test_a_clean_log_has_no_failure():
    assert ngspice.failures("Circuit: deck\nv(out) = 7.500000e-01\nngspice-45 done\n") == []


def test_tolerated_lines_are_left_to_the_caller():
    log = "Error: measure  edge6  :  out of interval\nError: no such vector v(x)\n"
    assert ngspice.failures(log, tolerated=r"measure\s+edge\d") == ["Error: no such vector v(x)"]


def test_a_deck_runs_and_returns_its_log(tmp_path):
    text = ngspice.run(tmp_path, "divider", DIVIDER)
    value = float(text.split("v(out) = ")[1].split()[0])
    assert value == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider.log").is_file()


def test_a_deck_that_fails_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "broken", DIVIDER.replace("print v(out)", "print v(nowhere)"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "missing", ".include no_such_file.spice\n" + DIVIDER)
