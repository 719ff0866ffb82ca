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
    parameters = params.load(parameters_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    natural = params.ring_frequency(parameters, params.isum(parameters, band, vint))[0]
    scale = f_free_hz / natural
    file = folder / "step_params.txt"
    params.write_simulator_file(parameters, file)
    runner = build(folder, "model_loop_tb", [MODEL, LOOP_BENCH], "icarus")

    # The ring counts from time zero, so divider edge k (from 1) comes N k / f after it plus the
    # divider delay. We enable the PFD 2 ns ahead of the reference, as the transistor run does.
    divider_period = n_div / f_free_hz
    edges_before = math.ceil((100e-9 + early_s) / divider_period)
    divider_edge = edges_before * divider_period + parameters["divider_delay_s"]
    first = divider_edge - early_s
    enable = first - 2e-9
    arguments = [f"+params={file}", f"+band={band}", f"+ip_code={ip_code}", f"+ii_code={ii_code}", f"+n_div={n_div}",
                 f"+ring_scale={scale:.15g}", f"+vint_start={vint:.9f}", f"+first_ns={first * 1e9:.6f}",
                 f"+enable_ns={enable * 1e9:.6f}", f"+stop_ns={(enable + length_s) * 1e9:.6f}"]
    times, errors, _ = run(runner, folder, "step", arguments)
    after = times >= first - 1e-12
    return times[after] - enable, errors[after]


# the bench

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
        results = {}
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
            for shift in START_SHIFTS:
                start = FIRST_EDGE + shift
                times, errors, _ = run(runner, folder / "model", f"lock_n{n_div}_shift{shift * 1e9:.0f}", [
                    f"+params={folder / 'model_params.txt'}", f"+n_div={n_div}", f"+stop_ns={MODULATION * 1e9:.3f}",
                    f"+first_ns={start * 1e9:.3f}"])
                locked.append(lock_time(times, errors, MODULATION - PERIOD, start))
            codes = dict(word.split("=") for word in log.split() if word.split("=")[0] in ("band", "ip_code", "ii_code") and word.count("=") == 1)
            if len(codes) != 3:
                raise ModelError(f"the run at N = {n_div} did not report its band and codes")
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
