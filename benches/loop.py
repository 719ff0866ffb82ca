#!/usr/bin/env python3
"""Loop bench: presets from tuning runs, a settling run and ten reference cycles on transistors."""

import argparse
import functools
import os
import pathlib
import re
import resource
import subprocess
import sys
import time as clock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
FREE_RUN = 200e-9
SETTLE = 3e-6
EARLY = 3e-9
STEP = 25e-12
SHORT_FREE_RUN = 100e-9
SHORT_CYCLES = 10
SHORT_EARLY = 300e-12

# The whole loop on transistors runs about 55 s for every 40 ns at tt on this machine, so 3.2 us
# would take over an hour. The settling run therefore uses stand-ins for the ring, d2c and divider
# fitted at the corner, and the transistor loop runs ten reference cycles from lock.
STAND_INS = ("ring", "d2c", "divider", "spine")


def subcircuits(text):
    """{name: text} of every .subckt in a netlist."""
    return {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}


@functools.cache
def kit_cells():
    return subcircuits(KIT_CELLS.read_text())


def kit_cell(name):
    found = kit_cells().get(name)
    if found is None:
        raise SystemExit(f"loop: the kit has no {name}")
    return found


def with_kit_cells(cells):
    """Add the kit standard cells that a netlist uses and does not define."""
    used = {"sky130_fd_sc_hd__clkbuf_4", *(name.lower() for name in re.findall(r"(?i)\bsky130_fd_sc_hd__\w+", cells))}
    for name in sorted(used - set(subcircuits(cells))):
        cells += "\n" + kit_cell(name)
    return cells


def replaced(cells, stand_ins):
    """The netlist with some subcircuits swapped for others of the same name."""
    own = subcircuits(cells)
    for name, text in stand_ins.items():
        cells = cells.replace(own[name], "") if name in own else cells
        cells += "\n" + text
    return cells


def fitted_ring(points, vdd):
    """A current-controlled oscillator through the measured (isum, volts, hertz) points."""
    current, volts, hertz = (numpy.array(column) for column in zip(*points))
    gain, offset = numpy.polyfit(current, hertz, 1)
    resistance, threshold = numpy.polyfit(current, volts, 1)
    low, high = 0.0, 2e-3
    return "\n".join([
        ".subckt ring vdd vss isum outp outn",
        f"vthreshold threshold vss {threshold:.6g}",
        f"rdiode isum threshold {resistance:.6g}",
        "acontrol isum dclock oscillator",
        f".model oscillator d_osc(cntl_array=[{threshold + low * resistance:.6g} {threshold + high * resistance:.6g}] "
        f"freq_array=[{max(offset + gain * low, 1e6):.6g} {offset + gain * high:.6g}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)",
        "ainvert dclock dclockb not_gate",
        ".model not_gate d_inverter(rise_delay=1p fall_delay=1p)",
        "aout [dclock dclockb] [outp outn] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)",
        ".ends ring"]), gain


def fitted_divider(n_div, delay, vdd):
    return "\n".join([
        ".subckt divider vdd vss clk n4 n3 n2 n1 n0 out",
        "ain [clk] [dclk] to_digital",
        ".model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)",
        "adivide dclk dout count",
        f".model count d_fdiv(div_factor={n_div} high_cycles=2 i_count=0 rise_delay={max(delay, 1e-12):.6g} fall_delay={max(delay, 1e-12):.6g})",
        "aout [dout] [out] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)",
        ".ends divider"])


BUFFER_D2C = """.subckt d2c vdd vss inp inn out
ain [inp] [din] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aout [din] [out] to_analog
.model to_analog dac_bridge(out_low=0 out_high=VDD t_rise=80p t_fall=80p)
.ends d2c"""

SPINE_LOAD = """.subckt spine vdd vss in tap0 tap1 tap2 tap3
cin in vss 25f
r0 tap0 vss 1meg
r1 tap1 vss 1meg
r2 tap2 vss 1meg
r3 tap3 vss 1meg
.ends spine"""


def buffered(name, output, waveform):
    """A bench input: a source with real edges through 50 Ohm and a kit clock buffer."""
    return [f"v{name} {name}_source 0 {waveform}",
            f"r{name} {name}_source {name}_in 50",
            f"x{name} {name}_in 0 0 bench bench {output} sky130_fd_sc_hd__clkbuf_4"]


class Bench:
    def __init__(self, folder, header, cells, vdd, n_div):
        self.folder, self.vdd, self.n_div = folder, vdd, n_div
        self.header, self.cells = header, with_kit_cells(cells)

    def simulate(self, name, body, analysis, vectors, cells=None):
        """Run one deck and return its wrdata table."""
        wave = self.folder / f"{name}.txt"
        wave.unlink(missing_ok=True)
        (self.folder / f"{name}_cells.spice").write_text(cells or self.cells)
        deck = "\n".join([
            f"* catwalk-spine {name}",
            self.header,
            f".include {name}_cells.spice",
            f'.include "{ROOT / "top/catwalk_top.spice"}"',
            f".param vdd={self.vdd}",
            body,
            "* The TSPC divider's dynamic nodes float at DC, and at ff and -40 C the operating point",
            "* fails without a shunt. 1 TOhm puts under 2 pA on a node, far below the hold budget.",
            ".option method=trap rshunt=1e12",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            analysis,
            f"wrdata {wave.name} {' '.join(vectors)}",
            "quit",
            ".endc",
            ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        started = clock.time()
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        print(f"* {name}: {clock.time() - started:.0f} s", file=sys.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error", text) or "simulation interrupted" in text.lower():
            raise SystemExit(f"loop: ngspice failed in {name}, see {log}")
        return measure.distinct_times(measure.read_table(wave, ["time"]))

    def level(self, value, index):
        return self.vdd if (value >> index) & 1 else 0

    # tuning runs

    def tune(self, band, vint):
        """(isum, isum volts, hertz) of the ring with a band code and a fixed integral node."""
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            f"vint vint 0 {vint:.4f}",
            *(f"vband{index} band{index} 0 {self.level(band, index)}" for index in range(4)),
            "xchain vdd 0 vdd vint vref band3 band2 band1 band0 iref_cpp iref_cpi vref vmid outp outn clk catwalk_chain",
            "* divider and spine inputs",
            "cload clk 0 30f",
            "rcpp iref_cpp 0 70k",
            "rcpi iref_cpi 0 70k",
        ])
        table = self.simulate(f"tune_b{band}_v{vint:.3f}", body, "tran 20p 50n 0 20p", ["v(clk)", "i(v.xchain.vsense)", "v(xchain.isum)"])
        late = table["time"] > 20e-9
        hertz = measure.frequency(table["time"], table["v(clk)"], self.vdd / 2, 20e-9, 50e-9)
        return float(numpy.mean(table["i(v.xchain.vsense)"][late])), float(numpy.mean(table["v(xchain.isum)"][late])), hertz

    def vmid(self):
        body = "vdd vdd 0 {vdd}\nxbias vdd 0 vdd i1 i2 i3 i4 i5 vref vmid bias\n" + "\n".join(
            f"rload{index} i{index} 0 70k" for index in range(1, 6))
        return float(self.simulate("bias", body, "tran 1n 2n", ["v(vmid)"])["v(vmid)"][-1])

    def presets(self, target):
        """Band by successive approximation at vmid, then the vint that the measured slope predicts."""
        tried = {}

        def at(band, vint):
            key = (band, round(vint, 4))
            if key not in tried:
                tried[key] = self.tune(band, vint)
            return tried[key][2]

        vmid = self.vmid()
        band = 0
        for bit in (8, 4, 2, 1):
            if at(band | bit, vmid) <= target:
                band |= bit
        candidates = [band] + [other for other in (band - 1, band + 1) if 0 <= other <= 15]
        band = min(candidates, key=lambda code: abs(at(code, vmid) - target))
        low, high = at(band, vmid), at(band, vmid + 0.2)
        slope = (high - low) / 0.2
        if slope <= 0:
            raise SystemExit(f"loop: the ring does not speed up with vint (slope {slope:g} Hz/V)")
        vint = min(max(vmid + (target - low) / slope, 0.4), 1.3)
        return band, vint, vmid, slope, tried

    # loop runs

    def loop_body(self, band, vint, reference_delay, enable_at, codes):
        period = PERIOD
        rise, fall = f"{enable_at:.12e}", f"{enable_at + 100e-12:.12e}"
        return "\n".join([
            "vdd vdd 0 {vdd}",
            "vbench bench 0 {vdd}",
            *buffered("reference", "reference",
                      f"pulse(0 {self.vdd} {reference_delay:.12e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"),
            *buffered("enable", "pfd_en", f"pwl(0 0 {rise} 0 {fall} {self.vdd})"),
            *buffered("hold", "hold", f"pwl(0 {self.vdd} {rise} {self.vdd} {fall} 0)"),
            "* static codes of the controller",
            "vbias_en bias_en 0 {vdd}",
            "vguard_en guard_en 0 0",
            "* the guard latch has no power-up state, so the controller clears it in reset",
            *buffered("clear", "guard_clr", f"pwl(0 {self.vdd} 5n {self.vdd} 5.1n 0)"),
            "vpreset preset 0 0",
            *(f"vband{index} band{index} 0 {self.level(band, index)}" for index in range(4)),
            *(f"vip{index} ip{index} 0 {self.level(codes['ip'], index)}" for index in range(5)),
            *(f"vii{index} ii{index} 0 {self.level(codes['ii'], index)}" for index in range(5)),
            *(f"vn{index} n{index} 0 {self.level(self.n_div, index)}" for index in range(5)),
            "xtop vdd 0 reference bias_en pfd_en guard_en guard_clr preset hold band3 band2 band1 band0 "
            "ip4 ip3 ip2 ip1 ip0 ii4 ii3 ii2 ii1 ii0 n4 n3 n2 n1 n0 guard slip div tap0 tap1 tap2 tap3 catwalk_top",
            *(f"ctap{index} tap{index} 0 150f" for index in range(4)),
            f".param vint_start={vint:.4f}",
            f".ic v(xtop.vint)={vint:.4f}",
        ])

    def free_then_locked(self, name, band, vint, codes, free_run, early, length, vectors, cells=None):
        """Free-running pass with the PFD off, then the same start with the reference placed early."""
        free = self.simulate(f"{name}_free", self.loop_body(band, vint, 1e-9, 1e-3, codes),
                             f"tran {STEP} {free_run:.6e} 0 {STEP}", ["v(div)", "v(xtop.clk)", "v(reference_source)", "v(reference)"], cells)
        free_hz = measure.frequency(free["time"], free["v(xtop.clk)"], self.vdd / 2, free_run / 2, free_run)
        buffer_delay = float(numpy.median(measure.phase_errors(
            measure.crossings(free["time"], free["v(reference_source)"], self.vdd / 2, "rise"),
            measure.crossings(free["time"], free["v(reference)"], self.vdd / 2, "rise"))[1]))
        dividers = measure.crossings(free["time"], free["v(div)"], self.vdd / 2, "rise")
        dividers = dividers[dividers > free_run / 3]
        if len(dividers) < 1:
            raise SystemExit(f"loop: the divider gave no edge in {name}_free")
        next_edge = dividers[-1]
        while next_edge < free_run - 20e-9:
            next_edge += self.n_div / free_hz
        next_edge += self.n_div / free_hz
        first_reference = next_edge - early - buffer_delay
        reference_delay = first_reference - PERIOD * numpy.floor(first_reference / PERIOD)
        enable_at = first_reference - 2e-9
        run = self.simulate(name, self.loop_body(band, vint, reference_delay, enable_at, codes),
                            f"tran {STEP} {enable_at + length:.6e} 0 {STEP}", vectors, cells)
        return free_hz, enable_at, run


def pump_codes(band, n_div):
    """Pump codes that the register block will set; fixed here at the 800 MHz design point."""
    return {"ip": 14, "ii": 10}


def phase_record(run, vdd, enable_at):
    references = measure.crossings(run["time"], run["v(reference)"], vdd / 2, "rise")
    dividers = measure.crossings(run["time"], run["v(div)"], vdd / 2, "rise")
    return measure.phase_errors(references, dividers[dividers > enable_at])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("entry", nargs="?", choices=("loop", "model"), default="loop")
    parser.add_argument("--n", type=int, default=int(os.environ.get("CATWALK_N", 16)))
    arguments = parser.parse_args()
    if arguments.entry == "model":
        import model_bench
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
    bench = Bench(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), cells, vdd, arguments.n)
    target = arguments.n * REFERENCE_HZ

    # presets from the blocks at this corner
    band, vint, vmid, slope, tried = bench.presets(target)
    for (code, volts), (current, _, hertz) in sorted(tried.items()):
        print(f"* tune band {code} vint {volts:.3f} V: isum {current * 1e6:.1f} uA, {hertz / 1e6:.1f} MHz", file=sys.stderr)
    codes = pump_codes(band, arguments.n)

    # ten reference cycles on transistors, started in lock with the reference slightly early
    short_free_hz, short_enable, short = bench.free_then_locked(
        "transistor", band, vint, codes, SHORT_FREE_RUN, SHORT_EARLY, SHORT_CYCLES * PERIOD,
        ["v(reference)", "v(div)", "v(xtop.clk)", "i(vdd)", "v(xtop.vint)", "v(xtop.vp)", "v(guard)"])
    short_times, short_errors = phase_record(short, vdd, short_enable)
    clocks = measure.crossings(short["time"], short["v(xtop.clk)"], vdd / 2, "rise")
    dividers = short_times
    counts = [int(numpy.sum((clocks > start) & (clocks <= end))) for start, end in zip(dividers[:-1], dividers[1:])]
    divider_delay = float(numpy.median([edge - clocks[clocks < edge][-1] for edge in dividers if numpy.any(clocks < edge)]))
    vint_change = float(numpy.mean(short["v(xtop.vint)"][-50:]) - short["v(xtop.vint)"][numpy.searchsorted(short["time"], short_enable)])
    power = measure.average_power(short["time"], short["i(vdd)"], vdd, short_enable + PERIOD, short["time"][-1])

    # settling run with the ring, d2c and divider fitted at this corner
    near = [point for (code, _), point in tried.items() if abs(code - band) <= 1]
    ring_text, ring_gain = fitted_ring(near, vdd)
    settling_cells = with_kit_cells(replaced(bench.cells, {
        "ring": ring_text, "d2c": BUFFER_D2C.replace("VDD", f"{vdd}"), "divider": fitted_divider(arguments.n, divider_delay, vdd), "spine": SPINE_LOAD}))
    free_hz, enable_at, run = bench.free_then_locked(
        "settling", band, vint, codes, FREE_RUN + 60e-9, EARLY, SETTLE,
        ["v(reference)", "v(div)", "v(xtop.vint)", "v(xtop.vp)", "v(guard)"], settling_cells)
    edge_times, errors = phase_record(run, vdd, enable_at)
    numpy.savetxt(folder / "phase_error.csv", numpy.column_stack([edge_times - enable_at, errors]),
                  delimiter=",", header="time_after_enable_s,phase_error_s", comments="")
    settled = measure.settling_time(edge_times - enable_at, errors, 100e-12)
    cpu_minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60

    if behavioural:
        print(f"* bring-up stand-ins in every run: {', '.join(behavioural)}")
    print("* presets, from tuning runs of bias, band DAC, converters, ring and d2c on transistors")
    print(f"band = {band}")
    print(f"vint_preset_v = {vint:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"vint_gain_mhz_per_v = {slope / 1e6:.2f}")
    print(f"ring_gain_mhz_per_ua = {ring_gain / 1e12:.4f}")
    print("* settling run: transistor bias, PFD, pumps, converters and band DAC; ring, d2c and divider fitted at this corner")
    print(f"f_free_mhz = {free_hz / 1e6:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_error_ps = {measure.lock_error(errors, 10) * 1e12:.2f}")
    if settled is not None:
        print(f"settle_us = {settled * 1e6:.3f}")
    print(f"vint_final_v = {float(numpy.mean(run['v(xtop.vint)'][-200:])):.4f}")
    print("* transistor run: every block on transistors, ten reference cycles from lock with the reference 300 ps early")
    print(f"transistor_f_free_mhz = {short_free_hz / 1e6:.3f}")
    print(f"transistor_count_min = {min(counts)}")
    print(f"transistor_count_max = {max(counts)}")
    print(f"transistor_first_error_ps = {short_errors[0] * 1e12:.1f}")
    print(f"transistor_last_error_ps = {short_errors[-1] * 1e12:.1f}")
    print(f"transistor_vint_change_mv = {vint_change * 1e3:.3f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.1f}")
    print(f"guard_high_v = {max(float(numpy.max(table['v(guard)'][table['time'] > 10e-9])) for table in (short, run)):.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
