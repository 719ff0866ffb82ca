#!/usr/bin/env python3
"""Transistor runs shared by the loop, model, noise and budget benches: kit cells, the piped simulator and the whole top."""

import functools
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
FREE_RUN = 100e-9
LENGTH = 1.4e-6
# The whole run goes on past LENGTH, in steps of CHECK_CYCLES reference cycles, until the error has
# settled with CYCLES cycles inside the band after it, and fails at SETTLE_LIMIT after enable.
SETTLE_LIMIT = 5e-6
CHECK_CYCLES = 10
PRESET_TOLERANCE = 0.01
EARLY = 3e-9
STEP = 25e-12
LOCK_BAND = 100e-12
EDGE = 100e-12
CYCLES = 10
VECTORS = ["v(reference)", "v(div)", "v(xtop.clk)", "v(xtop.outp)", "v(xtop.outn)",
           "v(xtop.vint)", "v(xtop.vp)", "v(guard)", "i(vdd)"]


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


def with_kit_cells(cells, beside=""):
    """Add the kit standard cells that a netlist, or a file included beside it, uses and does not define."""
    used = {"sky130_fd_sc_hd__clkbuf_4", *(name.lower() for name in re.findall(r"(?i)\bsky130_fd_sc_hd__\w+", cells + beside))}
    for name in sorted(used - set(subcircuits(cells))):
        cells += "\n" + kit_cell(name)
    return cells


def ports(text):
    """Port names of a .subckt block, in order."""
    first = re.sub(r"\n\+", " ", text).split("\n", 1)[0]
    return [name for name in first.split()[2:] if "=" not in name]


def instances(text):
    """(nodes, subcircuit) of every X line in a .subckt block, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines()[1:]:
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0][0] in "Xx":
            if len(fields) < 3:
                raise SystemExit(f"loop: can't read the instance line '{line.strip()}'")
            found.append((fields[1:-1], fields[-1].lower()))
    return found


def divider_state_nodes(cells, top_text):
    """Flattened names of the q output of every flop in the divider, where a flop is any
    subcircuit with ports clk, d and q."""
    own = subcircuits(cells)
    if "divider" not in own:
        raise SystemExit("loop: the netlist has no divider")
    flops = {name: [port.lower() for port in ports(text)] for name, text in own.items()}
    flops = {name: names for name, names in flops.items() if {"clk", "d", "q"} <= set(names)}
    divider_ports = [port.lower() for port in ports(own["divider"])]
    placed = [nodes for nodes, name in instances(subcircuits(top_text)["catwalk_top"]) if name == "divider"]
    if len(placed) != 1 or len(placed[0]) != len(divider_ports):
        raise SystemExit("loop: catwalk_top does not hold exactly one divider with its ports")
    names = []
    for nodes, name in instances(own["divider"]):
        if name not in flops:
            continue
        if len(nodes) != len(flops[name]):
            raise SystemExit(f"loop: a {name} in the divider has {len(nodes)} nodes for {len(flops[name])} ports")
        net = nodes[flops[name].index("q")].lower()
        top_net = placed[0][divider_ports.index(net)] if net in divider_ports else f"xdivider.{net}"
        names.append(f"xtop.{top_net}")
    return names


def replaced(cells, stand_ins):
    """The netlist with some subcircuits swapped for others of the same name."""
    own = subcircuits(cells)
    for name, text in stand_ins.items():
        cells = cells.replace(own[name], "") if name in own else cells
        cells += "\n" + text
    return cells


def buffered(name, output, waveform):
    """A bench input: a source with real edges through 50 Ohm and a kit clock buffer."""
    return [f"v{name} {name}_source 0 {waveform}",
            f"r{name} {name}_source {name}_in 50",
            f"x{name} {name}_in 0 0 bench bench {output} sky130_fd_sc_hd__clkbuf_4"]


def without_pauses(text):
    """A log without the lines that ngspice prints when a transient pauses at a stop condition.

    ngspice reports the pause under doAnalyses with whatever error message an earlier step left
    behind (after gmin stepping, "Too many iterations without convergence"), so the doAnalyses
    line right after each "condition met" goes, whatever it says."""
    kept, stopped = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if stopped and stripped.startswith("doAnalyses:"):
            stopped = False
            continue
        if re.fullmatch(r"(tran )?simulation interrupted", stripped):
            continue
        if stripped:
            stopped = "condition met: stop" in stripped
        kept.append(line)
    return "\n".join(kept)


class PipedNgspice:
    """ngspice in pipe mode, driven line by line, with everything it prints copied to log."""

    def __init__(self, folder, deck, log):
        self.log, self.marks = log, 0
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, *commands):
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SystemExit(f"loop: ngspice ended early, see {self.log.name}") from None

    def wait(self):
        """Read what ngspice prints until it has done every command sent so far."""
        self.marks += 1
        mark = f"@@done{self.marks}"
        self.send(f"echo {mark}")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                self.log.flush()
                found = ngspice.failures(without_pauses("".join(lines)))
                if found:
                    raise SystemExit(f"loop: ngspice failed ({found[0]}), see {self.log.name}")
                return
            lines.append(line)
        self.log.flush()
        raise SystemExit(f"loop: ngspice ended before it had done its commands, see {self.log.name}")

    def cpu(self):
        """CPU seconds that ngspice has used so far, from /proc, or None where /proc can't tell."""
        try:
            fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return None

    def close(self):
        self.send("quit")
        for line in self.process.stdout:
            self.log.write(line)
        if self.process.wait() != 0:
            raise SystemExit(f"loop: ngspice exited with status {self.process.returncode}, see {self.log.name}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


class Bench:
    def __init__(self, folder, header, cells, vdd, n_div, step=STEP, clock_ratio=1, initial=""):
        self.folder, self.vdd, self.n_div = folder, vdd, n_div
        self.header, self.cells = header, with_kit_cells(cells, (ROOT / "top/catwalk_top.spice").read_text())
        self.step, self.clock_ratio, self.initial = step, clock_ratio, initial

    def deck(self, name, body, vectors, control):
        (self.folder / f"{name}_cells.spice").write_text(self.cells)
        return "\n".join([
            f"* catwalk-spine {name}",
            self.header,
            f".include {name}_cells.spice",
            f'.include "{ROOT / "top/catwalk_top.spice"}"',
            f".param vdd={self.vdd}",
            body,
            f".save {' '.join(vectors)}",
            "* The TSPC divider's dynamic nodes float at DC, and at ff and -40 C the operating point",
            "* fails without a shunt. 1 TOhm puts under 2 pA on a node, far below the hold budget.",
            ".option method=trap rshunt=1e12",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            ".endc",
            ".end", ""])

    def simulate(self, name, body, analysis, vectors):
        """Run one deck and return its wrdata table."""
        wave = self.folder / f"{name}.txt"
        wave.unlink(missing_ok=True)
        deck = self.deck(name, body, vectors, [analysis, f"wrdata {wave.name} {' '.join(vectors)}", "quit"])
        try:
            ngspice.run(self.folder, name, deck, label="loop")
        except ngspice.SimulationError as error:
            raise SystemExit(f"loop: {error}") from None
        return measure.distinct_times(measure.read_table(wave, ["time"]))

    def simulate_until(self, name, body, stop, checks, done, vectors):
        """Run a transient to stop that pauses at each time in checks and ends at the first pause
        where done(table of the reference and divider) holds; returns the wrdata table and the
        pauses as (time, CPU seconds of the simulator so far)."""
        wave = self.folder / f"{name}.txt"
        check = self.folder / f"{name}_check.txt"
        for path in (wave, check):
            path.unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text(self.deck(name, body, vectors, []))
        log = open(self.folder / f"{name}.log", "w")
        simulator = PipedNgspice(self.folder, f"{name}.sp", log)
        pauses = []
        try:
            simulator.send("set noaskquit", f"stop when time > {checks[0]:.9e}", f"tran {self.step} {stop:.9e} 0 {self.step}")
            for number, at in enumerate(checks):
                simulator.send(f"wrdata {check.name} v(reference) v(div)")
                simulator.wait()
                table = measure.distinct_times(measure.read_table(check, ["time", "v(reference)", "v(div)"]))
                reached = float(table["time"][-1])
                pauses.append((reached, simulator.cpu()))
                if reached < min(at, stop) - 2 * self.step:
                    raise SystemExit(f"loop: {name} stopped at {reached * 1e9:.1f} ns short of its pause at "
                                     f"{at * 1e9:.1f} ns, see {log.name}")
                if done(table) or reached >= stop - 2 * self.step:
                    break
                following = [f"stop when time > {checks[number + 1]:.9e}"] if number + 1 < len(checks) else []
                simulator.send("delete all", *following, "resume")
            simulator.send(f"wrdata {wave.name} {' '.join(vectors)}")
            simulator.wait()
            simulator.close()
        finally:
            simulator.kill()
            log.close()
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        found = ngspice.failures(without_pauses(text))
        if found:
            raise SystemExit(f"loop: ngspice failed in {name} ({found[0]}), see {self.folder / f'{name}.log'}")
        print(f"* loop {name}: paused at " + ", ".join(
            f"{time * 1e9:.0f} ns" + ("" if seconds is None else f" ({seconds:.0f} CPU s)") for time, seconds in pauses), file=sys.stderr)
        return measure.distinct_times(measure.read_table(wave, ["time"])), pauses

    def level(self, value, index):
        return self.vdd if (value >> index) & 1 else 0

    def code_sources(self, name, width, value, value_after, at):
        """One source a bit of a code; each bit that differs in value_after steps at time at."""
        lines = []
        for index in range(width):
            before, after = self.level(value, index), self.level(value_after, index)
            if at is None or after == before:
                lines.append(f"v{name}{index} {name}{index} 0 {before}")
            else:
                lines.append(f"v{name}{index} {name}{index} 0 pwl(0 {before} {at:.12e} {before} {at + EDGE:.12e} {after})")
        return lines

    # tuning runs

    def tune(self, band, vint):
        """(isum, isum volts, hertz) of the ring with a band code and a fixed integral node."""
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            f"vint vint 0 {vint:.4f}",
            *(f"vband{index} band{index} 0 {self.level(band, index)}" for index in range(4)),
            "xchain vdd 0 vdd 0 vint vref band3 band2 band1 band0 iref_cpp iref_cpi vref vmid outp outn clk catwalk_chain",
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
        body = "vdd vdd 0 {vdd}\nxbias vdd 0 0 vdd i1 i2 i3 i4 i5 vref vmid bias\n" + "\n".join(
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

    def loop_body(self, band, vint, reference_delay, enable_at, codes, retune=None):
        """The whole top around the loop; retune, (time, N after, codes after), changes N and the
        pump codes together while the loop runs."""
        period = PERIOD
        retune_at, n_after, codes_after = retune or (None, self.n_div, codes)
        # With the clock static, the divider's flops hold dynamic nodes that only leakage sets, and
        # every loop of the divider passes through them, so Newton on the whole top often finds no
        # operating point. Each flop's output is held low for the operating point alone.
        flops = divider_state_nodes(self.cells, (ROOT / "top/catwalk_top.spice").read_text())
        divider_state = " ".join(f"v({name})=0" for name in flops)
        rise, fall = f"{enable_at:.12e}", f"{enable_at + EDGE:.12e}"
        return "\n".join([
            "vdd vdd 0 {vdd}",
            "vbench bench 0 {vdd}",
            *buffered("reference", "reference",
                      f"pulse(0 {self.vdd} {reference_delay:.12e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})"),
            *buffered("enable", "pfd_en", f"pwl(0 0 {rise} 0 {fall} {self.vdd})"),
            *buffered("hold", "hold", f"pwl(0 {self.vdd} {rise} {self.vdd} {fall} 0)"),
            "* static codes of the controller",
            "vbias_en bias_en 0 {vdd}",
            "vbias_fast bias_fast 0 0",
            "vguard_en guard_en 0 0",
            "* the guard latch has no power-up state, so the controller clears it in reset",
            *buffered("clear", "guard_clr", f"pwl(0 {self.vdd} 5n {self.vdd} 5.1n 0)"),
            "vpreset preset 0 0",
            "vclk_en clk_en 0 {vdd}",
            *(f"vband{index} band{index} 0 {self.level(band, index)}" for index in range(4)),
            *self.code_sources("ip", 5, codes["ip"], codes_after["ip"], retune_at),
            *self.code_sources("ii", 5, codes["ii"], codes_after["ii"], retune_at),
            *self.code_sources("n", 5, self.n_div, n_after, retune_at),
            "xtop vdd 0 reference bias_en bias_fast pfd_en guard_en guard_clr preset hold clk_en band3 band2 band1 band0 "
            "ip4 ip3 ip2 ip1 ip0 ii4 ii3 ii2 ii1 ii0 n4 n3 n2 n1 n0 guard slip div tap0 tap1 tap2 tap3 catwalk_top",
            *(f"ctap{index} tap{index} 0 150f" for index in range(4)),
            f".param vint_start={vint:.4f}",
            f".ic v(xtop.vint)={vint:.4f} {divider_state} {self.initial}".rstrip(),
        ])

    def free_pass(self, name, band, vint, codes):
        """The loop with the PFD off: free-running frequency, buffer delay, divider edges and tail current."""
        free = self.simulate(name, self.loop_body(band, vint, 1e-9, 1e-3, codes), f"tran {self.step} {FREE_RUN:.6e} 0 {self.step}",
                             ["v(div)", "v(xtop.clk)", "v(reference_source)", "v(reference)", "i(v.xtop.xchain.vsense)",
                              "v(xtop.vint)"])
        # Where gmin and source stepping both fail, ngspice finds the operating point by a transient
        # of its own, which does not take .ic, and the loop then starts far from its preset.
        if abs(free["v(xtop.vint)"][0] - vint) > PRESET_TOLERANCE:
            raise SystemExit(f"loop: vint started at {free['v(xtop.vint)'][0]:.4f} V in {name}, not at the preset "
                             f"{vint:.4f} V, so the operating point did not take .ic (see {self.folder / f'{name}.log'})")
        hertz = self.clock_ratio * measure.frequency(free["time"], free["v(xtop.clk)"], self.vdd / 2, FREE_RUN / 2, FREE_RUN)
        buffer_delay = float(numpy.median(measure.phase_errors(
            measure.crossings(free["time"], free["v(reference_source)"], self.vdd / 2, "rise"),
            measure.crossings(free["time"], free["v(reference)"], self.vdd / 2, "rise"))[1]))
        dividers = measure.crossings(free["time"], free["v(div)"], self.vdd / 2, "rise")
        dividers = dividers[dividers > FREE_RUN / 3]
        if len(dividers) < 1:
            raise SystemExit("loop: the divider gave no edge in the free-running pass")
        current = measure.window_mean(free["time"], free["i(v.xtop.xchain.vsense)"], FREE_RUN / 2, FREE_RUN)
        return {"hertz": hertz, "buffer_delay": buffer_delay, "last_edge": float(dividers[-1]), "isum": current}

    def placement(self, free, early):
        """Reference delay and enable time that put the first reference edge early ahead of the
        divider edge that follows FREE_RUN."""
        next_edge = free["last_edge"]
        while next_edge - early - free["buffer_delay"] - 2e-9 < FREE_RUN:
            next_edge += self.n_div / free["hertz"]
        first_reference = next_edge - early - free["buffer_delay"]
        # the source crosses mid-supply half an edge after its delay
        reference_delay = first_reference - EDGE / 2 - PERIOD * numpy.floor((first_reference - EDGE / 2) / PERIOD)
        return reference_delay, first_reference - 2e-9

    def run(self, name, band, vint, codes, free, early, length, retune=None):
        """Repeat the free pass, then enable the PFD with the reference early and run for length.
        retune, (delay, N after, codes after), changes N and the pump codes delay after the first
        reference edge."""
        reference_delay, enable_at = self.placement(free, early)
        change = None if retune is None else (enable_at + 2e-9 + retune[0], *retune[1:])
        table = self.simulate(name, self.loop_body(band, vint, reference_delay, enable_at, codes, change),
                              f"tran {self.step} {enable_at + length:.6e} 0 {self.step}", VECTORS)
        return enable_at, table

    def run_until_settled(self, name, band, vint, codes, free, early):
        """As run, for LENGTH and then CHECK_CYCLES reference cycles at a time until the phase error
        has settled with CYCLES cycles after it, or until SETTLE_LIMIT after enable."""
        reference_delay, enable_at = self.placement(free, early)
        stop = enable_at + SETTLE_LIMIT
        checks = list(numpy.arange(enable_at + LENGTH, stop, CHECK_CYCLES * PERIOD)) + [stop]

        def done(table):
            times, errors = phase_record(table, self.vdd, enable_at)
            return settled_time(times - enable_at, errors) is not None

        table, pauses = self.simulate_until(name, self.loop_body(band, vint, reference_delay, enable_at, codes), stop,
                                            checks, done, VECTORS)
        return enable_at, table, pauses

    def whole_run(self, band, vint, codes):
        free = self.free_pass("free", band, vint, codes)
        return self.run_until_settled("whole", band, vint, codes, free, EARLY)


def phase_record(run, vdd, enable_at):
    references = measure.crossings(run["time"], run["v(reference)"], vdd / 2, "rise")
    dividers = measure.crossings(run["time"], run["v(div)"], vdd / 2, "rise")
    return measure.phase_errors(references, dividers[dividers > enable_at])


def settled_time(times, errors, band=LOCK_BAND, cycles=CYCLES):
    """Time from which every error stays within band, once at least cycles errors lie inside
    after it; None before that."""
    settled = measure.settling_time(times, errors, band)
    if settled is None or numpy.count_nonzero(numpy.asarray(times, float) >= settled) < cycles:
        return None
    return settled
