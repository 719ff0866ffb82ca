import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import targets  # noqa: E402

GOALS = ["loop", "hold", "rnm", "budget", "datasheet"]
BAD = [("CORNER=nokit", "CORNER=nokit"), ("TEMP=126", "TEMP=126"), ("TEMP=-41", "TEMP=-41"), ("TEMP=hot", "TEMP=hot"),
       ("N=17", "N=17"), ("N=9", "N=9"), ("N=1e1", "N=1e1")]


def files(folder):
    return sorted((path.relative_to(folder), path.stat().st_mtime_ns) for path in folder.rglob("*"))


@pytest.mark.parametrize("goal", GOALS)
@pytest.mark.parametrize("setting,named", BAD)
def test_bad_value_stops_make_before_anything_is_written(project, goal, setting, named):
    before = files(project)
    done = subprocess.run(["make", "-C", str(project), goal, setting], capture_output=True, text=True)
    assert done.returncode != 0
    message = [line for line in done.stderr.splitlines() if line.strip()]
    assert len(message) == 1 and named in message[0] and f"make {goal}" in message[0]
    assert files(project) == before


def test_good_values_reach_the_recipe(project):
    done = subprocess.run(["make", "-n", "-C", str(project), "hold", "CORNER=ff", "TEMP=125"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "holdover --corner ff --at temp=125" in done.stdout


@pytest.mark.parametrize("corner,temp,n_div", [("tt", "", "16"), ("ss", "-40", "10"), ("ff", "125", "16"), ("tt", "125.0", "13"),
                                               ("ss", "-40.0", "10")])
def test_check_passes_the_ranges_ends(corner, temp, n_div):
    targets.check(corner, temp, n_div)


@pytest.mark.parametrize("corner,temp,n_div,named", [("nokit", "", "16", "CORNER"), ("TT", "", "16", "CORNER"), ("tt", "125.1", "16", "TEMP"),
                                                     ("tt", "-40.1", "16", "TEMP"), ("tt", "nan", "16", "TEMP"), ("tt", "", "", "N"),
                                                     ("tt", "", "16.0", "N"), ("tt", "", "-16", "N")])
def test_check_refuses(corner, temp, n_div, named):
    with pytest.raises(targets.TargetError, match=f"^{named}="):
        targets.check(corner, temp, n_div)


def test_corners_come_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "slow"\n[[corner]]\nname = "fast"\n')
    assert targets.corners(limits) == ["slow", "fast"]
    targets.check("fast", "", "16", limits)
    with pytest.raises(targets.TargetError):
        targets.check("tt", "", "16", limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(targets.TargetError):
        targets.corners(limits)


HOLD = """vmid_v = 0.89
band_800 = 6
band_500 = 2
""" + "".join(f"""f_{target}_{point}_mhz = {100 * index + 500}
gain_{target}_{point}_mhz_per_v = 300
drift_{target}_{point}_ppm_per_us = {-index - 1}
plain_drift_{target}_{point}_ppm_per_us = {-10 * index - 10}
""" for index, (point, target) in enumerate((p, t) for p in ("low", "vmid", "high") for t in ("800", "500"))) + """drift_ppm_per_us = 6.0000
plain_drift_ppm_per_us = 60.0000
"""


def test_hold_summary_prints_both_pumps():
    text = targets.hold_summary(HOLD)
    assert "low-leakage pump 6.000 ppm/us, plainly gated pump 60.000 ppm/us" in text
    assert text.count("\n") == 8
    assert "   1.3 V     2  1000.00       300.0              -6.000       -60.000" in text


def test_hold_summary_refuses_a_missing_figure():
    with pytest.raises(targets.TargetError, match="plain_drift_ppm_per_us"):
        targets.hold_summary(HOLD.replace("plain_drift_ppm_per_us = 60.0000\n", ""))
    with pytest.raises(targets.TargetError, match="800_vmid"):
        targets.hold_summary(HOLD.replace("gain_800_vmid_mhz_per_v = 300\n", ""))


MODEL = """* N = 10: band 2, ip_code 10, ii_code 5; lock times 11.28 us
peaking_db = 0.936
bandwidth_mhz = 2.485
lock_time_us = 11.440
* N = 11: band 3, ip_code 12, ii_code 6; lock times 10.46 us
* N = 11: no lock by 25 us in the first run, so the tones were not measured
lock_time_us = 25.000
jitter_ps = 21.242
"""


def test_rnm_summary_keeps_each_figure_with_its_n():
    lines = targets.rnm_summary(MODEL).splitlines()
    assert lines[2].split() == ["10", "2", "10", "5", "0.936", "2.485", "11.44"]
    assert lines[3].split() == ["11", "3", "12", "6", "none", "none", "25.00"]
    assert "21.24 ps" in lines[4] and "estimate" in lines[4]


def test_rnm_summary_refuses_figures_without_n():
    with pytest.raises(targets.TargetError):
        targets.rnm_summary("peaking_db = 1.0\nlock_time_us = 3\n")
    with pytest.raises(targets.TargetError):
        targets.rnm_summary("nothing here\n")


def test_budget_summary_needs_both_tables():
    text = "* Random jitter at the ring output\n* a | b\n* ngspice power: 12.0 s\njitter_ps = 21.2\n* Power by block\npower_mw = 9.5\n"
    assert targets.budget_summary(text).splitlines() == ["Random jitter at the ring output", "a | b", "Power by block"]
    with pytest.raises(targets.TargetError, match="power_mw"):
        targets.budget_summary(text.replace("power_mw = 9.5\n", ""))


def test_command_log_needs_exactly_one(tmp_path):
    with pytest.raises(targets.TargetError):
        targets.command_log(tmp_path)
    (tmp_path / "spec/holdover/ff").mkdir(parents=True)
    (tmp_path / "spec/holdover/ff/command.log").write_text("x = 1\n")
    assert targets.command_log(tmp_path) == ("ff", "x = 1\n")


# loop sweep

def fake_loop(outcomes, running):
    """A stand-in for make loop: writes the run's command.log from outcomes and returns its status."""
    import threading
    import time
    lock = threading.Lock()

    def runner(root, corner, temp, n_div, log):
        with lock:
            running["now"] += 1
            running["most"] = max(running["most"], running["now"])
        time.sleep(0.05)
        status, text, reason = outcomes[(corner, temp, n_div)]
        if text is not None:
            folder = targets.loop_folder(root, corner, temp, n_div) / "spec/loop" / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "command.log").write_text(text)
        log.write_text(f"signoff sim ...\n{reason}\nmake: *** [Makefile:80: loop] Error 1\n" if status else
                       "row lock, met on the schematic: 56 ps (at most 100) at tt\n")
        with lock:
            running["now"] -= 1
        return status
    return runner


def test_sweep_runs_every_case_and_tables_failures_too(tmp_path):
    outcomes = {
        ("tt", "27", "16"): (0, "lock_error_ps = 56.14\nsettle_us = 0.842\npower_mw = 10.702\ncpu_minutes = 6.5\n", ""),
        ("ss", "-40", "10"): (1, "lock_error_ps = 61.5\npower_mw = 8.3\n", "loop: the phase error had not settled"),
        ("ff", "125", "16"): (1, None, "row lock, not measured: at ff, the command of bench loop exited with 1: "
                                       "loop: the ring gave 2 edges in window 16; see command.log"),
        ("tt", "125", "10"): (1, "lock_error_ps = 120.5\n", "row lock, missed: 120.5 ps (at most 100) at tt\n"
                                                            "row spur, met on the schematic: -60 dBc"),
    }
    running = {"now": 0, "most": 0}
    runs = list(outcomes)
    statuses = targets.run_sweep(tmp_path, runs, jobs=2, runner=fake_loop(outcomes, running))
    assert statuses == [0, 1, 1, 1] and running["most"] == 2
    rows = [targets.sweep_row(tmp_path, *run, status) for run, status in zip(runs, statuses)]
    lines = targets.sweep_table(rows).splitlines()
    assert lines[0].startswith("| Corner | Temperature (C) | N | Exit status | Lock error (ps) | Settle time (us) | Power (mW)")
    assert lines[2] == "| tt | 27 | 16 | 0 | 56.14 | 0.842 | 10.702 | 6.5 |  |"
    assert lines[3] == "| ss | -40 | 10 | 1 | 61.50 |  | 8.300 |  | loop: the phase error had not settled |"
    assert lines[4] == "| ff | 125 | 16 | 1 |  |  |  |  | loop: the ring gave 2 edges in window 16 |"
    assert lines[5] == "| tt | 125 | 10 | 1 | 120.50 |  |  |  | row lock, missed: 120.5 ps (at most 100) at tt |"


def test_sweep_refuses_a_bad_case_before_running_any(tmp_path):
    ran = []
    with pytest.raises(targets.TargetError, match="N=17"):
        targets.run_sweep(tmp_path, [("tt", "27", "16"), ("tt", "27", "17")], runner=lambda *call: ran.append(call) or 0)
    assert ran == []


def test_sweep_target_names_every_case(project):
    done = subprocess.run(["make", "-n", "-C", str(project), "loop-sweep"], capture_output=True, text=True)
    assert "--corners 'tt ss ff' --temps '-40 27 125' --n '10 13 16'" in done.stdout
    assert "--jobs '6'" in done.stdout


# rows at one corner

LIMITS_ROWS = """[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12
corners = ["tt"]
about = "rms jitter"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 9
corners = ["tt"]
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 18

[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 2
about = "closed-loop peaking"

[[spec]]
name = "holdover"
figure = "holdover.drift_ppm_per_us"
max = 30
corners = ["ss", "ff"]
at = {temp = 125}
"""

OWN_ROWS = """include = "signoff/limits.toml"

[[spec]]
name = "own"
figure = "model.lock_time_us"
max = 20
"""


@pytest.fixture
def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/limits.toml").write_text(LIMITS_ROWS)
    (tmp_path / "signoff/catwalk.toml").write_text(OWN_ROWS)
    return tmp_path / "signoff/catwalk.toml"


def write_table(folder, statuses, names=None):
    """spec/table.md as signoff sim writes it, one row a status."""
    names = names or ["rms jitter", "jitter_stretch", "closed-loop peaking", "own"]
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {name} | at most 1 |  | ps |  |  |  | {status} |" for name, status in zip(names, statuses)]
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec/table.md").write_text("\n".join(lines) + "\n")


def test_rows_of_a_bench_come_in_signoff_order(config):
    assert [row["name"] for row in targets.bench_rows("model", config)] == ["jitter", "jitter_stretch", "peaking", "own"]
    assert [row["name"] for row in targets.bench_rows("loop", config)] == ["power"]
    assert targets.bench_rows("budget", config) == []


def test_a_row_at_tt_alone_does_not_apply_at_ss(config):
    jitter, _, peaking, _ = targets.bench_rows("model", config)
    assert targets.applies(jitter, "tt") and not targets.applies(jitter, "ss") and not targets.applies(jitter, "ff")
    assert all(targets.applies(peaking, corner) for corner in ("tt", "ss", "ff"))


def test_a_row_at_125_c_applies_only_there(config):
    holdover = targets.bench_rows("holdover", config)[0]
    assert targets.applies(holdover, "ss", "125") and targets.applies(holdover, "ff", "125.0")
    assert targets.applies(holdover, "ss", "")
    assert not targets.applies(holdover, "ss", "27") and not targets.applies(holdover, "tt", "125")


def test_ss_passes_with_the_tt_row_unmeasured(config, tmp_path):
    write_table(tmp_path, ["not measured", "not measured (stretch)", "met on the schematic", "met on the schematic"])
    lines, passed = targets.rows_verdict(tmp_path, "model", "ss", sim_status=1, config=config)
    assert passed
    assert "  jitter: does not apply here (set at tt); signoff sim reads it as not measured" in lines.splitlines()
    assert lines.splitlines()[-1] == "every row that applies at ss is met"


def test_the_same_table_fails_at_tt(config, tmp_path):
    write_table(tmp_path, ["not measured", "not measured (stretch)", "met on the schematic", "met on the schematic"])
    lines, passed = targets.rows_verdict(tmp_path, "model", "tt", sim_status=1, config=config)
    assert not passed and lines.splitlines()[-1] == "row jitter, not measured at tt"


def test_a_missed_row_fails_where_it_applies(config, tmp_path):
    write_table(tmp_path, ["missed", "missed (stretch)", "met on the schematic", "met on the schematic"])
    assert not targets.rows_verdict(tmp_path, "model", "tt", sim_status=1, config=config)[1]
    write_table(tmp_path, ["met on the schematic", "missed (stretch)", "missed", "not measured"])
    lines, passed = targets.rows_verdict(tmp_path, "model", "ss", sim_status=1, config=config)
    assert not passed and lines.splitlines()[-1] == "rows peaking, own, not met at ss"


def test_a_missed_stretch_row_gates_nothing(config, tmp_path):
    write_table(tmp_path, ["met on the schematic", "missed (stretch)", "met on the schematic", "met on the schematic"])
    lines, passed = targets.rows_verdict(tmp_path, "model", "tt", sim_status=1, config=config)
    assert passed and "  jitter_stretch: stretch, missed (stretch)" in lines.splitlines()


def test_a_failed_sim_with_every_row_met_fails(config, tmp_path):
    write_table(tmp_path, ["met on the schematic", "met (stretch)", "met on the schematic", "met on the schematic"])
    assert targets.rows_verdict(tmp_path, "model", "tt", sim_status=0, config=config)[1]
    lines, passed = targets.rows_verdict(tmp_path, "model", "tt", sim_status=1, config=config)
    assert not passed and "signoff sim exited 1" in lines
    assert not targets.rows_verdict(tmp_path, "budget", "tt", sim_status=2, config=config)[1]
    assert targets.rows_verdict(tmp_path, "budget", "tt", sim_status=0, config=config)[1]


def test_a_missing_or_garbled_table_fails(config, tmp_path):
    with pytest.raises(targets.TargetError, match="no .*table.md"):
        targets.rows_verdict(tmp_path, "model", "ss", config=config)
    write_table(tmp_path, ["met", "met", "met"])
    with pytest.raises(targets.TargetError, match="3 rows, against 4"):
        targets.rows_verdict(tmp_path, "model", "ss", config=config)
    write_table(tmp_path, ["met"] * 4, names=["closed-loop peaking", "jitter_stretch", "rms jitter", "own"])
    with pytest.raises(targets.TargetError, match="not the configuration's row jitter"):
        targets.rows_verdict(tmp_path, "model", "ss", config=config)
    (tmp_path / "spec/table.md").write_text("| Row | Status |\n|---|---|\n| rms jitter | met |\n")
    with pytest.raises(targets.TargetError, match="columns"):
        targets.rows_verdict(tmp_path, "model", "ss", config=config)


def test_a_pipe_inside_a_row_is_read_as_signoff_writes_it(config, tmp_path):
    write_table(tmp_path, ["met"] * 4, names=[r"rms \|jitter\|", "jitter_stretch", "closed-loop peaking", "own"])
    rows = targets.bench_rows("model", config)
    rows[0] = {**rows[0], "about": "rms |jitter|"}
    assert targets.table_statuses(tmp_path, rows)["jitter"] == "met"
    write_table(tmp_path, ["met"] * 4, names=["rms |jitter|", "jitter_stretch", "closed-loop peaking", "own"])
    with pytest.raises(targets.TargetError, match="4 rows, against 4"):
        targets.table_statuses(tmp_path, rows)


def model_run(folder, corner, statuses):
    """A model bench run folder against the project's own configuration and limits."""
    (folder / f"spec/model/{corner}").mkdir(parents=True)
    (folder / f"spec/model/{corner}/command.log").write_text(MODEL)
    write_table(folder, statuses, names=[row.get("about", row["name"]) for row in targets.bench_rows("model")])


def make_rnm_judges(folder, *extra):
    return subprocess.run([sys.executable, str(ROOT / "benches/targets.py"), "rnm", str(folder), *extra],
                          capture_output=True, text=True)


def test_make_rnm_at_ss_exits_0_on_the_project_limits(tmp_path):
    names = [row["name"] for row in targets.bench_rows("model")]
    assert names[:2] == ["jitter", "jitter_stretch"]
    model_run(tmp_path, "ss", ["not measured", "not measured (stretch)"] + ["met on the schematic"] * (len(names) - 2))
    done = make_rnm_judges(tmp_path, "--corner", "ss", "--sim-status", "1")
    assert done.returncode == 0, done.stdout
    assert "jitter: does not apply here (set at tt)" in done.stdout and "21.24 ps" in done.stdout


def test_make_rnm_at_tt_fails_on_the_same_run(tmp_path):
    names = [row["name"] for row in targets.bench_rows("model")]
    model_run(tmp_path / "tt", "tt", ["not measured", "not measured (stretch)"] + ["met on the schematic"] * (len(names) - 2))
    done = make_rnm_judges(tmp_path / "tt", "--sim-status", "1")
    assert done.returncode == 1 and "row jitter, not measured at tt" in done.stdout
    model_run(tmp_path / "missed", "tt", ["missed", "met (stretch)"] + ["met on the schematic"] * (len(names) - 2))
    assert make_rnm_judges(tmp_path / "missed", "--sim-status", "1").returncode == 1


def test_make_rnm_refuses_a_run_of_another_corner(tmp_path):
    names = [row["name"] for row in targets.bench_rows("model")]
    model_run(tmp_path, "ss", ["met on the schematic"] * len(names))
    done = make_rnm_judges(tmp_path, "--corner", "ff")
    assert done.returncode == 1 and "not at ff" in done.stdout


def test_judged_targets_pass_sims_status_on(project):
    for goal in ("loop", "hold", "rnm", "budget"):
        lines = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(project), goal, "CORNER=ss"],
                               capture_output=True, text=True).stdout
        recipe = " ".join(line.rstrip("\\").strip() for line in lines.splitlines()[-2:])
        assert re.search(r"signoff sim signoff/catwalk.toml \w+ --corner ss .*; python3 benches/targets.py "
                         rf"{goal} \S+ --corner 'ss' --temp '' --sim-status \$\?$", recipe), recipe
