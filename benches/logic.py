#!/usr/bin/env python3
"""Logic bench: catwalk_ctrl closed around the real-number model, and the reset test."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import pump_codes  # noqa: E402

try:
    import params
except ImportError:
    params = None

F_REF = 50e6
TARGET_COUNT = 64
VINT_TOP = 1.3
USABLE_VINT = (0.4, 1.3)
WORKERS = 2
CASE_SECONDS = 600

RTL = [ROOT / "rtl" / name for name in ("catwalk_ctrl.sv", "catwalk_pump_table.sv", "catwalk_clock_gate.sv")]
MODEL = ROOT / "model" / "catwalk_rnm.sv"
LOOP_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
SETS = {name: ROOT / "tests" / "cases" / f"logic_{name}.json" for name in ("typical", "fast", "slow")}

# Cases that fail today and stay in the bench. A listed case prints its verdict and is counted
# as listed_misses, not as failures; a listed case that passes is printed as such. Each one is
# an open row of signoff/pending.
LISTED_MISSES = {
    "ring_2pct_short_after_lock": "locks again with vint above its 1.3 V working range, as the model's "
                                  "vtoi_int stays linear to the supply (pending: logic_sets)",
}


class BenchError(RuntimeError):
    """A build or a simulation that did not run to its verdict."""


# Where a parameter set puts the bands

def vmid_frequency(parameters, band):
    return params.ring_frequency(parameters, params.isum(parameters, band, parameters["vmid_v"]))[0]


def top_frequency(parameters, n, band, vint=None):
    """Highest frequency that the loop holds without slip: vint at the rail (or at vint), and the
    proportional path at the offset that pump pulses just under the slip threshold give."""
    ip_code = pump_codes.table()[n, band][0]
    duty = parameters["slip_s"] * F_REF
    offset = duty * ip_code * parameters["cp_prop_up_a_per_lsb"] * parameters["r_p_ohm"]
    vint = parameters["vdd_v"] if vint is None else vint
    return params.ring_frequency(parameters, params.isum(parameters, band, vint, offset))[0]


def search_band(parameters, frequency):
    """The band that the search settles on: of the two bands around the target at vmid, the closer."""
    low, high = bands_around(band_position(parameters, frequency))
    return min((low, high), key=lambda band: abs(vmid_frequency(parameters, band) - frequency))


def short_after_lock(parameters, n, shortfall=0.02):
    """(band, ring_scale) that leave the band the loop locked on short of N f_ref by shortfall at the top
    of vint's working range, while band 15 still reads above the target at vmid for a new search."""
    target = n * F_REF
    band = search_band(parameters, target)
    scale = (1 - shortfall) * target / top_frequency(parameters, n, band, VINT_TOP)
    if band == 15 or scale * vmid_frequency(parameters, 15) <= target:
        raise BenchError(f"a ring {shortfall:.0%} short on band {band} leaves no higher band that reaches "
                         f"{target / 1e6:.0f} MHz (band 15 at {scale * vmid_frequency(parameters, 15) / 1e6:.1f} MHz)")
    return band, scale


def bottom_frequency(parameters, n, band):
    """Lowest frequency that the loop holds without slip: vint at ground, and the proportional path
    pulled down by pump pulses just under the slip threshold."""
    ip_code = pump_codes.table()[n, band][0]
    duty = parameters["slip_s"] * F_REF
    offset = duty * ip_code * parameters["cp_prop_dn_a_per_lsb"] * parameters["r_p_ohm"]
    return params.ring_frequency(parameters, params.isum(parameters, band, 0.0, -offset))[0]


def retune_search(parameters, n, n_after):
    """What a change of N from n to n_after while locked must lead to: 0 lock on the held band, when
    every band that the search can pick at n reaches the new target with vint inside its usable
    range, 1 a search, when none of them can hold it at all, and 2 either."""
    target = n_after * F_REF
    bands = set(bands_around(band_position(parameters, n * F_REF)))

    def usable(band):
        vint = params.vint_for(parameters, band, target)
        return vint is not None and USABLE_VINT[0] <= vint <= USABLE_VINT[1]

    def beyond(band):
        return not bottom_frequency(parameters, n_after, band) <= target <= top_frequency(parameters, n_after, band)

    if all(usable(band) for band in bands):
        return 0
    if all(beyond(band) for band in bands):
        return 1
    return 2


def band_position(parameters, frequency):
    """Band index, with a fraction, at which the bands at vmid read this frequency."""
    curve = [vmid_frequency(parameters, band) for band in range(16)]
    if frequency <= curve[0]:
        return (frequency - curve[0]) / (curve[1] - curve[0])
    for band in range(15):
        if frequency <= curve[band + 1]:
            return band + (frequency - curve[band]) / (curve[band + 1] - curve[band])
    return 15 + (frequency - curve[15]) / (curve[15] - curve[14])


def scale_for(parameters, n, position):
    """ring_scale that puts the target N f_ref at a band position (7.8 is 0.8 step above band 7)."""
    band = min(max(math.floor(position), 0), 14)
    low, high = vmid_frequency(parameters, band), vmid_frequency(parameters, band + 1)
    return n * F_REF / (low + (position - band) * (high - low))


def bias_wait_us(text=None):
    """catwalk_ctrl's bias wait in microseconds, from BIAS_CYCLES in the RTL."""
    text = RTL[0].read_text() if text is None else text
    found = re.findall(r"(?m)^\s*localparam\s+int\s+BIAS_CYCLES\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError(f"catwalk_ctrl: {len(found)} definitions of BIAS_CYCLES")
    return int(found[0]) * 1e6 / F_REF


def bands_around(position):
    return max(0, min(15, math.floor(position))), max(0, min(15, math.ceil(position)))


# Cases

def lock_case(name, parameter_set, n, position=None, **extra):
    parameters = params.load(SETS[parameter_set])
    if position is None:
        scale = 1.0
        position = band_position(parameters, n * F_REF)
    else:
        scale = scale_for(parameters, n, position)
    low, high = bands_around(position)
    settings = dict(scenario="lock", n=n, ring_scale=scale, band_low=low, band_high=high, run_us=30,
                    vint_low=0.4, vint_high=1.3)
    settings.update(extra)
    return name, parameter_set, settings


def cases():
    typical = params.load(SETS["typical"])
    listed = []

    # lock from reset
    for parameter_set in SETS:
        for n in (10, 13, 16):
            listed.append(lock_case(f"lock_{parameter_set}_n{n}", parameter_set, n))

    # targets at the ends of the band range
    listed.append(lock_case("band0_only", "typical", 16, position=-0.4))
    listed.append(lock_case("band15_only", "typical", 16, position=15.4))
    for parameter_set in SETS:
        parameters = params.load(SETS[parameter_set])
        count = TARGET_COUNT - 3
        scale = count / TARGET_COUNT * 16 * F_REF / vmid_frequency(parameters, 15)
        listed.append((f"beyond_band15_{parameter_set}", parameter_set,
                       dict(scenario="cal_fail", n=16, ring_scale=scale, run_us=40)))

    # acceptance between two bands
    listed.append(lock_case("odd_band_0p8_step", "typical", 16, position=7.8, band_low=8, band_high=8))
    listed.append(lock_case("fast_0p45_step", "fast", 16, position=4.45))

    # 0.3 count past the midpoint, at ten reference phases, so that some windows read the far band closer
    step_counts = TARGET_COUNT * (vmid_frequency(typical, 6) / vmid_frequency(typical, 5) - 1)
    name, parameter_set, settings = lock_case("midway_unlucky", "typical", 16, position=5.5 + 0.3 / step_counts,
                                              band_low=5, band_high=6)
    runs = [dict(settings, ref_start_ns=phase) for phase in range(0, 20, 2)]
    listed.append((name, parameter_set, runs, 5))

    # outages during the search, timed from the end of the bias wait
    slow = params.load(SETS["slow"])
    wait = bias_wait_us()
    low, high = bands_around(band_position(slow, 16 * F_REF))
    listed.append(("outage_2us_in_search", "slow",
                   dict(scenario="search_outage", n=16, outage_at_us=wait + 2.3, outage_edges=100, band_low=low,
                        band_high=high, run_us=40, lock_by_us=30)))
    listed.append(lock_case("outage_25_edges_band8", "typical", 16, position=11.3, scenario="search_outage",
                            outage_at_us=wait + 0.8, outage_edges=25, run_us=80, lock_by_us=70))

    # reference lost while locked
    listed.append(("reference_lost_locked", "typical", dict(scenario="ref_lost", n=16, vint_limit_mv=5)))
    listed.append(("two_outages_3us_apart", "typical",
                   dict(scenario="two_outages", n=16, vint_limit_mv=30, gap_us=3)))
    listed.append(("outage_15_edges_shifted", "typical",
                   dict(scenario="guard_rearm", n=16, outage_edges=15, shift_ns=5)))

    # ring moves while locked
    listed.append(("supply_step_3pct", "typical",
                   dict(scenario="supply_step", n=16, scale_after=0.97, run_us=45)))
    short = 0.98 * 16 * F_REF / top_frequency(typical, 16, 15)
    listed.append(("ring_2pct_short", "typical", dict(scenario="never_lock", n=16, ring_scale=short, run_us=60)))
    _, short = short_after_lock(typical, 16)
    listed.append(("ring_2pct_short_after_lock", "typical",
                   dict(scenario="slips_after_lock", n=16, scale_after=short, run_us=60)))

    # New N while locked. An increase of one keeps the gate open, and any other change closes it
    # and tracks from the held band, with a search when lock has not come within 16 windows. The
    # band's reach in the set decides whether a search must follow. On the slow set no band that
    # locks at N = 10 holds 800 MHz.
    for parameter_set, n, n_after in (("typical", 16, 15), ("typical", 11, 10), ("typical", 16, 10),
                                      ("typical", 15, 16), ("typical", 10, 11), ("slow", 10, 16),
                                      ("typical", 13, 16)):
        search_after = retune_search(params.load(SETS[parameter_set]), n, n_after)
        listed.append((f"retune_{n}_to_{n_after}", parameter_set,
                       dict(scenario="retune", n=n, n_after=n_after, search_after=search_after, run_us=80)))
    return listed


# Builds and runs

def run(command, cwd, what, timeout=CASE_SECONDS):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no result within {timeout} s") from None
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{what} failed (exit {result.returncode}):\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def check_files():
    for path in RTL + [MODEL, LOOP_BENCH, RESET_BENCH] + list(SETS.values()):
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)}")


def build_loop(work):
    build = work / "verilator"
    build.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", "-DLOOP=dut.loop", "-DCTRL=dut.ctrl", "--Mdir", str(build),
               "-o", "logic_tb", "-j", str(WORKERS), "-CFLAGS", "-O1"]
    run(command + [str(path) for path in [LOOP_BENCH, MODEL] + RTL], work, "Verilator build", timeout=900)
    return build / "logic_tb"


def run_one(binary, work, name, parameter_set, settings):
    parameter_file = work / f"{parameter_set}.params"
    arguments = [str(binary), f"+params={parameter_file}", f"+case={name}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    return verdict(name, run(arguments, work, f"case {name}"))


def verdict(name, output):
    """(passed, detail lines, band held at the end) from one simulation's output."""
    verdicts = re.findall(rf"^case {re.escape(name)}: (pass|fail)$", output, re.MULTILINE)
    if len(verdicts) != 1:
        raise BenchError(f"case {name}: {len(verdicts)} verdicts in its output:\n{output[-3000:]}")
    details = [line for line in output.splitlines() if line.startswith(f"  {name}: ")]
    band = re.findall(rf"^  {re.escape(name)}: band (\d+),", output, re.MULTILINE)
    return verdicts[0] == "pass", details, int(band[-1]) if band else None


def run_case(binary, work, case):
    """One case, or a group of runs that must all pass and must include a pick of the far band."""
    started = time.monotonic()
    if len(case) == 3:
        name, parameter_set, settings = case
        passed, details, _ = run_one(binary, work, name, parameter_set, settings)
        return name, passed, details, time.monotonic() - started
    name, parameter_set, runs, far_band = case
    passed, details, picks = True, [], []
    for settings in runs:
        one_passed, one_details, band = run_one(binary, work, name, parameter_set, settings)
        passed = passed and one_passed
        details += [line for line in one_details if not one_passed or "band" not in line]
        picks.append(band)
    details.append(f"  {name}: bands picked {', '.join(str(band) for band in picks)}")
    if far_band not in picks:
        passed = False
        details.append(f"  {name}: the far band {far_band} was never picked, so the case did not test it")
    return name, passed, details, time.monotonic() - started


def register_case():
    codes = pump_codes.table()
    outside = [(n, band, codes[n, band]) for n, band in codes
               if not all(1 <= value <= 31 for value in codes[n, band])]
    details = [f"  register: ip_code and ii_code outside 1 to 31 at N = {n}, band {band}: {pair}"
               for n, band, pair in outside]
    ip_values = sorted({pair[0] for pair in codes.values()})
    ii_values = sorted({pair[1] for pair in codes.values()})
    details.append(f"  register: ip_code {ip_values[0]} to {ip_values[-1]}, ii_code {ii_values[0]} to "
                   f"{ii_values[-1]} over {len(codes)} pairs of N and band")
    return "register", not outside, details, 0.0


def reset_test(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH)] + [str(path) for path in RTL], work,
        "Icarus build of the reset test")
    output = run(["vvp", "-n", str(image)], work, "reset test")
    return reset_verdict(output)


def reset_verdict(output):
    """(unknown outputs, reset cases) from the reset test's output."""
    unknown = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    cleared = re.findall(r"^guard_clr_in_reset = ([01])$", output, re.MULTILINE)
    fast = re.findall(r"^bias_fast_in_reset = ([01])$", output, re.MULTILINE)
    if len(unknown) != 1 or len(cleared) != 1 or len(fast) != 1:
        raise BenchError(f"reset test: unreadable output:\n{output[-2000:]}")
    guard_case = ("guard_clear_in_reset", cleared[0] == "1", [] if cleared[0] == "1" else
                  ["  guard_clear_in_reset: guard_clr low at the release of reset"], 0.0)
    fast_case = ("bias_fast_in_reset", fast[0] == "1", [] if fast[0] == "1" else
                 ["  bias_fast_in_reset: bias_fast low at the release of reset"], 0.0)
    return int(unknown[0]), [guard_case, fast_case]


def summary(results, unknown_outputs, listed_misses=LISTED_MISSES):
    """Report lines: each case's details and verdict, then the counts that the rows read."""
    lines, failed, missed = [], [], []
    for name, passed, details, seconds in results:
        lines += details
        note = ""
        if name in listed_misses:
            note = f", listed miss: {listed_misses[name]}" if not passed else ", listed miss that now passes"
        lines.append(f"case {name}: {'pass' if passed else 'fail'} ({seconds:.1f} s{note})")
        if not passed:
            (missed if name in listed_misses else failed).append(name)
    if failed:
        lines.append("failed cases: " + ", ".join(failed))
    if missed:
        lines.append("listed misses: " + ", ".join(missed))
    lines += [f"failures = {len(failed)}", f"listed_misses = {len(missed)}", f"unknown_outputs = {unknown_outputs}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder when not run by signoff")
    parser.add_argument("--only", help="run only the cases whose names contain this text")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        print("logic bench: set SIGNOFF_DIR or --out", file=sys.stderr)
        return 2
    work = pathlib.Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    if params is None:
        print("logic bench: missing model/params.py", file=sys.stderr)
        return 1
    try:
        check_files()
        for name, path in SETS.items():
            params.write_simulator_file(params.load(path), work / f"{name}.params")
        listed = [case for case in cases() if not args.only or args.only in case[0]]
        unknown_outputs, reset_cases = reset_test(work)
        binary = build_loop(work)
        results = [register_case(), *reset_cases]
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results += list(pool.map(lambda case: run_case(binary, work, case), listed))
    except (BenchError, params.ParameterError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in summary(results, unknown_outputs):
        print(line)
    print(f"bench time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
