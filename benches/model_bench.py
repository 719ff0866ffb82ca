"""Model bench: block figures at the corner, then the real-number model from reset for each N."""

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time as clock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/catwalk_rnm.sv"
CONTROL = [ROOT / "rtl/catwalk_ctrl.sv", ROOT / "rtl/catwalk_pump_table.sv", ROOT / "rtl/catwalk_clock_gate.sv"]
LOCK_BENCH = ROOT / "benches/model_lock_tb.sv"
LOOP_BENCH = ROOT / "benches/model_loop_tb.sv"
NOISE = ROOT / "model/noise.py"

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 10e-9
LOCK_BAND = 100e-12
LOCK_HOLD = 2e-6
N_VALUES = range(10, 17)
START_SHIFTS = (5e-9, 10e-9, 15e-9)

# Retune to N + 1: the loop alone, locked at N, takes N + 1 mid divider cycle after a few
# reference cycles and runs on until it has locked again
RETUNE_N = range(10, 16)
RETUNE_DELAY = 3 * PERIOD + PERIOD / 2
RETUNE_LENGTH = 4e-6

# Peaking and bandwidth are measured on the model itself. Once the loop has locked, the reference
# edges are moved by a sum of small tones on a 100 kHz grid, and the divider's edges are compared
# with them tone by tone over a 10 us window that holds a whole number of cycles of every tone.
MODULATION = 25e-6
SETTLING = 3e-6
WINDOW = 10e-6
TONE_HZ = [f * 1e5 for f in (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 18, 20, 22, 24, 26, 28, 30,
                              33, 36, 40, 45, 50, 55, 60, 70, 80, 90, 100)]
TONE_S = 4e-12


class ModelError(RuntimeError):
    """A model build or run that did not give its figure."""


def tone_phases(count):
    """Schroeder phases, which keep the sum of equal tones near its rms."""
    return [-math.pi * j * (j - 1) / count for j in range(count)]


def tone_shift(times, tones):
    return sum(amplitude * numpy.sin(2 * math.pi * hertz * times + phase) for hertz, amplitude, phase in tones)


# building and running the model

def build(work, top, sources, simulator="verilator"):
    """Compile a testbench; returns the command that runs it."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if simulator == "verilator":
        if shutil.which("verilator") is None:
            raise ModelError("verilator is not installed")
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--Mdir", str(work / top), "--top-module", top, "-o", top, *map(str, sources)]
        runner = [str(work / top / top)]
    else:
        if shutil.which("iverilog") is None:
            raise ModelError("iverilog is not installed")
        command = ["iverilog", "-g2012", "-s", top, "-o", str(work / f"{top}.vvp"), *map(str, sources)]
        runner = ["vvp", "-n", str(work / f"{top}.vvp")]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{top}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{simulator} could not build {top}, see {work / f'{top}.build.log'}")
    return runner


def run(runner, work, name, arguments):
    """Run a built testbench; returns the phase-error record (reference edge time, error)."""
    work = pathlib.Path(work)
    record = work / f"{name}_phase.txt"
    record.unlink(missing_ok=True)
    done = subprocess.run([*runner, *arguments, f"+phase_log={record}"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "fatal" in (done.stdout + done.stderr).lower():
        raise ModelError(f"the model failed in {name}, see {work / f'{name}.log'}")
    if not record.is_file():
        raise ModelError(f"the model wrote no phase record in {name}")
    text = record.read_text().split()
    data = numpy.array([float(word) for word in text]).reshape(-1, 2) if text else numpy.zeros((0, 2))
    return data[:, 0], data[:, 1], (work / f"{name}.log").read_text()


# figures from the phase record

def lock_time(times, errors, stop, start=FIRST_EDGE):
    """Time from the first reference edge until every reference edge up to stop pairs with a
    divider edge within LOCK_BAND; None if that does not hold for the last LOCK_HOLD of the run,
    which keeps a slipping phase that passes zero near the end from reading as lock."""
    edges = numpy.arange(start, stop, PERIOD)
    index = numpy.rint((numpy.asarray(times) - start) / PERIOD).astype(int)
    inside = numpy.zeros(len(edges), bool)
    keep = (index >= 0) & (index < len(edges))
    inside[index[keep]] = numpy.abs(numpy.asarray(errors)[keep]) <= LOCK_BAND
    outside = numpy.nonzero(~inside)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(edges) - 1 or edges[outside[-1] + 1] > stop - LOCK_HOLD:
        return None
    return float(edges[outside[-1] + 1] - start)


def transfer(times, errors, tones, start, stop):
    """Closed-loop phase transfer at each tone, from the reference edge shifts to the divider's."""
    times, errors = numpy.asarray(times), numpy.asarray(errors)
    nominal = FIRST_EDGE + PERIOD * numpy.rint((times - FIRST_EDGE) / PERIOD)
    chosen = (nominal >= start - PERIOD / 4) & (nominal < stop - PERIOD / 4)
    expected = int(round((stop - start) / PERIOD))
    if numpy.count_nonzero(chosen) != expected:
        raise ModelError(f"{numpy.count_nonzero(chosen)} paired edges in the tone window, {expected} expected")
    nominal, errors = nominal[chosen], errors[chosen]
    reference = tone_shift(nominal, tones)
    divider = reference + errors
    result = []
    for hertz, _, _ in tones:
        turn = numpy.exp(-2j * math.pi * hertz * nominal)
        result.append(complex(numpy.sum(divider * turn) / numpy.sum(reference * turn)))
    return numpy.array(result)


def peaking_and_bandwidth(hertz, response):
    """Largest gain in dB (at least 0) and the -3 dB frequency, interpolated in log frequency."""
    hertz, gain = numpy.asarray(hertz), 20 * numpy.log10(numpy.abs(response))
    below = numpy.nonzero(gain < -3)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the tones do not bracket the -3 dB point")
    last = below[0] - 1
    fraction = (gain[last] + 3) / (gain[last] - gain[last + 1])
    bandwidth = hertz[last] * (hertz[last + 1] / hertz[last]) ** fraction
    return max(float(gain.max()), 0.0), float(bandwidth)


def linear_figures(parameters, n_div, band, ip_code, ii_code):
    """The same figures from the loop equations (noise.py's linear loop), for comparison only."""
    if not NOISE.is_file():
        return None
    import noise
    try:
        loop, _ = noise.loop_from_parameters(parameters, n_div, band, ip_code, ii_code)
        bandwidth, peaking = loop.dynamics()
    except noise.NoiseError:
        return None
    return peaking, bandwidth, loop.kp / (2 * math.pi), loop.zeta


# the phase-step run that the loop bench compares with the transistor loop

def placement(parameters, n_div, f_free_hz, early_s):
    """(first reference edge, enable) in s from the model's time zero, with the first reference
    edge early_s ahead of a divider edge. The ring counts from time zero, so divider edge k (from 1)
    comes N k / f after it plus the divider delay. We enable the PFD 2 ns ahead of the reference,
    as the transistor run does."""
    divider_period = n_div / f_free_hz
    edges_before = math.ceil((100e-9 + early_s) / divider_period)
    first = edges_before * divider_period + parameters["divider_delay_s"] - early_s
    return first, first - 2e-9


def placed_run(parameters_path, folder, name, n_div, band, vint, ip_code, ii_code, f_free_hz, early_s, length_s,
               extra=()):
    """Run catwalk_rnm_loop in Icarus from placement(), with the ring scaled to f_free_hz at band
    and vint and the further plusargs in extra; returns the phase record as run() does, the first
    reference edge and the enable time."""
    parameters = params.load(parameters_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    natural = params.ring_frequency(parameters, params.isum(parameters, band, vint))[0]
    scale = f_free_hz / natural
    file = folder / f"{name}_params.txt"
    params.write_simulator_file(parameters, file)
    runner = build(folder, "model_loop_tb", [MODEL, LOOP_BENCH], "icarus")
    first, enable = placement(parameters, n_div, f_free_hz, early_s)
    arguments = [f"+params={file}", f"+band={band}", f"+ip_code={ip_code}", f"+ii_code={ii_code}", f"+n_div={n_div}",
                 f"+ring_scale={scale:.15g}", f"+vint_start={vint:.9f}", f"+first_ns={first * 1e9:.6f}",
                 f"+enable_ns={enable * 1e9:.6f}", f"+stop_ns={(enable + length_s) * 1e9:.6f}", *extra]
    return run(runner, folder, name, arguments), first, enable


def step_response(parameters_path, folder, n_div, band, vint, ip_code, ii_code, f_free_hz, early_s, length_s):
    """Phase-error record of catwalk_rnm_loop after a phase step, with static controls.

    parameters_path: the model's JSON parameter file for the corner.
    folder: a work folder of the caller's own; the testbench is built and run there (Icarus).
    n_div, band, ip_code, ii_code: the static codes of the transistor run.
    vint: the integral node's start voltage in V.
    f_free_hz: the free-running frequency that the transistor run measured with the PFD off. The
        ring is scaled so that the model runs at exactly this frequency at band and vint.
    early_s: how far the first reference edge after enable lies ahead of a divider edge, in s.
    length_s: run time after enable, in s.

    Returns (times, errors): numpy arrays of each reference edge's time after enable and its
    phase error (divider edge less reference edge) in s, the same sign as the transistor record.
    """
    (times, errors, _), first, enable = placed_run(parameters_path, folder, "step", n_div, band, vint, ip_code, ii_code,
                                                   f_free_hz, early_s, length_s)
    after = times >= first - 1e-12
    return times[after] - enable, errors[after]


def retune_response(parameters_path, folder, name, n_div, band, vint, codes, retune, f_free_hz, early_s, length_s):
    """Reference and divider edges of catwalk_rnm_loop around a change of N, started as
    step_response starts.

    codes: (ip_code, ii_code) before the change.
    retune: (delay, n_after, ip_after, ii_after), where delay is the time of the change after the
        first reference edge in s, and the codes are those that follow the new N.

    Returns (references, dividers, retune_at): numpy arrays of every reference edge and every
    divider rising edge from the first reference edge on, and the time of the change, all in s
    after enable.
    """
    delay, n_after, ip_after, ii_after = retune
    log = pathlib.Path(folder) / f"{name}_divider.txt"
    log.unlink(missing_ok=True)
    first, _ = placement(params.load(parameters_path), n_div, f_free_hz, early_s)
    extra = [f"+retune_ns={(first + delay) * 1e9:.6f}", f"+n_after={n_after}", f"+ip_after={ip_after}",
             f"+ii_after={ii_after}", f"+divider_log={log}"]
    _, first, enable = placed_run(parameters_path, folder, name, n_div, band, vint, codes[0], codes[1], f_free_hz,
                                  early_s, length_s, extra)
    if not log.is_file():
        raise ModelError(f"the model wrote no divider edges in {name}")
    try:
        dividers = numpy.array([float(word) for word in log.read_text().split()]) * 1e-9
    except ValueError as error:
        raise ModelError(f"garbled divider edge in {log}: {error}") from None
    references = numpy.arange(first, enable + length_s, PERIOD)
    dividers = dividers[dividers >= first - PERIOD / 2]
    return references - enable, dividers - enable, first + delay - enable


# figures of a retune to N + 1

def retune_overshoot(dividers, taken_at, n_after, reference_hz=REFERENCE_HZ):
    """Overshoot after the divider takes n_after, in percent: the ring frequency averaged over
    each divider cycle that starts at or after taken_at (n_after ring cycles from divider edge to
    divider edge), its largest value over the target n_after x reference_hz, less 1. Negative
    where the ring never passes the target.

    Returns (overshoot in percent, the divider edge that starts the worst cycle)."""
    dividers = numpy.asarray(dividers, float)
    if dividers.ndim != 1 or not numpy.all(numpy.isfinite(dividers)):
        raise ModelError("divider edges must be a list of finite times")
    if numpy.any(numpy.diff(dividers) <= 0):
        raise ModelError("divider edges must rise in time")
    if not (isinstance(n_after, int) and 10 <= n_after <= 17):
        raise ModelError(f"N = {n_after} is no divider setting")
    starts = dividers[:-1] >= taken_at - 1e-12
    if numpy.count_nonzero(starts) < 2:
        raise ModelError("fewer than two whole divider cycles after the divider took the new N")
    periods = numpy.diff(dividers)[starts]
    average_hz = n_after / periods
    worst = int(numpy.argmax(average_hz))
    return float(average_hz[worst] / (n_after * reference_hz) - 1) * 100, float(dividers[:-1][starts][worst])


def paired_errors(references, dividers):
    """Divider edge less reference edge, edge by edge, from the first reference edge on: the first
    reference edge pairs with the divider edge nearest it and each later one with the next divider
    edge, so that an error beyond half a period still pairs with its own edge."""
    references, dividers = numpy.asarray(references, float), numpy.asarray(dividers, float)
    if references.ndim != 1 or dividers.ndim != 1 or len(references) < 2 or len(dividers) < 2:
        raise ModelError("too few edges to pair")
    if not (numpy.all(numpy.isfinite(references)) and numpy.all(numpy.isfinite(dividers))):
        raise ModelError("an edge time is not finite")
    first = int(numpy.argmin(numpy.abs(dividers - references[0])))
    if abs(dividers[first] - references[0]) > 0.5 * (references[1] - references[0]):
        raise ModelError("no divider edge within half a period of the first reference edge")
    common = min(len(references), len(dividers) - first)
    return references[:common], dividers[first:first + common] - references[:common]


# the bench

def reported_codes(log, n_div):
    codes = dict(word.split("=") for word in log.split() if word.split("=")[0] in ("band", "ip_code", "ii_code") and word.count("=") == 1)
    if len(codes) != 3:
        raise ModelError(f"the run at N = {n_div} did not report its band and codes")
    return codes


def retune(folder, n_div, band, table):
    """catwalk_rnm_loop locked at N on band with the register block's codes, then N + 1 with the
    codes that follow it, guard unarmed as on a retune; returns (overshoot in percent, its time
    after the change, largest phase error)."""
    parameters = params.load(folder / "model_params.json")
    vint = params.vint_for(parameters, band, n_div * REFERENCE_HZ)
    if vint is None:
        raise ModelError(f"band {band} does not reach {n_div * REFERENCE_HZ / 1e6:.0f} MHz in the model")
    references, dividers, retune_at = retune_response(
        folder / "model_params.json", folder / "model", f"retune_n{n_div}_band{band}", n_div, band, vint,
        table[n_div, band], (RETUNE_DELAY, n_div + 1, *table[n_div + 1, band]), n_div * REFERENCE_HZ, 0.0,
        RETUNE_DELAY + 2e-9 + RETUNE_LENGTH)
    _, errors = paired_errors(references, dividers)
    if len(errors) < 10 or numpy.max(numpy.abs(errors[-10:])) > LOCK_BAND:
        raise ModelError(f"N = {n_div} to {n_div + 1} on band {band}: no lock within {RETUNE_LENGTH * 1e6:.0f} us "
                         f"(last errors up to {numpy.max(numpy.abs(errors[-10:])) * 1e12:.0f} ps)")
    taken_at = dividers[dividers > retune_at][0]
    overshoot, worst = retune_overshoot(dividers, taken_at, n_div + 1)
    return overshoot, worst - retune_at, float(numpy.max(numpy.abs(errors)))


def retune_lines(folder, bands):
    """Overshoot of a retune to N + 1 for each N of RETUNE_N, worst over the bands that the search
    picked at N."""
    import pump_codes
    try:
        table = pump_codes.table(workdir=folder)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        raise ModelError(f"the register block gave no pump codes ({error})") from None
    lines = [f"* retune to N + 1: catwalk_rnm_loop locked at N x 50 MHz on each band that the search picked, "
             f"PFD on and guard unarmed, N + 1 and its codes {RETUNE_DELAY * 1e9:.0f} ns after a reference edge; "
             f"overshoot of the ring averaged over each divider cycle, over (N + 1) x 50 MHz"]
    worst = None
    for n_div in RETUNE_N:
        if n_div not in bands:
            raise ModelError(f"no band was picked at N = {n_div}")
        each = []
        for band in bands[n_div]:
            overshoot, after, peak = retune(folder, n_div, band, table)
            each.append(overshoot)
            lines.append(f"* N = {n_div} to {n_div + 1}, band {band}, ip_code {table[n_div, band][0]} to "
                         f"{table[n_div + 1, band][0]}, ii_code {table[n_div, band][1]} to {table[n_div + 1, band][1]}: "
                         f"{overshoot:.3f}% at {after * 1e6:.2f} us, phase error up to {peak * 1e9:.2f} ns")
        lines.append(f"retune_overshoot_n{n_div}_pct = {max(each):.3f}")
        worst = max(each) if worst is None else max(worst, max(each))
    lines.append(f"retune_overshoot_pct = {worst:.3f}")
    return lines



def jitter_line(parameters, folder, header, netlist, vdd, codes, lines):
    """Random jitter at 800 MHz from noise.py, with the band and codes that catwalk_ctrl chose at N = 16."""
    if not NOISE.is_file():
        return None
    import noise
    import noise_blocks
    band, ip_code, ii_code = int(codes["band"]), int(codes["ip_code"]), int(codes["ii_code"])
    vint = params.vint_for(parameters, band, 16 * REFERENCE_HZ)
    if vint is None:
        raise ModelError(f"band {band} does not reach 800 MHz in the model")
    run_name = (f"noise_blocks for the model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
                f"{noise_blocks.ring_view(netlist)}")
    figures = noise_blocks.measure_blocks(pathlib.Path(folder) / "noise", header, netlist, vdd, band, vint,
                                          ip_code, ii_code, run_name)
    result = noise.jitter(parameters, figures, 16, band, ip_code, ii_code)
    lines.append(f"* jitter: {result['note']}")
    lines += [f"* {line}" if line else "*" for line in noise.table(result).splitlines()]
    lines += jitter_parts(result)
    return result["total_ps"]


def jitter_parts(result):
    """jitter_NAME_ps lines for each group, then each source, of a noise.jitter result."""
    lines, names = [], {}
    for kind in ("by_group_ps", "by_source_ps"):
        parts = result.get(kind)
        if not isinstance(parts, dict) or not parts:
            raise ModelError(f"the jitter estimate holds no {kind}")
        for name, value in parts.items():
            key = "jitter_" + re.sub(r"\W+", "_", name.lower()).strip("_") + "_ps"
            if key in names:
                raise ModelError(f"the jitter of {names[key]!r} and of {name!r} would print under one name, {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"the jitter of {name} is {value}")
            names[key] = name
            lines.append(f"{key} = {value:.3f}")
    return lines


def main():
    started = clock.time()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise SystemExit(f"model: {name} is not set; run it through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for source in CONTROL:
        if not source.is_file():
            raise SystemExit(f"model: {source.relative_to(ROOT)} is missing, so the loop can't run from reset")

    # block figures at this corner
    try:
        parameters, notes = blocks.measure_corner(folder, header, netlist, vdd, corner)
    except (blocks.BlockError, blocks.measure.MeasureError, params.ParameterError) as error:
        raise SystemExit(f"model: {error}")
    params.save(parameters, folder / "model_params.json")
    params.write_simulator_file(parameters, folder / "model_params.txt")
    lines = [f"* block figures in {folder / 'model_params.json'}"]
    lines += [f"* {note}" for note in notes]

    # the model from reset at each N, then the tones
    tones = list(zip(TONE_HZ, [TONE_S] * len(TONE_HZ), tone_phases(len(TONE_HZ))))
    (folder / "tones.txt").write_text("".join(f"{hertz:.9e} {amplitude:.9e} {phase:.9e}\n" for hertz, amplitude, phase in tones))
    try:
        runner = build(folder / "model", "model_lock_tb", [MODEL, *CONTROL, LOCK_BENCH])
        results, bands = {}, {}
        stop = MODULATION + SETTLING + WINDOW
        for n_div in N_VALUES:
            times, errors, log = run(runner, folder / "model", f"lock_n{n_div}", [
                f"+params={folder / 'model_params.txt'}", f"+n_div={n_div}", f"+stop_ns={stop * 1e9:.3f}",
                f"+modulation_ns={MODULATION * 1e9:.3f}", f"+tones={folder / 'tones.txt'}"])
            before = times < MODULATION
            locked = [lock_time(times[before], errors[before], MODULATION)]
            peaking = bandwidth = None
            if locked[0] is not None:
                peaking, bandwidth = peaking_and_bandwidth(TONE_HZ, transfer(times, errors, tones, MODULATION + SETTLING, stop))

            # The search can read a count one apart with another phase of the ring at reset, so
            # the lock time is also taken with the reference started later in its period.
            # The codes are reported just before each run ends.
            codes = [reported_codes(log, n_div)]
            for shift in START_SHIFTS:
                start = FIRST_EDGE + shift
                times, errors, shifted = run(runner, folder / "model", f"lock_n{n_div}_shift{shift * 1e9:.0f}", [
                    f"+params={folder / 'model_params.txt'}", f"+n_div={n_div}", f"+stop_ns={MODULATION * 1e9:.3f}",
                    f"+first_ns={start * 1e9:.3f}", f"+modulation_ns={(MODULATION - PERIOD) * 1e9:.3f}"])
                locked.append(lock_time(times, errors, MODULATION - PERIOD, start))
                codes.append(reported_codes(shifted, n_div))
            bands[n_div] = sorted({int(each["band"]) for each in codes})
            codes = codes[0]
            results[n_div] = (None if None in locked else max(locked), peaking, bandwidth, codes, locked)
    except (ModelError, params.ParameterError) as error:
        raise SystemExit(f"model: {error}")

    unmeasured = []
    lines.append("* peaking and bandwidth: measured on the model with reference tones after lock")
    for n_div, (locked, peaking, bandwidth, codes, each) in results.items():
        lines.append(f"* N = {n_div}: band {codes['band']}, ip_code {codes['ip_code']}, ii_code {codes['ii_code']}; lock times "
                     + ", ".join("none" if value is None else f"{value * 1e6:.2f}" for value in each)
                     + f" us with the reference started {', '.join(f'{(FIRST_EDGE + shift) * 1e9:.0f}' for shift in (0.0, *START_SHIFTS))} ns")
        linear = linear_figures(parameters, n_div, int(codes["band"]), int(codes["ip_code"]), int(codes["ii_code"]))
        if linear is not None:
            lines.append(f"*   loop equations: peaking {linear[0]:.2f} dB, bandwidth {linear[1] / 1e6:.2f} MHz, "
                         f"K_P/2pi {linear[2] / 1e6:.2f} MHz, zeta {linear[3]:.2f}")
        if peaking is None:
            lines.append(f"* N = {n_div}: no lock by {MODULATION * 1e6:.0f} us in the first run, so the tones were not measured")
            unmeasured.append(n_div)
        else:
            lines.append(f"peaking_db = {peaking:.3f}")
            lines.append(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        if locked is None:
            lines.append(f"* N = {n_div}: in some run the phase error never stayed within 100 ps before {MODULATION * 1e6:.0f} us, "
                         "so the lock time is printed as that bound")
            lines.append(f"lock_time_us = {MODULATION * 1e6:.3f}")
        else:
            lines.append(f"lock_time_us = {locked * 1e6:.3f}")

    # A retune that fails leaves retune_overshoot_pct unprinted, so its row reads as not measured,
    # while the peaking, bandwidth and lock-time figures above still reach their rows.
    try:
        lines += retune_lines(folder, bands)
    except (ModelError, params.ParameterError) as error:
        lines.append(f"* retune to N + 1 failed, so retune_overshoot_pct is not printed: {error}")
        print(f"model: retune to N + 1: {error}", file=sys.stderr)

    # The jitter row stands at tt alone, and its noise figures cost about three minutes, so the
    # estimate runs at tt only.
    jitter = None
    if corner == "tt":
        try:
            jitter = jitter_line(parameters, folder, header, netlist, vdd, results[16][3], lines)
        except Exception as error:  # noqa: BLE001 - any failure of the noise estimate fails the bench
            print("\n".join(lines))
            raise SystemExit(f"model: the jitter estimate failed: {error}")
    if jitter is not None:
        lines.append(f"jitter_ps = {jitter:.3f}")

    lines.append(f"cpu_minutes = {(resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime) / 60:.2f}")
    lines.append(f"* wall time {clock.time() - started:.0f} s")
    print("\n".join(lines))
    if unmeasured:
        print(f"model: no lock at N = {', '.join(map(str, unmeasured))}, so peaking and bandwidth are not measured there", file=sys.stderr)
        return 1
    return 0
