#!/usr/bin/env python3
"""Bias start bench: the tail path from bias enable, with fast driven as catwalk_ctrl drives it."""

import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import runner  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHAIN = ROOT / "top/catwalk_chain.spice"
CONTROL = ROOT / "rtl/catwalk_ctrl.sv"
REFERENCE_PERIOD = 20e-9
ENABLE_AT = 10e-9
EDGE = 100e-12
BAND = 8
SOURCES = {"band_dac": "ib", "vtoi_prop": "ip", "vtoi_int": "ii"}
TAIL_PORTS = "vdd vss bias_en fast vint vp band3 band2 band1 band0 iref_cpp iref_cpi vref vmid".split()

# The ring's isum diode (three units) and the twelve tail units that mirror it, as in cells/ring.sch:
# every unit has its own 600 ohm resistor, and the units of the diode or of one half stage share a source
UNIT = "sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145"
UNIT_RESISTOR = "sky130_fd_pr__res_high_po_1p41 L=1.4"


def controller_timing(text):
    """(end of the bias wait, opening of the first window, its close) in seconds after reset is
    released, the shortest that catwalk_ctrl gives.

    The reset synchroniser takes at least one reference cycle, the wait BIAS_CYCLES more, and
    bias_fast falls on the wait's last edge. The first window then restarts, settles and counts."""
    constants = {}
    for name in ("BIAS_CYCLES", "SETTLE_CYCLES", "WINDOW_CYCLES"):
        found = re.findall(rf"(?m)^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise MeasureError(f"catwalk_ctrl: {len(found)} definitions of {name}")
        constants[name] = int(found[0])
    wait_end = (constants["BIAS_CYCLES"] + 1) * REFERENCE_PERIOD
    window_open = wait_end + (constants["SETTLE_CYCLES"] + 2) * REFERENCE_PERIOD
    return wait_end, window_open, window_open + constants["WINDOW_CYCLES"] * REFERENCE_PERIOD


def waveform(time, current):
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasureError("time and current must be equal one-dimensional arrays of two or more points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise MeasureError("the waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, current


def error_pct(time, current, final, at):
    """Distance of a current from its final value at one time, in percent of that value."""
    time, current = waveform(time, current)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run")
    if not numpy.isfinite(final) or final == 0:
        raise MeasureError(f"final value {final!r} can't scale an error")
    return float(100 * abs(numpy.interp(at, time, current) - final) / abs(final))


def worst_error_pct(time, current, final, start, stop):
    """Largest error_pct from start to stop."""
    time, current = waveform(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = time[(time > start) & (time < stop)]
    return max(error_pct(time, current, final, at) for at in [start, *inside, stop])


def printed(text, names):
    """Values that an ngspice print command wrote, one line each as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} printed values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]} is not a number") from None
    return values


def tail_subcircuit(chain_text):
    """catwalk_chain without its ring and d2c, as bias_start_tail. Each current into isum passes
    its own sense source, and isum_ring becomes a port for the load."""
    ports, body = None, []
    for line in logical_lines(chain_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "catwalk_chain":
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            break
        if ports is None:
            continue
        block = words[-1].lower()
        if block in ("ring", "d2c"):
            continue
        if block in SOURCES:
            if words.count("isum") != 1:
                raise MeasureError(f"catwalk_chain's {words[0]} does not meet isum exactly once")
            words[words.index("isum")] = f"isum_{SOURCES[block]}"
            body.append(f"vsense_{SOURCES[block]} isum_{SOURCES[block]} isum 0")
        body.append(" ".join(words))
    if ports is None:
        raise MeasureError("no .subckt catwalk_chain")
    missing = [block for block, name in SOURCES.items() if f"vsense_{name} " not in "\n".join(body) + "\n"]
    if missing:
        raise MeasureError(f"catwalk_chain has no {', '.join(missing)}")
    if not any(line.split()[0].lower() == "vsense" for line in body):
        raise MeasureError("catwalk_chain has no vsense source to the ring")
    used = {word.lower() for line in body for word in line.split()[1:]}
    ports = [port for port in ports if port.lower() in used]
    if [port.lower() for port in ports] != TAIL_PORTS:
        raise MeasureError(f"catwalk_chain's tail path has ports {' '.join(ports)}, not {' '.join(TAIL_PORTS)}")
    return "\n".join([f".subckt bias_start_tail {' '.join(ports)} isum_ring", *body, ".ends bias_start_tail"])


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def body(vdd, wait_end, transient):
    bands = [tuning.level(BAND, bit, vdd) for bit in (3, 2, 1, 0)]
    if transient:
        enable = runner.buffered("enable", "bias_en", f"pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {vdd})")
        fast = runner.buffered("fast", "fast", f"pwl(0 {vdd} {ENABLE_AT + wait_end:.6e} {vdd} "
                                               f"{ENABLE_AT + wait_end + EDGE:.6e} 0)")
    else:
        enable, fast = ["venable bias_en 0 {vdd}"], ["vfast fast 0 0"]
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        *enable,
        *fast,
        *(f"vband{3 - index} band{3 - index} 0 {level}" for index, level in enumerate(bands)),
        "* preset: vint on vmid and vp on vref",
        f"xtail vdd 0 bias_en fast vmid vref band3 band2 band1 band0 iref_cpp iref_cpi vref vmid isum_ring bias_start_tail",
        f"xpump_cpp iref_cpp iref_cpp 0 0 {tuning.PUMP_DIODE}",
        f"xpump_cpi iref_cpi iref_cpi 0 0 {tuning.PUMP_DIODE}",
        "* ring load",
        *(f"xdiode{index} isum_ring isum_ring diode_source 0 {UNIT}" for index in range(3)),
        *(f"xdiode_r{index} 0 diode_source 0 {UNIT_RESISTOR}" for index in range(3)),
        *(f"xtail{index} vdd isum_ring tail_source{index // 2} 0 {UNIT}" for index in range(12)),
        *(f"xtail_r{index} 0 tail_source{index // 2} 0 {UNIT_RESISTOR}" for index in range(12)),
    ])


VECTORS = ["i(v.xtail.vsense_ib)", "i(v.xtail.vsense_ip)", "i(v.xtail.vsense_ii)", "i(v.xtail.vsense)"]


def main():
    environment = tuning.Environment("bias_start")
    try:
        wait_end, window_open, window_close = controller_timing(CONTROL.read_text())
        tail = tail_subcircuit(CHAIN.read_text())
    except (OSError, MeasureError) as error:
        raise SystemExit(f"bias_start: {error}")

    def simulate(name, transient, control):
        deck = "\n".join([
            f"* catwalk-spine bias_start {name}",
            environment.header,
            f".include {name}_cells.spice",
            f".param vdd={environment.vdd}",
            tail,
            body(environment.vdd, wait_end, transient),
            ".option method=gear",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            control,
            "quit",
            ".endc",
            ".end", ""])
        (environment.folder / f"{name}_cells.spice").write_text(environment.with_kit_cells(deck))
        try:
            return ngspice.run(environment.folder, name, deck, label="bias_start")
        except ngspice.SimulationError as error:
            raise SystemExit(f"bias_start: {error}") from None

    stop = ENABLE_AT + window_close + 50e-9
    wave = environment.folder / "start.txt"
    wave.unlink(missing_ok=True)
    simulate("start", True, f"tran 1n {stop:.6e} 0 2n\nwrdata {wave.name} {' '.join(VECTORS)}")
    log = simulate("final", False, "op\n" + "\n".join(f"print {vector}" for vector in VECTORS))
    try:
        table = measure.distinct_times(measure.read_table(wave, ["time", *VECTORS]))
        final = printed(log, VECTORS)
        time = table["time"]
        figures = {}
        for name, vector in (("error_pct", "i(v.xtail.vsense_ib)"), ("isum_error_pct", "i(v.xtail.vsense)")):
            prefix = name.replace("error_pct", "")
            figures[name] = error_pct(time, table[vector], final[vector], ENABLE_AT + wait_end)
            figures[f"{prefix}window_open_error_pct"] = error_pct(time, table[vector], final[vector], ENABLE_AT + window_open)
            figures[f"{prefix}window_error_pct"] = worst_error_pct(time, table[vector], final[vector],
                                                                   ENABLE_AT + window_open, ENABLE_AT + window_close)
    except MeasureError as error:
        raise SystemExit(f"bias_start: {error}")

    print(f"* band {BAND}; the wait ends {wait_end * 1e9:.0f} ns after enable, and the first window counts from "
          f"{window_open * 1e9:.0f} to {window_close * 1e9:.0f} ns", file=sys.stderr)
    for vector, name in zip(VECTORS, ("ib", "ip", "ii", "isum")):
        print(f"{name}_final_ua = {final[vector] * 1e6:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

if __name__ == "__main__":
    main()
