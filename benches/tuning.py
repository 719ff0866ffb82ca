"""Tuning runs of the catwalk chain, and the range and drift figures drawn from them."""

import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VINT_LOW = 0.4
VINT_HIGH = 1.3
WINDOW_LOW_HZ = 500e6
WINDOW_HIGH_HZ = 800e6
RUN = 40e-9
SHORT_RUN = 20e-9
SETTLED = 10e-9


class Environment:
    """What signoff hands a command bench: header, netlisted cells, run folder and supply."""

    def __init__(self, bench):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if name not in os.environ]
        if missing:
            raise SystemExit(f"{bench}: {', '.join(missing)} not set; run it through signoff sim")
        self.bench = bench
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def with_kit_cells(self, body):
        """The netlisted cells and the kit standard cells that the deck's body uses beside them."""
        cells = self.cells
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", cells)}
        wanted = {name.lower() for name in re.findall(r"(?i)\bsky130_fd_sc_hd__\w+", body)} - defined
        if wanted:
            kit = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", KIT_CELLS.read_text())}
            for name in sorted(wanted):
                if name not in kit:
                    raise SystemExit(f"{self.bench}: the kit has no {name}")
                cells += "\n" + kit[name]
        return cells

    def simulate(self, name, body, control):
        """Run one deck in the run folder and return its log. Any simulator error stops the bench."""
        deck = "\n".join([
            f"* catwalk-spine {self.bench} {name}",
            self.header,
            f".include {name}_cells.spice",
            f'.include "{ROOT / "top/catwalk_chain.spice"}"',
            f".param vdd={self.vdd}",
            body,
            ".option method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            control,
            "quit",
            ".endc",
            ".end", ""])
        (self.folder / f"{name}_cells.spice").write_text(self.with_kit_cells(body))
        try:
            return ngspice.run(self.folder, name, deck, label=self.bench)
        except ngspice.SimulationError as error:
            raise SystemExit(f"{self.bench}: {error}") from None


def level(code, bit, vdd):
    return vdd if (code >> bit) & 1 else 0


PUMP_DIODE = "sky130_fd_pr__nfet_01v8 L=2 W=19 nf=4 ad=1.4 as=2.1 pd=11.9 ps=17.8 nrd=0.015 nrs=0.015"


def chain(name, vint_node, band_nodes, clk_node, integral_pump=False):
    """A chain named x<name> on vdd with vp on vref. Each pump reference is loaded by a diode like
    the pump's own, unless the integral pump itself is placed on it."""
    lines = [f"x{name} vdd 0 vdd 0 {vint_node} {name}_vref {' '.join(band_nodes)} {name}_cpp {name}_cpi "
             f"{name}_vref {name}_vmid {name}_outp {name}_outn {clk_node} catwalk_chain",
             f"x{name}_cpp {name}_cpp {name}_cpp 0 0 {PUMP_DIODE}"]
    if not integral_pump:
        lines.append(f"x{name}_cpi {name}_cpi {name}_cpi 0 0 {PUMP_DIODE}")
    return "\n".join(lines)


def clock_gate(name, clock, enable, output, supply="vdd"):
    """catwalk_top's ring-domain flop and clock gate, with enable on the flop's D. Nodes
    <name>_enable (GATE) and output (GCLK)."""
    return "\n".join([
        f"x{name}_retime {clock} {enable} 0 0 {supply} {supply} {name}_enable sky130_fd_sc_hd__dfxtp_1",
        f"x{name}_latch {clock} {name}_enable 0 0 {supply} {supply} {output} sky130_fd_sc_hd__dlclkp_4"])


def point_frequency(table, vdd, run, slow_as_zero=False):
    """Clock frequency in Hz over the settled part of one tuning run.

    With slow_as_zero, a clock with fewer than two rising edges there is taken as 0 Hz: the ring has
    stopped, or runs below what the window can see, which a band choice can treat as out of reach."""
    try:
        return measure.frequency(table["time"], table["v(clk)"], vdd / 2, SETTLED, run)
    except MeasureError:
        edges = measure.crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
        if slow_as_zero and numpy.count_nonzero(edges >= SETTLED) < 2:
            return 0.0
        raise


def sweep(environment, name, points, run=RUN, currents=None, slow_as_zero=False):
    """Ring frequency in Hz at each (band, vint) point, where vint is volts or ("vmid", offset).

    One ngspice process reruns the transient for every point, so a mismatch sample stays the
    same throughout. Returns (vmid volts, [hertz]). A band choice can do with the short run.
    A list passed as currents receives each point's mean tail current in A over the settled part.
    slow_as_zero takes a ring that gives fewer than two edges after settling as 0 Hz (point_frequency)."""
    vdd = environment.vdd
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vvint vint 0 0.85",
        *(f"vband{bit} band{bit} 0 0" for bit in range(4)),
        chain("chain", "vint", [f"band{bit}" for bit in (3, 2, 1, 0)], "clk"),
        "* divider and spine inputs",
        "cload clk 0 30f",
    ])
    control = ["save clk chain_vmid v.xchain.vsense#branch", "op", "let vmid_op = v(chain_vmid)", "echo vmid_v = $&vmid_op",
               'set vmid_text = "$&vmid_op"', "destroy all"]
    for index, (band, vint) in enumerate(points):
        if not 0 <= band <= 15:
            raise ValueError(f"band {band} is not a 4-bit code")
        control += [f"alter vband{bit} dc = {level(band, bit, vdd)}" for bit in range(4)]
        if isinstance(vint, tuple):
            control += [f"let vint_point = $vmid_text + {vint[1]:.4f}", "alter vvint dc = vint_point"]
        else:
            control.append(f"alter vvint dc = {vint:.4f}")
        control += [f"tran 20p {run:.3g} 0 20p", f"wrdata {name}_{index:02d}.txt v(clk) i(v.xchain.vsense)", "destroy all"]
    log = environment.simulate(name, body, "\n".join(control))
    found = re.search(r"(?m)^vmid_v = (\S+)", log)
    if not found:
        raise SystemExit(f"{environment.bench}: {name} printed no vmid")
    vmid = float(found[1])
    hertz = []
    for index in range(len(points)):
        table = measure.distinct_times(measure.read_table(environment.folder / f"{name}_{index:02d}.txt", ["time", "v(clk)"]))
        hertz.append(point_frequency(table, vdd, run, slow_as_zero))
        if hertz[-1] == 0.0:
            band, vint = points[index]
            print(f"* {name}: band {band} at vint {vint} gives fewer than two edges after {SETTLED * 1e9:.0f} ns, taken as 0 Hz",
                  file=sys.stderr)
        if currents is not None:
            currents.append(measure.window_mean(table["time"], table["i(v.xchain.vsense)"], SETTLED, run))
    return vmid, hertz


def band_search(environment, name, targets):
    """search_bands on the chain at vint = vmid, one ngspice process a round, with the short run and a
    stopped ring read as 0 Hz. Returns (vmid volts, [band for each target], {band: hertz})."""
    vmids = []

    def run_bands(bands):
        vmid, hertz = sweep(environment, f"{name}{len(vmids) + 1}", [(band, ("vmid", 0.0)) for band in bands], SHORT_RUN,
                            slow_as_zero=True)
        vmids.append(vmid)
        return hertz

    picks, known = search_bands(run_bands, targets)
    return vmids[0], picks, known


# figures

def nearest_band(hertz_at_vmid, target):
    """The band whose frequency at vmid lies nearest the target."""
    values = numpy.asarray(hertz_at_vmid, float)
    if values.ndim != 1 or len(values) == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("band frequencies must be a non-empty list of finite numbers")
    return int(numpy.argmin(numpy.abs(values - target)))


COARSE_BANDS = (4, 8, 12)


def search_bands(run_bands, targets):
    """Bands nearest each target frequency at vmid, the same pick as nearest_band over all 16 bands.

    run_bands(bands) runs a list of band codes in one round and returns their frequencies in Hz.
    The search relies on the frequency rising with the code, a stopped ring reading 0 Hz, and
    stops on a run that breaks this. The band nearest a target is then b or b + 1, where b is the
    highest band at or below the target (band 0 if none is). A tie goes to the lower band as in
    nearest_band, so a stopped band is picked only as band 0. Successive approximation finds b two
    bits a round: the first round runs bands 4, 8 and 12, the second the rest of each target's
    group of four, with band 0 in the lowest group. Two rounds and at most ten runs replace the
    sixteen. Returns ([band for each target], {band: hertz})."""
    known = {}

    def run(bands):
        wanted = sorted(set(bands) - set(known))
        if not wanted:
            return
        hertz = [float(value) for value in run_bands(wanted)]
        if len(hertz) != len(wanted) or not all(math.isfinite(value) and value >= 0 for value in hertz):
            raise MeasureError(f"{len(wanted)} band frequencies expected, got {hertz}")
        known.update(zip(wanted, hertz))
        codes = sorted(known)
        for lower, upper in zip(codes, codes[1:]):
            if known[upper] < known[lower] or (known[lower] > 0 and known[upper] == known[lower]):
                raise MeasureError(f"band {upper} does not run faster than band {lower}, so the search does not hold")

    targets = [float(target) for target in targets]
    if not targets or not all(target > 0 for target in targets):
        raise MeasureError("the search needs one or more positive target frequencies")

    # upper two bits
    run(COARSE_BANDS)
    groups = [max([0] + [band for band in COARSE_BANDS if known[band] <= target]) for target in targets]

    # lower two bits
    run([group + offset for group in groups for offset in range(4)])
    picks = []
    for group, target in zip(groups, targets):
        below = max([group] + [band for band in range(group, group + 4) if known[band] <= target])
        candidates = [band for band in (below, below + 1) if band <= 15]
        pick = min(candidates, key=lambda band: (abs(known[band] - target), band))
        # every band below a stopped band has stopped too, and the whole sweep takes the first of equals
        picks.append(0 if known[pick] == 0 else pick)
    return picks, known


def _bands(low, middle, high):
    low, middle, high = (numpy.asarray(values, float) for values in (low, middle, high))
    if not (low.shape == middle.shape == high.shape) or low.ndim != 1 or len(low) < 2:
        raise MeasureError("every band needs its frequency at the low end, vmid and the high end")
    if not numpy.all(numpy.isfinite(low) & numpy.isfinite(middle) & numpy.isfinite(high)):
        raise MeasureError("a band frequency is not finite")
    if numpy.any(high <= low):
        raise MeasureError("a band does not speed up from the low to the high end of vint")
    return low, middle, high


def window_pairs(low, high, window=(WINDOW_LOW_HZ, WINDOW_HIGH_HZ)):
    """Indices b of the adjacent pairs (b, b + 1) whose spans together reach into the window."""
    return [band for band in range(len(low) - 1)
            if min(low[band], low[band + 1]) <= window[1] and max(high[band], high[band + 1]) >= window[0]]


def overlap_pct(low, middle, high):
    """Least overlap of adjacent bands that reach into 500 to 800 MHz.

    A band spans from its frequency at the low end of vint to that at the high end. The overlap
    of bands b and b + 1 is the part of the two spans that they share, over the span of band b,
    so a gap between them reads negative."""
    low, middle, high = _bands(low, middle, high)
    pairs = window_pairs(low, high)
    if not pairs:
        raise MeasureError("no pair of adjacent bands reaches into the window")
    return min(100 * (high[band] - low[band + 1]) / (high[band] - low[band]) for band in pairs)


def span_over_step(low, middle, high):
    """Least band span over the step at vmid to the next band, among the same pairs."""
    low, middle, high = _bands(low, middle, high)
    pairs = window_pairs(low, high)
    if not pairs:
        raise MeasureError("no pair of adjacent bands reaches into the window")
    ratios = []
    for band in pairs:
        step = middle[band + 1] - middle[band]
        if step <= 0:
            raise MeasureError(f"band {band + 1} is not faster than band {band} at vmid")
        ratios.append((high[band] - low[band]) / step)
    return min(ratios)


def reach_pct(low, middle, high, window=(WINDOW_LOW_HZ, WINDOW_HIGH_HZ)):
    """Least reach of vint from vmid, down and up, in percent of the vmid frequency.

    Only bands whose span reaches into 500 to 800 MHz count, since the search never leaves the loop
    on another."""
    low, middle, high = _bands(low, middle, high)
    if numpy.any(middle <= 0) or numpy.any(middle < low) or numpy.any(middle > high):
        raise MeasureError("a band's vmid frequency lies outside its span")
    used = (low <= window[1]) & (high >= window[0])
    if not numpy.any(used):
        raise MeasureError("no band reaches into the window")
    down = 100 * (middle - low) / middle
    up = 100 * (high - middle) / middle
    return float(down[used].min()), float(up[used].min())


def slope(time, value, start, stop):
    """Least-squares slope of value over [start, stop], in units per second."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten points in the window")
    return float(numpy.polyfit(time[inside], value[inside], 1)[0])


def drift_ppm_per_us(volts_per_second, hertz_per_volt, hertz):
    """Relative frequency drift of a held vint, in ppm per microsecond (numerically a fraction per second)."""
    if not hertz > 0:
        raise MeasureError("the frequency must be positive")
    return volts_per_second * hertz_per_volt / hertz


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no values, or a value that is not finite")
    return max(values, key=abs)
