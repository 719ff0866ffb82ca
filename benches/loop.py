#!/usr/bin/env python3
"""Loop bench: the loop from a 3 ns phase step on transistors, or by the fitted two-run procedure, with the model beside it."""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fitted  # noqa: E402
import flow_report  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import params  # noqa: E402
import pump_codes as pump_table  # noqa: E402
from runner import (CYCLES, EARLY, FREE_RUN, LENGTH, LOCK_BAND, PERIOD, REFERENCE_HZ, ROOT, SETTLE_LIMIT,  # noqa: E402
                    Bench, phase_record, replaced, settled_time, subcircuits)

FITTED_STEP = 100e-12
SPARE = 2


def cpu_minutes():
    """CPU time of every simulation this bench has run."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def pump_codes(band, n_div):
    """Pump codes that the register block of catwalk_ctrl sets for this N and band."""
    try:
        table = pump_table.table(workdir=os.environ["SIGNOFF_DIR"])
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"loop: the register block gave no pump codes ({error})")
    if (n_div, band) not in table:
        raise SystemExit(f"loop: the register block has no pump codes for N = {n_div}, band {band}")
    ip_code, ii_code = table[n_div, band]
    return {"ip": ip_code, "ii": ii_code}


def settling(run, vdd, enable_at, folder, name, settle=True):
    """Phase-error record after enable, written to folder/name.csv, with lock error and, for a run
    long enough to settle, settling time."""
    edge_times, errors = phase_record(run, vdd, enable_at)
    after = edge_times - enable_at
    numpy.savetxt(folder / f"{name}.csv", numpy.column_stack([after, errors]),
                  delimiter=",", header="time_after_enable_s,phase_error_s", comments="")
    settled = measure.settled_within(after, errors, LOCK_BAND, CYCLES) if settle else None
    return {"errors": errors, "settled": settled, "lock_error": measure.lock_error(errors, CYCLES), "edges": edge_times}


def locked_part(run, vdd, enable_at, n_div, edges):
    """Power, spur, divider counts and vint over the last ten reference cycles of a transistor run."""
    time = run["time"]
    locked_from, end = time[-1] - CYCLES * PERIOD, time[-1]
    if locked_from < enable_at + PERIOD:
        raise SystemExit("loop: the run is too short for a locked part")
    power = measure.average_power(time, run["i(vdd)"], vdd, locked_from, end)
    ring = run["v(xtop.outp)"] - run["v(xtop.outn)"]
    try:
        spur, spur_note = measure.reference_spur(time, ring, n_div * REFERENCE_HZ, REFERENCE_HZ, locked_from, end), None
    except measure.MeasureError as error:
        spur, spur_note = None, str(error)
    clocks = measure.crossings(time, run["v(xtop.clk)"], vdd / 2, "rise")
    dividers = edges[edges > locked_from - PERIOD]
    counts = [int(numpy.sum((clocks > first) & (clocks <= second))) for first, second in zip(dividers[:-1], dividers[1:])]
    if len(counts) < CYCLES:
        raise SystemExit(f"loop: only {len(counts)} divider cycles in the locked part")
    vint_final = float(numpy.mean(run["v(xtop.vint)"][time > locked_from]))
    return {"power": power, "spur": spur, "spur_note": spur_note, "counts": counts[-CYCLES:], "vint_final": vint_final,
            "n_div": n_div}


def correction(run, enable_at):
    """Rise of the integral node over the first ten reference cycles after enable."""
    start, end = numpy.interp([enable_at, enable_at + CYCLES * PERIOD], run["time"], run["v(xtop.vint)"])
    return end - start


def in_parallel(*calls):
    """Run (function, arguments) pairs side by side, each in a thread of its own, and return their results."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]


def measure_blocks(folder, header, cells, vdd):
    """Model parameters from the block benches, or the reason they failed."""
    (folder / "blocks").mkdir(exist_ok=True)
    try:
        parameters, _ = blocks.measure_corner(folder / "blocks", header, cells, vdd, os.environ.get("SIGNOFF_CORNER", "unnamed"))
        params.save(parameters, folder / "model_params.json")
        return parameters, None
    except (blocks.BlockError, params.ParameterError) as error:
        return None, str(error)


def logic_power(folder):
    """The control logic's power in lock (clk_div at the reference rate) from the stock flow stopped
    after the clock tree, or the reason it failed."""
    try:
        flow_report.run_flow(folder / "flow", stage="cts", cores=1)
        return flow_report.logic_power_mw(folder / "flow", "reference", "4_cts"), None
    except (flow_report.ReportError, OSError) as error:
        return None, str(error)


def model_step(folder, n_div, band, vint, codes, free_hz, length=LENGTH):
    try:
        return model_bench.step_response(folder / "model_params.json", folder / "model", n_div, band, vint,
                                         codes["ip"], codes["ii"], free_hz, EARLY, length)
    except (model_bench.ModelError, params.ParameterError) as error:
        raise SystemExit(f"loop: the model's step response failed: {error}")


def print_locked(locked, view, logic):
    print(f"transistor_count_min = {min(locked['counts'])}")
    print(f"transistor_count_max = {max(locked['counts'])}")
    print(f"* the same counts less N = {locked['n_div']}, which the count rows hold to 0")
    print(f"transistor_count_less_n_min = {min(locked['counts']) - locked['n_div']}")
    print(f"transistor_count_less_n_max = {max(locked['counts']) - locked['n_div']}")
    print("* power over the last ten reference cycles on transistors, and the logic's from the stock flow stopped after "
          "the clock tree (typical library, clk_div at the reference rate, vectorless activity)")
    print(f"transistor_power_mw = {locked['power'] * 1e3:.3f}")
    logic_mw, logic_failure = logic
    if logic_failure is None:
        print(f"logic_power_mw = {logic_mw:.3f}")
        print(f"power_mw = {locked['power'] * 1e3 + logic_mw:.3f}")
    else:
        print(f"* the flow gave no logic power ({logic_failure}), so power_mw is not printed")
    print(f"* spur at the ring's differential output, {view}")
    if locked["spur"] is not None:
        print(f"spur_dbc = {locked['spur']:.2f}")
    else:
        print(f"* no spur figure, the loop is not locked at the end of the run ({locked['spur_note']})")


def print_settled(record):
    print(f"initial_error_ps = {record['errors'][0] * 1e12:.1f}")
    if record["settled"] is not None:
        print(f"settle_us = {record['settled'] * 1e6:.3f}")
    else:
        print("* the phase error is outside 100 ps at the end of the run, so settle_us is not printed")


def whole(bench, folder, header, cells, vdd, n_div, band, vint, codes, view):
    """Every block on transistors from the step until lock: make loop, and any corner under 30 minutes."""
    parameters, model_failure = measure_blocks(folder, header, cells, vdd)
    started = cpu_minutes()
    (enable_at, run, pauses), logic = in_parallel((bench.whole_run, (band, vint, codes)), (logic_power, (folder,)))
    run_minutes = cpu_minutes() - started
    time = run["time"]
    length = float(time[-1] - enable_at)
    free_hz = measure.frequency(time, run["v(xtop.clk)"], vdd / 2, enable_at - FREE_RUN / 2, enable_at)
    record = settling(run, vdd, enable_at, folder, "phase_error", settle=False)
    record["settled"] = settled_time(record["edges"] - enable_at, record["errors"])
    locked = locked_part(run, vdd, enable_at, n_div, record["edges"])

    print(f"* whole run: every block on transistors, PFD off for {FREE_RUN * 1e9:.0f} ns, then {EARLY * 1e9:.0f} ns step "
          f"and {length * 1e6:.2f} us ({len(pauses)} checks of the settling from {LENGTH * 1e6:.1f} us, "
          f"limit {SETTLE_LIMIT * 1e6:.0f} us), {run_minutes:.1f} CPU min")
    print(f"f_free_mhz = {free_hz / 1e6:.3f}")
    print_settled(record)
    print(f"lock_error_ps = {record['lock_error'] * 1e12:.2f}")
    print(f"vint_final_v = {locked['vint_final']:.4f}")
    print_locked(locked, view, logic)
    print(f"transistor_vint_change_mv = {correction(run, enable_at) * 1e3:.3f}")
    print(f"guard_high_v = {float(numpy.max(run['v(guard)'][time > 10e-9])):.3f}")
    sys.stdout.flush()

    if model_failure is not None:
        print(f"* the model's block measurement failed ({model_failure}), so agreement_pct is not computed")
    else:
        model_times, model_errors = model_step(folder, n_div, band, vint, codes, free_hz, length)
        numpy.savetxt(folder / "model_phase_error.csv", numpy.column_stack([model_times, model_errors]),
                      delimiter=",", header="time_after_enable_s,phase_error_s", comments="")
        print("* model from the measured free-running frequency and the same step")
        print(f"model_lock_error_ps = {measure.lock_error(model_errors, CYCLES) * 1e12:.2f}")
        print(f"agreement_pct = {measure.agreement(record['errors'], model_errors, EARLY) * 100:.2f}")
    if record["settled"] is None:
        sys.stdout.flush()
        raise SystemExit(f"loop: the phase error had not settled within {LOCK_BAND * 1e12:.0f} ps with {CYCLES} reference "
                         f"cycles inside by {SETTLE_LIMIT * 1e6:.0f} us after the step")


def two_runs(bench, folder, header, cells, vdd, n_div, band, vint, codes, view):
    """The fitted two-run procedure: a settling run with the oscillator and divider fitted to the
    ring bench at this corner, beside two short transistor runs of ten reference cycles each, one
    started in lock and one with the reference EARLY ahead."""
    started = cpu_minutes()
    (parameters, model_failure), free, logic = in_parallel(
        (measure_blocks, (folder, header, cells, vdd)),
        (bench.free_pass, ("free", band, vint, codes)),
        (logic_power, (folder,)))
    if model_failure is not None:
        raise SystemExit(f"loop: the block benches failed, so the oscillator can't be fitted ({model_failure})")

    # The ring bench's table is scaled so that the fitted oscillator runs at the transistor pass's
    # frequency: first at its tail current, then once more from a trial pass of the fitted deck,
    # whose tail current differs a little from the ring's. The table's slope sets the oscillator gain.
    def settling_bench(scale):
        try:
            stand_ins = fitted.stand_ins(fitted.subcircuit(cells, "ring"), parameters["ring_isum_a"],
                                         parameters["ring_frequency_hz"], scale, n_div, vdd)
        except fitted.FitError as error:
            raise SystemExit(f"loop: {error}")
        return Bench(folder, header, replaced(cells, stand_ins), vdd, n_div, step=FITTED_STEP, clock_ratio=n_div,
                     initial="v(xtop.xchain.xring.x)=1 v(xtop.xchain.xring.y)=0")

    scales = [free["hertz"] / params.ring_frequency(parameters, free["isum"])[0]]

    def settling_run():
        trial = settling_bench(scales[0]).free_pass("settling_trial", band, vint, codes)
        scales.append(scales[0] * free["hertz"] / trial["hertz"])
        fitted_bench = settling_bench(scales[-1])
        fitted_free = fitted_bench.free_pass("settling_free", band, vint, codes)
        scales.append(fitted_free["hertz"] / free["hertz"])
        return fitted_bench.run("settling", band, vint, codes, fitted_free, EARLY, LENGTH)

    short = (CYCLES + SPARE) * PERIOD
    (lock_enable, lock_run), (step_enable, step_run), (settle_enable, settle_run) = in_parallel(
        (bench.run, ("locked", band, vint, codes, free, 0.0, short)),
        (bench.run, ("step", band, vint, codes, free, EARLY, short)),
        (settling_run, ()))
    run_minutes = cpu_minutes() - started

    settled = settling(settle_run, vdd, settle_enable, folder, "phase_error")
    held = settling(lock_run, vdd, lock_enable, folder, "locked_phase_error", settle=False)
    stepped = settling(step_run, vdd, step_enable, folder, "step_phase_error", settle=False)
    locked = locked_part(lock_run, vdd, lock_enable, n_div, held["edges"])

    print(f"* two runs in place of the whole run, {run_minutes:.1f} CPU min in all")
    print(f"* transistor runs: every block on transistors, PFD off for {FREE_RUN * 1e9:.0f} ns, then {CYCLES + SPARE} "
          f"reference cycles started in lock (locked) and with the reference {EARLY * 1e9:.0f} ns early (step)")
    print(f"f_free_mhz = {free['hertz'] / 1e6:.3f}")
    print(f"lock_error_ps = {held['lock_error'] * 1e12:.2f}")
    print(f"vint_final_v = {locked['vint_final']:.4f}")
    print_locked(locked, view, logic)
    print(f"transistor_vint_change_mv = {correction(step_run, step_enable) * 1e3:.3f}")
    print(f"guard_high_v = {float(max(numpy.max(run['v(guard)'][run['time'] > 10e-9]) for run in (lock_run, step_run))):.3f}")
    print(f"* settling run: bias, band DAC, converters, PFD and pumps on transistors; ring, d2c and divider fitted to the "
          f"ring bench at this corner (frequency against tail current, scaled by {scales[1]:.4f} to the transistor pass, "
          f"{scales[0]:.4f} at its tail current), PFD off for {FREE_RUN * 1e9:.0f} ns, then {EARLY * 1e9:.0f} ns step "
          f"and {LENGTH * 1e6:.1f} us")
    print(f"settling_free_ratio = {scales[2]:.5f}")
    print_settled(settled)
    print(f"settling_lock_error_ps = {settled['lock_error'] * 1e12:.2f}")
    sys.stdout.flush()

    model_times, model_errors = model_step(folder, n_div, band, vint, codes, free["hertz"])
    numpy.savetxt(folder / "model_phase_error.csv", numpy.column_stack([model_times, model_errors]),
                  delimiter=",", header="time_after_enable_s,phase_error_s", comments="")
    print("* model from the measured free-running frequency and the same step; agreement with the transistor step run "
          "over its ten cycles, settling_agreement with the whole settling run")
    print(f"model_lock_error_ps = {measure.lock_error(model_errors, CYCLES) * 1e12:.2f}")
    print(f"agreement_pct = {measure.agreement(stepped['errors'], model_errors, EARLY) * 100:.2f}")
    print(f"settling_agreement_pct = {measure.agreement(settled['errors'], model_errors, EARLY) * 100:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("entry", nargs="?", choices=("loop", "model"), default="loop")
    parser.add_argument("--n", type=int, default=int(os.environ.get("CATWALK_N", 16)))
    parser.add_argument("--whole", action="store_true", default=os.environ.get("CATWALK_LOOP") == "whole",
                        help="every block on transistors until lock (make loop)")
    arguments = parser.parse_args()
    if arguments.entry == "model":
        return model_bench.main()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise SystemExit(f"loop: {name} is not set; run it through signoff (make loop)")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    behavioural = [name for name in os.environ.get("CATWALK_BEHAVIOURAL", "").split(",") if name]
    if behavioural:
        stand_ins = subcircuits((ROOT / "benches/behavioural.spice").read_text())
        cells = replaced(cells, {name: stand_ins[name] for name in behavioural})
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    bench = Bench(folder, header, cells, vdd, arguments.n)
    target = arguments.n * REFERENCE_HZ

    # presets from the chain on transistors
    band, vint, vmid, slope, tried = bench.presets(target)
    for (code, volts), (current, _, hertz) in sorted(tried.items()):
        print(f"* tune band {code} vint {volts:.3f} V: isum {current * 1e6:.1f} uA, {hertz / 1e6:.1f} MHz", file=sys.stderr)
    codes = pump_codes(band, arguments.n)
    if behavioural:
        print(f"* bring-up stand-ins in every run: {', '.join(behavioural)}")
    print("* presets, from tuning runs of bias, band DAC, converters, ring and d2c on transistors")
    print(f"band = {band}")
    print(f"vint_preset_v = {vint:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"vint_gain_mhz_per_v = {slope / 1e6:.2f}")
    print(f"* pump codes from the register block: ip_code {codes['ip']}, ii_code {codes['ii']}")

    import noise_blocks
    view = "behavioural ring" if "ring" in behavioural else noise_blocks.ring_view(cells)
    run = whole if arguments.whole else two_runs
    try:
        run(bench, folder, header, cells, vdd, arguments.n, band, vint, codes, view)
    except measure.MeasureError as error:
        raise SystemExit(f"loop: {error}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
