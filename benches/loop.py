#!/usr/bin/env python3
"""Loop bench: the loop from a 3 ns phase step on transistors, or by the fitted two-run procedure, and a retune to N + 1 on transistors, each with the model beside it."""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys
import time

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
# In the model the retune's overshoot peaks 0.37 to 0.50 us after the change at every corner and N,
# and by 0.6 us the phase error is down to about half its peak, so the run stops there.
RETUNE_LENGTH = 0.6e-6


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


def retune_preset(tried, band, vmid, slope, target):
    """vint that the tuning runs' slope predicts for target on band, as the presets take it."""
    if (band, round(vmid, 4)) not in tried:
        raise SystemExit(f"loop: no tuning run of band {band} at vmid for the retune run's preset")
    low = tried[band, round(vmid, 4)][2]
    return min(max(vmid + (target - low) / slope, 0.4), 1.3)


def cycle_counts(clocks, dividers):
    """Ring cycles in each divider cycle: rising ring edges after one divider edge up to the next."""
    clocks, dividers = numpy.asarray(clocks, float), numpy.asarray(dividers, float)
    return numpy.array([numpy.count_nonzero((clocks > first) & (clocks <= second))
                        for first, second in zip(dividers[:-1], dividers[1:])], int)


def reload_edge(dividers, counts, retune_at, n_before, n_after):
    """(k, edge): the k-th divider edge after the change (from 1) begins the first cycle of n_after
    ring cycles. Every cycle before it, from the one in which N changed, must hold n_before, and
    every later one n_after."""
    dividers, counts = numpy.asarray(dividers, float), numpy.asarray(counts, int)
    if len(counts) != len(dividers) - 1:
        raise measure.MeasureError("one count is needed for each divider cycle")
    starts = numpy.nonzero(dividers[:-1] > retune_at)[0]
    if len(starts) < 3 or starts[0] == 0:
        raise measure.MeasureError("too few divider cycles around the change of N")
    taken = [index for index in starts if counts[index] == n_after]
    if not taken:
        raise measure.MeasureError(f"the divider never counted {n_after} after the change")
    first = taken[0]
    before, after = counts[starts[0] - 1:first], counts[first:]
    if numpy.any(before != n_before) or numpy.any(after != n_after):
        raise measure.MeasureError(f"divider counts around the change of N to {n_after}: "
                                   f"{' '.join(map(str, counts[starts[0] - 1:first + 4]))}")
    return int(first - starts[0] + 1), float(dividers[first])


def longer_cycle_edge(dividers, retune_at, n_before, hertz):
    """(k, edge) as reload_edge, for a record without ring edges: the k-th divider edge after the
    change begins the first cycle longer than n_before + 1/2 ring cycles at hertz."""
    dividers = numpy.asarray(dividers, float)
    starts = numpy.nonzero(dividers[:-1] > retune_at)[0]
    longer = [index for index in starts if dividers[index + 1] - dividers[index] > (n_before + 0.5) / hertz]
    if not longer:
        raise measure.MeasureError(f"no divider cycle after the change is longer than {n_before} ring cycles")
    return int(longer[0] - starts[0] + 1), float(dividers[longer[0]])


def record_difference(errors, model_errors, cycles=CYCLES):
    """Largest difference of two phase-error records, edge by edge over their common length, as a
    share of the first record's largest error."""
    errors, model_errors = numpy.asarray(errors, float), numpy.asarray(model_errors, float)
    if errors.ndim != 1 or model_errors.ndim != 1:
        raise measure.MeasureError("phase-error records must be one-dimensional")
    common = min(len(errors), len(model_errors))
    if common < cycles:
        raise measure.MeasureError(f"the records share only {common} cycles, {cycles} asked for")
    errors, model_errors = errors[:common], model_errors[:common]
    if not (numpy.all(numpy.isfinite(errors)) and numpy.all(numpy.isfinite(model_errors))):
        raise measure.MeasureError("a phase error is not finite")
    peak = float(numpy.max(numpy.abs(errors)))
    if peak == 0:
        raise measure.MeasureError("the phase error never leaves zero")
    return float(numpy.max(numpy.abs(errors - model_errors))) / peak


def in_background(function, *arguments):
    """Start a call in a thread of its own and return its future."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    future = pool.submit(function, *arguments)
    pool.shutdown(wait=False)
    return future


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


def whole(bench, folder, header, cells, vdd, n_div, band, vint, codes, view, retune):
    """Every block on transistors from the step until lock: make loop, and any corner under 30 minutes.
    The retune run goes beside it."""
    retuned = in_background(retune_run, folder, header, cells, vdd, band, retune)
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
    sys.stdout.flush()

    retune_free, retune_enable, retune_table, seconds = retuned.result()
    if model_failure is None:
        print_retune(retune_figures(folder, band, retune, retune_free, retune_enable, retune_table, vdd), band, retune,
                     seconds)
    else:
        print("* the model's block measurement failed, so the retune run is not compared")
    if record["settled"] is None:
        sys.stdout.flush()
        raise SystemExit(f"loop: the phase error had not settled within {LOCK_BAND * 1e12:.0f} ps with {CYCLES} reference "
                         f"cycles inside by {SETTLE_LIMIT * 1e6:.0f} us after the step")


def retune_settings(tried, band, vmid, slope, n_div):
    """Start of the retune run: from N - 1 to N on the band picked for N (from 10 to 11 at N = 10),
    vint for the first N x 50 MHz, and the register block's codes before and after."""
    start = n_div - 1 if n_div - 1 in pump_table.N_VALUES else n_div
    end = start + 1
    return {"from": start, "to": end, "vint": retune_preset(tried, band, vmid, slope, start * REFERENCE_HZ),
            "codes": (pump_codes(band, start), pump_codes(band, end))}


def retune_run(folder, header, cells, vdd, band, retune):
    """Every block on transistors, locked at the first N, with the n pins and pump codes stepped to
    the second mid divider cycle, RETUNE_DELAY after the first reference edge; returns (free pass,
    enable, run, wall seconds)."""
    started = time.time()
    bench = Bench(folder, header, cells, vdd, retune["from"])
    before, after = retune["codes"]
    free = bench.free_pass("retune_free", band, retune["vint"], before)
    enable_at, run = bench.run("retune", band, retune["vint"], before, free, 0.0,
                               2e-9 + model_bench.RETUNE_DELAY + RETUNE_LENGTH,
                               (model_bench.RETUNE_DELAY, retune["to"], after))
    return free, enable_at, run, time.time() - started


def retune_figures(folder, band, retune, free, enable_at, run, vdd):
    """Transistor and model records of the retune, side by side, and their figures."""
    start, end = retune["from"], retune["to"]
    time_points = run["time"]
    references = measure.crossings(time_points, run["v(reference)"], vdd / 2, "rise")
    dividers = measure.crossings(time_points, run["v(div)"], vdd / 2, "rise")
    clocks = measure.crossings(time_points, run["v(xtop.clk)"], vdd / 2, "rise")
    references, dividers = references[references > enable_at] - enable_at, dividers[dividers > enable_at] - enable_at
    clocks = clocks - enable_at
    retune_at = 2e-9 + model_bench.RETUNE_DELAY
    order, taken_at = reload_edge(dividers, cycle_counts(clocks, dividers), retune_at, start, end)
    overshoot, worst = model_bench.retune_overshoot(dividers, taken_at, end)
    shortest = float(numpy.min(numpy.diff(clocks[clocks > taken_at])))
    reference_times, errors = model_bench.paired_errors(references, dividers)

    before, after = retune["codes"]
    try:
        model_references, model_dividers, model_retune_at = model_bench.retune_response(
            folder / "model_params.json", folder / "model", "retune", start, band, retune["vint"],
            (before["ip"], before["ii"]), (model_bench.RETUNE_DELAY, end, after["ip"], after["ii"]), free["hertz"], 0.0,
            float(time_points[-1]) - enable_at)
        model_times, model_errors = model_bench.paired_errors(model_references, model_dividers)
        model_order, model_taken = longer_cycle_edge(model_dividers, model_retune_at, start, free["hertz"])
        model_overshoot, model_worst = model_bench.retune_overshoot(model_dividers, model_taken, end)
    except (model_bench.ModelError, params.ParameterError) as error:
        raise SystemExit(f"loop: the model's retune failed: {error}")
    for name, times, record in (("retune_phase_error", reference_times, errors),
                                ("model_retune_phase_error", model_times, model_errors)):
        numpy.savetxt(folder / f"{name}.csv", numpy.column_stack([times, record]), delimiter=",",
                      header="time_after_enable_s,phase_error_s", comments="")
    return {"free_hz": free["hertz"], "order": order, "model_order": model_order, "overshoot": overshoot,
            "worst": worst - retune_at, "model_overshoot": model_overshoot, "model_worst": model_worst - model_retune_at,
            "shortest": shortest, "peak": float(numpy.max(numpy.abs(errors))),
            "model_peak": float(numpy.max(numpy.abs(model_errors))),
            "length": float(time_points[-1]) - enable_at - retune_at, "difference": record_difference(errors, model_errors)}


def print_retune(figures, band, retune, seconds):
    before, after = retune["codes"]
    print(f"* retune run: every block on transistors, locked at N = {retune['from']} on band {band} (vint preset "
          f"{retune['vint']:.4f} V, ip_code {before['ip']}, ii_code {before['ii']}), PFD on and guard unarmed; n pins to "
          f"{retune['to']}, ip_code {after['ip']} and ii_code {after['ii']} "
          f"{model_bench.RETUNE_DELAY * 1e9:.0f} ns after the first reference edge, run on for "
          f"{figures['length'] * 1e6:.2f} us, {seconds / 60:.1f} min of wall time; the model beside it from the same "
          f"free-running frequency, phase and change")
    print(f"retune_free_mhz = {figures['free_hz'] / 1e6:.3f}")
    print(f"* the first cycle at N = {retune['to']} began at divider edge {figures['order']} after the change on "
          f"transistors and at edge {figures['model_order']} in the model")
    print(f"step_reload_edge = {figures['order']}")
    print(f"model_step_reload_edge = {figures['model_order']}")
    print(f"* overshoot over {retune['to']} x 50 MHz, averaged over each divider cycle, in the cycle that began "
          f"{figures['worst'] * 1e6:.3f} us after the change on transistors and {figures['model_worst'] * 1e6:.3f} us "
          f"in the model")
    print(f"step_overshoot_pct = {figures['overshoot']:.3f}")
    print(f"model_step_overshoot_pct = {figures['model_overshoot']:.3f}")
    print(f"step_shortest_period_ps = {figures['shortest'] * 1e12:.1f}")
    print(f"step_peak_error_ns = {figures['peak'] * 1e9:.3f}")
    print(f"model_step_peak_error_ns = {figures['model_peak'] * 1e9:.3f}")
    print("* largest difference of the transistor and model phase errors, edge by edge from enable, over the "
          "transistors' largest error")
    print(f"step_difference_pct = {figures['difference'] * 100:.2f}")
    sys.stdout.flush()


def two_runs(bench, folder, header, cells, vdd, n_div, band, vint, codes, view, retune):
    """The fitted two-run procedure: a settling run with the oscillator and divider fitted to the
    ring bench at this corner, beside two short transistor runs of ten reference cycles each, one
    started in lock and one with the reference EARLY ahead. The retune run goes beside them all."""
    started = cpu_minutes()
    retuned = in_background(retune_run, folder, header, cells, vdd, band, retune)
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
    sys.stdout.flush()

    retune_free, retune_enable, retune_table, seconds = retuned.result()
    print_retune(retune_figures(folder, band, retune, retune_free, retune_enable, retune_table, vdd), band, retune, seconds)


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
    retune = retune_settings(tried, band, vmid, slope, arguments.n)
    run = whole if arguments.whole else two_runs
    try:
        run(bench, folder, header, cells, vdd, arguments.n, band, vint, codes, view, retune)
    except measure.MeasureError as error:
        raise SystemExit(f"loop: {error}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
