import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def finish_text():
    return (CASES / "finish.rpt").read_text()


@pytest.fixture
def run_folder(tmp_path):
    """A finished run laid out as the flow leaves it, from the typed-in excerpts."""
    for name, case in ((flow_report.FINISH_REPORT, "finish.rpt"), (flow_report.ROUTE_LOG, "route.log"),
                       (flow_report.DRC_REPORT, "route_drc.rpt"), (flow_report.POWER_REPORT, "power.rpt")):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def swap_paths(text, title):
    """The same report with the paths of one section in reverse order."""
    body = flow_report.section(text, title)
    paths = body.split("Startpoint: ")
    reversed_body = paths[0] + "".join("Startpoint: " + path for path in reversed(paths[1:]))
    return text.replace(body, reversed_body)


# Slack

def test_setup_and_hold_known_answer():
    text = finish_text()
    assert flow_report.worst_slack(text, "max") == pytest.approx(0.41)
    # the slow corner's hold path of clk_ref is the worst, below the fast corner's 0.09
    assert flow_report.worst_slack(text, "min") == pytest.approx(0.04)


def test_worst_slack_in_both_orders():
    for title, delay, answer in (("finish report_checks -path_delay max", "max", 0.41),
                                 ("finish report_checks -path_delay min", "min", 0.04)):
        swapped = swap_paths(finish_text(), title)
        assert swapped != finish_text()
        assert flow_report.worst_slack(swapped, delay) == pytest.approx(answer)


def test_negative_slack_keeps_its_sign():
    text = finish_text().replace("0.41   slack (MET)", "-0.41   slack (VIOLATED)")
    assert flow_report.worst_slack(text, "max") == pytest.approx(-0.41)


def test_unconstrained_section_is_not_read():
    # the -unconstrained section of the case holds a -1.00 path
    assert flow_report.worst_slack(finish_text(), "max") > 0


@pytest.mark.parametrize("old, new", [
    ("0.41   slack (MET)", "0.41   slack"),
    ("0.41   slack (MET)", "0.41   slack (VIOLATED)"),
    ("0.09   slack (MET)", "O.09   slack (MET)"),
    ("Corner: fast", "Corner: typical"),
    ("Corner: slow\n\nFanout", "\nFanout"),
    ("finish report_checks -path_delay min\n", "finish report_checks\n"),
])
def test_garbled_report_fails(old, new):
    text = finish_text()
    assert old in text
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text.replace(old, new, 1), "min")
        flow_report.worst_slack(text.replace(old, new, 1), "max")


def test_empty_section_fails():
    text = finish_text()
    body = flow_report.section(text, "finish report_checks -path_delay max")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text.replace(body, "\n"), "max")


# Routing

def test_violations_known_answer(run_folder):
    # the router's last count (2) and check_antennas' last count (1)
    assert flow_report.violations(run_folder) == 3


def test_clean_route(run_folder):
    log = run_folder / flow_report.ROUTE_LOG
    text = log.read_text().replace("Number of violations = 2.", "Number of violations = 0.")
    log.write_text(text.replace("Found 1 net violations", "Found 0 net violations"))
    (run_folder / flow_report.DRC_REPORT).write_text("")
    assert flow_report.violations(run_folder) == 0


def test_drc_report_must_agree_with_log(run_folder):
    (run_folder / flow_report.DRC_REPORT).write_text("")
    with pytest.raises(flow_report.ReportError):
        flow_report.violations(run_folder)


@pytest.mark.parametrize("old, new", [
    ("write_db /tmp/run/results/sky130hd/catwalk_ctrl/base/5_2_route.odb\n", ""),
    ("Design area", "[ERROR] Design has unrouted nets.\nDesign area"),
])
def test_route_log_that_cannot_be_read_fails(run_folder, old, new):
    log = run_folder / flow_report.ROUTE_LOG
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(flow_report.ReportError):
        flow_report.violations(run_folder)


@pytest.mark.parametrize("message", ["DRT-0199", "ANT-0002"])
def test_route_log_without_a_count_fails(run_folder, message):
    log = run_folder / flow_report.ROUTE_LOG
    log.write_text("\n".join(line for line in log.read_text().splitlines() if message not in line))
    with pytest.raises(flow_report.ReportError):
        flow_report.violations(run_folder)


# Power

def test_power_known_answer(run_folder):
    assert flow_report.logic_power_mw(run_folder, "reference") == pytest.approx(1.100006)
    assert flow_report.logic_power_mw(run_folder, "search") == pytest.approx(1.600006)


def test_power_parts_must_add_up(run_folder):
    report = run_folder / flow_report.POWER_REPORT
    report.write_text(report.read_text().replace("1.100006e-03 100.0%", "2.200012e-03 100.0%"))
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_power_mw(run_folder, "reference")


def test_power_of_another_stage_fails(run_folder):
    report = run_folder / flow_report.POWER_REPORT
    report.write_text(report.read_text().replace("design 6_final", "design 4_cts"))
    assert flow_report.logic_power_mw(run_folder, "search") == pytest.approx(1.600006)
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_power_mw(run_folder, "search", "6_final")
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(run_folder)


def test_power_without_design_line_fails(run_folder):
    report = run_folder / flow_report.POWER_REPORT
    report.write_text(report.read_text().replace("design 6_final\n", "", 1))
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_power_mw(run_folder, "reference")


def test_power_rate_missing_fails(run_folder):
    report = run_folder / flow_report.POWER_REPORT
    report.write_text(report.read_text().split("rate search")[0])
    assert flow_report.logic_power_mw(run_folder, "reference") == pytest.approx(1.100006)
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_power_mw(run_folder, "search")


def test_gates_in_lock_known_answer(run_folder):
    text = (run_folder / flow_report.POWER_REPORT).read_text()
    block = text.split("rate search")[0]
    assert flow_report.gates_in_lock(block) == {"search_gate": (54, 0), "sequence_gate": (39, 1)}
    assert flow_report.gates_in_lock(text.split("rate search")[1]) == {}


def test_lock_figure_without_gates_fails(run_folder):
    report = run_folder / flow_report.POWER_REPORT
    text = report.read_text()
    report.write_text("".join(line for line in text.splitlines(True) if not line.startswith("gate ")))
    assert flow_report.logic_power_mw(run_folder, "search") == pytest.approx(1.600006)
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_power_mw(run_folder, "reference")


def test_gates_under_the_search_rate_fail(run_folder):
    report = run_folder / flow_report.POWER_REPORT
    report.write_text(report.read_text().replace("rate search\ndesign 6_final\n",
                                                 "rate search\ndesign 6_final\ngate code_gate 8 registers, 0 edges a window\n"))
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_power_mw(run_folder, "search")


@pytest.mark.parametrize("old, new", [
    ("0 edges a window", "x edges a window"),
    ("gate search_gate 54 registers", "gate search_gate 0 registers"),
    ("gate sequence_gate", "gate search_gate"),
    ("54 registers, 0 edges a window", "54 registers"),
])
def test_garbled_gate_line_fails(run_folder, old, new):
    report = run_folder / flow_report.POWER_REPORT
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new, 1))
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_power_mw(run_folder, "reference")


# Missing files

@pytest.mark.parametrize("name", [flow_report.FINISH_REPORT, flow_report.ROUTE_LOG, flow_report.DRC_REPORT,
                                  flow_report.POWER_REPORT])
def test_missing_report_fails(run_folder, name):
    (run_folder / name).unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(run_folder)


def test_figures_of_a_whole_run(run_folder):
    values = flow_report.figures(run_folder)
    assert values == pytest.approx({"setup_slack_ns": 0.41, "hold_slack_ns": 0.04, "violations": 3,
                                    "power_reference_mw": 1.100006, "power_search_mw": 1.600006})
