import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import runner  # noqa: E402

PERIOD = runner.PERIOD


# settling

def errors_after(values_ps):
    times = PERIOD * numpy.arange(1, len(values_ps) + 1)
    return times, numpy.asarray(values_ps, float) * 1e-12


def test_settled_time_is_the_first_error_that_stays_inside():
    times, errors = errors_after([900, -400, 150, 60, -30] + [10] * 10)
    assert runner.settled_time(times, errors) == pytest.approx(4 * PERIOD)
    times, errors = errors_after([-900, 400, -150, -60, 30] + [-10] * 10)
    assert runner.settled_time(times, errors) == pytest.approx(4 * PERIOD)


def test_settled_time_waits_for_ten_cycles_inside():
    times, errors = errors_after([900, 400, 150] + [20] * 9)
    assert runner.settled_time(times, errors) is None
    times, errors = errors_after([900, 400, 150] + [20] * 10)
    assert runner.settled_time(times, errors) == pytest.approx(4 * PERIOD)


def test_settled_time_is_none_while_the_error_leaves_the_band():
    times, errors = errors_after([900] + [20] * 12 + [-120])
    assert runner.settled_time(times, errors) is None
    with pytest.raises(runner.measure.MeasureError):
        runner.settled_time([], [])


# divider flops held for the operating point

TOP = """.subckt catwalk_top vdd vss ref
+ band0 n1 n0 div
xdivider vdd vss clock n1 n0 div divider
.ends catwalk_top
"""

FLOPS = """.subckt flop vdd vss clk d q qb
XM1 q d vdd vdd pmos w=1 l=0.15
.ends flop
.subckt kit_flop CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB nmos w=1 l=0.15
.ends kit_flop
.subckt gate a b y
X0 y a b b nmos w=1
.ends gate
"""


def divider(body, codes="n[1] n[0]"):
    return FLOPS + f".subckt divider vdd vss clk {codes} out\n" + body + "\n.ends divider\n"


def test_divider_state_is_each_flop_output_in_either_port_order():
    cells = divider("x1 vdd vss clk first count0 count0_n flop\n"
                    "x2 clk count0 vss vss vdd vdd\n+ count1 kit_flop\n"
                    "x3 count0 count1 terminal gate")
    assert runner.divider_state_nodes(cells, TOP) == ["xtop.xdivider.count0", "xtop.xdivider.count1"]


def test_a_flop_driving_a_divider_port_takes_the_top_net():
    cells = divider("x1 vdd vss clk first out out_n flop")
    assert runner.divider_state_nodes(cells, TOP) == ["xtop.div"]


def test_a_stand_in_divider_holds_nothing():
    assert runner.divider_state_nodes(divider("bout out vss v = v(clk)"), TOP) == []


def test_missing_or_garbled_divider_fails():
    with pytest.raises(SystemExit):
        runner.divider_state_nodes(FLOPS, TOP)
    with pytest.raises(SystemExit):
        runner.divider_state_nodes(divider("x1 vdd vss clk first count0 flop"), TOP)
    with pytest.raises(SystemExit):
        runner.divider_state_nodes(divider("x1 vdd vss clk first count0 count0_n flop"), TOP.replace("xdivider", "* xdivider"))


def test_loop_deck_holds_the_divider_state_beside_vint():
    cells = divider("x1 vdd vss clk first count0 count0_n flop", codes="n[4] n[3] n[2] n[1] n[0]")
    body = runner.Bench(pathlib.Path("."), "", cells, 1.8, 16).loop_body(3, 0.8512, 1e-9, 1e-3, {"ip": 10, "ii": 5})
    assert ".ic v(xtop.vint)=0.8512 v(xtop.xdivider.count0)=0" in body.splitlines()


# a transient that pauses until it is done

class RcBench(runner.Bench):
    """Bench whose deck is a reference and a divider pulse, 1.5 ns apart, and nothing else."""

    def deck(self, name, body, vectors, control):
        return "\n".join([f"* {name}", "vreference reference 0 pulse(0 1.8 2n 100p 100p 9.9n 20n)",
                          "vdiv div 0 pulse(0 1.8 3.5n 100p 100p 9.9n 20n)", body, ".control", "set num_threads=1",
                          "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def pauses_until(tmp_path, done, body=""):
    bench = RcBench(tmp_path, "", "", 1.8, 16, step=50e-12)
    checks = [200e-9, 260e-9, 320e-9, 400e-9]
    return bench.simulate_until("paused", body, 400e-9, checks, done, ["v(reference)", "v(div)"])


def test_run_stops_at_the_first_pause_that_is_done(tmp_path):
    table, pauses = pauses_until(tmp_path, lambda table: table["time"][-1] > 250e-9)
    assert [time for time, _ in pauses] == pytest.approx([200e-9, 260e-9], abs=0.2e-9)
    assert table["time"][-1] == pytest.approx(260e-9, abs=0.2e-9)
    edges = runner.measure.crossings(table["time"], table["v(div)"], 0.9, "rise")
    assert len(edges) == 13 and numpy.all(numpy.diff(edges) == pytest.approx(PERIOD, rel=1e-6))


def test_run_that_is_never_done_ends_at_its_stop(tmp_path):
    table, pauses = pauses_until(tmp_path, lambda table: False)
    assert len(pauses) == 4
    assert table["time"][-1] == pytest.approx(400e-9, rel=1e-9)


def test_a_failing_run_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit):
        pauses_until(tmp_path, lambda table: False, body="xnothing reference div no_such_subcircuit")


def test_pause_reports_leave_the_log_and_real_failures_stay():
    log = """Note: Starting dynamic gmin stepping
10 : condition met: stop  when time > 1.51301e-06
doAnalyses: Too many iterations without convergence

tran simulation interrupted
@@done1
2 : condition met: stop  when time > 2.6e-07

doAnalyses: pause requested
simulation interrupted
"""
    assert runner.ngspice.failures(runner.without_pauses(log)) == []
    failed = log + "doAnalyses: TRAN:  Timestep too small; time = 1.6e-06\n"
    assert runner.ngspice.failures(runner.without_pauses(failed)) == ["doAnalyses: TRAN:  Timestep too small; time = 1.6e-06"]
    unpaused = "Initial Transient Solution\ndoAnalyses: Too many iterations without convergence\n"
    assert len(runner.ngspice.failures(runner.without_pauses(unpaused))) == 1
