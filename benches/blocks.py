"""Block figures for the real-number model, measured with short ngspice decks at one corner."""

import functools
import os
import pathlib
import re
import sys

import numpy
import scipy.optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import ngspice  # noqa: E402
import params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CHAIN = ROOT / "top/catwalk_chain.spice"

# pump codes of the per-step fit, the step either side of vmid and vref, and vtoi_prop's
# large-signal sweep of vp - vref
CODES = (4, 14, 31)
GM_STEP = 0.04
CURVE_SPAN = 0.3
CURVE_STEP = 0.02
SHARES = "i(v.xchain.vsense) i(v.xchain.vsense_ip) i(v.xchain.vsense_ii)"

# Ring table: one window a band at vmid, then the ends of the range through vp. vtoi_int filters
# its input for tens of nanoseconds, so vint can't be stepped inside a short window.
# A window of 15 ns keeps three clock edges down to about 250 MHz. A slower point is measured again
# alone in a window of SLOW_WINDOW, and a point still slower than that allows is left out of the
# table. Band 0 with vp 0.3 V below vref runs at 47 MHz at ff and 125 C, so SLOW_WINDOW leaves it
# more than a factor of two.
WINDOW = 15e-9
SLOW_WINDOW = 100e-9
SETTLE = 3e-9
RING_EDGES = 3
RING_EXTRA = ((0, -0.3), (15, 0.3))
PFD_STOP = 70e-9
DIVIDER_STOP = 45e-9


class BlockError(RuntimeError):
    """A block simulation that failed or gave no figure."""


def subcircuits(text):
    return {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}


def ports(text, name):
    """Port names of a subcircuit in a netlist, continuation lines joined."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text)
    if match is None:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\+", " ", match[1]).split()


@functools.cache
def kit_cells():
    return subcircuits(KIT_CELLS.read_text())


# vtoi_prop's and vtoi_int's outputs, each through its own sense source into isum
SENSED = {"vtoi_prop": "ip", "vtoi_int": "ii"}


def sensed_chain(text):
    """catwalk_chain with a 0 V source between each converter's output and isum, so that
    i(v.xchain.vsense_ip) and i(v.xchain.vsense_ii) read the current that each puts into the tail."""
    match = re.search(r"(?ims)^\.subckt\s+catwalk_chain\b.*?^\.ends\b[^\n]*", text)
    if match is None:
        raise BlockError("the tuning chain has no subcircuit catwalk_chain")
    lines, found = [], set()
    for line in match[0].splitlines():
        words = line.split()
        cell = words[-1].lower() if words and words[0].lower().startswith("x") else None
        if cell in SENSED:
            if [word.lower() for word in words[1:-1]].count("isum") != 1:
                raise BlockError(f"the tuning chain's {words[0]} does not meet isum exactly once")
            node = f"isum_{SENSED[cell]}"
            words = [node if word.lower() == "isum" else word for word in words]
            lines += [" ".join(words), f"vsense_{SENSED[cell]} {node} isum 0"]
            found.add(cell)
        else:
            lines.append(line)
    missing = sorted(set(SENSED) - found)
    if missing:
        raise BlockError(f"the tuning chain has no {missing[0]}")
    return "\n".join(lines) + "\n"


def with_kit_cells(cells):
    """Add the kit standard cells that a netlist uses and does not define."""
    used = {"sky130_fd_sc_hd__clkbuf_4", *(name.lower() for name in re.findall(r"(?i)\bsky130_fd_sc_hd__\w+", cells))}
    for name in sorted(used - set(subcircuits(cells))):
        if name not in kit_cells():
            raise BlockError(f"the kit has no {name}")
        cells += "\n" + kit_cells()[name]
    return cells


def instance(name, cell, cell_ports, connections):
    """An instance line that connects ports by name; a port left out is an error."""
    missing = [port for port in cell_ports if port.lower() not in connections]
    if missing:
        raise BlockError(f"{cell}: no connection for port {missing[0]}")
    return f"{name} {' '.join(connections[port.lower()] for port in cell_ports)} {cell}"


def bits(prefix, value, width, high="vdd", low="0"):
    return {f"{prefix}[{index}]": high if (value >> index) & 1 else low for index in range(width)}


def buffered(name, output, waveform):
    """A bench input: a source with real edges through 50 Ohm and a kit clock buffer."""
    return [f"v{name} {name}_source 0 {waveform}",
            f"r{name} {name}_source {name}_in 50",
            f"x{name} {name}_in 0 0 vdd vdd {output} sky130_fd_sc_hd__clkbuf_4"]


def read_rows(path):
    """Columns of a wrdata file by name; an operating point gives a single row."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name}: ngspice wrote no table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{path.name}: no data rows")
    try:
        data = numpy.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise BlockError(f"{path.name}: a row is not numeric") from None
    if data.shape[1] != len(lines[0]):
        raise BlockError(f"{path.name}: rows do not match the {len(lines[0])} named columns")
    return {name.lower(): data[:, column] for column, name in enumerate(lines[0])}


class Runner:
    """Runs decks one at a time in the corner's folder."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = with_kit_cells(netlist)
        self.vdd = vdd
        (self.folder / "blocks_cells.spice").write_text(self.netlist)
        (self.folder / "blocks_chain.spice").write_text(sensed_chain(CHAIN.read_text()))

    def ports(self, name):
        return ports(self.netlist, name)

    def run(self, name, body, control, tables):
        for table in tables:
            (self.folder / table).unlink(missing_ok=True)
        deck = "\n".join([
            f"* catwalk-spine model block bench {name}",
            self.header,
            ".include blocks_cells.spice",
            ".include blocks_chain.spice",
            f".param vdd={self.vdd}",
            body,
            ".option method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            *control,
            "quit",
            ".endc",
            ".end", ""])
        try:
            ngspice.run(self.folder, name, deck, label="blocks")
        except ngspice.SimulationError as error:
            raise BlockError(str(error)) from None
        return {table: read_rows(self.folder / table) for table in tables}

    # bias, tail path and pumps at DC, passives by AC

    def static(self):
        """Tail current against band, vint and vp; pump currents; hold leakage; R_P, C_P and C_I."""
        v = self.vdd
        chain = [
            "vdd vdd 0 {vdd}",
            "vint vint 0 dc 0.85 ac 0",
            *(f"vband{index} band{index} 0 0" for index in range(4)),
            "xchain vdd 0 vdd 0 vint vp band3 band2 band1 band0 iref_cpp iref_cpi vref vmid outp outn clk catwalk_chain",
            "* vp sits on vref through a source that can offset it",
            "vvp vp vp_pump dc 0",
            "* divider and spine input",
            "cload clk 0 30f",
        ]
        prop = self.ports("cp_prop")
        integral = self.ports("cp_int")
        pumps = [
            "* switch levels for the pumps",
            "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
            "vhold hold 0 0", "vpreset preset 0 0",
            *(f"vip{index} ip{index} 0 0" for index in range(5)),
            *(f"vii{index} ii{index} 0 0" for index in range(5)),
            "* proportional pump into vp, held at vref; the AC source reads R_P and C_P",
            instance("xcp_prop", "cp_prop", prop, {
                "vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                **{f"ip_code[{index}]": f"ip{index}" for index in range(5)},
                "iref": "iref_cpp", "vref": "vref_pump", "vp": "vp_pump"}),
            "* The pumps' currents go to sources that hold their nodes at the bias levels, not into the",
            "* bias block's own vref and vmid, which can't take them.",
            "vrefpump vref_pump 0 dc 0.85",
            "vpsense vp_pump vref_pump dc 0 ac 1",
            "* integral pump into vint_pump, held at vmid; the AC source reads C_I",
            instance("xcp_int", "cp_int", integral, {
                "vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                **{f"ii_code[{index}]": f"ii{index}" for index in range(5)},
                "hold": "hold", "guard": "0", "preset": "preset", "iref": "iref_cpi", "vmid": "vmid",
                "vint": "vint_pump"}),
            "visense vint_pump 0 dc 0.85 ac 1",
        ]
        control = ["op", "let vmid_v = v(vmid)", "let vref_v = v(vref)", "set vmid_value = $&vmid_v",
                   "set vref_value = $&vref_v", "wrdata static_bias.txt vmid_v vref_v",
                   f"let vint_low = vmid_v - {GM_STEP}", "set vint_low_value = $&vint_low",
                   f"let vint_high = vmid_v + {GM_STEP * 1.001}", "set vint_high_value = $&vint_high",
                   "alter vrefpump $vref_value", "alter visense $vmid_value"]

        def levels(up, dn, code):
            lines = [f"alter vup {v if up else 0}", f"alter vupb {0 if up else v}",
                     f"alter vdn {v if dn else 0}", f"alter vdnb {0 if dn else v}"]
            lines += [f"alter vip{index} {v if (code >> index) & 1 else 0}" for index in range(5)]
            lines += [f"alter vii{index} {v if (code >> index) & 1 else 0}" for index in range(5)]
            return lines

        tables = ["static_bias.txt"]
        for code in CODES:
            for state, (up, dn) in (("idle", (0, 0)), ("up", (1, 0)), ("dn", (0, 1))):
                control += levels(up, dn, code) + ["op", f"wrdata static_pump_{state}_{code}.txt i(vpsense) i(visense)"]
                tables.append(f"static_pump_{state}_{code}.txt")
        control += levels(0, 0, 31) + [f"alter vhold {v}", "op", "wrdata static_hold.txt i(visense)", "alter vhold 0"]
        tables.append("static_hold.txt")
        # First AC run: vp and the pump's vint driven, which gives R_P, C_P and C_I, and vtoi_prop's
        # transfer into the tail. Second run: the chain's vint driven, for vtoi_int's transfer.
        control += levels(0, 0, 0) + [f"alter vband{index} {v if (5 >> index) & 1 else 0}" for index in range(4)]
        control += ["alter vint $vmid_value", "ac dec 10 100k 100meg",
                    "let yp_re = -real(i(vpsense))", "let yp_im = -imag(i(vpsense))",
                    "let yi_re = -real(i(visense))", "let yi_im = -imag(i(visense))",
                    "let gp_re = real(i(v.xchain.vsense))", "let gp_im = imag(i(v.xchain.vsense))",
                    "wrdata static_ac.txt yp_re yp_im yi_re yi_im gp_re gp_im",
                    "alter @vpsense[acmag] = 0", "alter @visense[acmag] = 0", "alter @vint[acmag] = 1",
                    "ac dec 10 100k 100meg",
                    "let gi_re = real(i(v.xchain.vsense))", "let gi_im = imag(i(v.xchain.vsense))",
                    "wrdata static_ac_int.txt gi_re gi_im"]
        tables += ["static_ac.txt", "static_ac_int.txt"]
        # tail current and each converter's own share at vmid and a step either side, for each band
        for band in range(16):
            control += [f"alter vband{index} {v if (band >> index) & 1 else 0}" for index in range(4)]
            control += ["alter vvp 0", f"dc vint $vint_low_value $vint_high_value {GM_STEP}",
                        f"wrdata static_tail_{band}.txt {SHARES}"]
            tables.append(f"static_tail_{band}.txt")
        control += [f"alter vband{index} {v if (5 >> index) & 1 else 0}" for index in range(4)]
        control += ["alter vint $vmid_value", f"dc vvp {-CURVE_SPAN} {CURVE_SPAN + CURVE_STEP / 100} {CURVE_STEP}",
                    f"wrdata static_vp.txt {SHARES}"]
        tables.append("static_vp.txt")
        return self.run("static", "\n".join(chain + pumps), control, tables)

    # ring frequency against tail current

    def ring(self, steps=None, window=WINDOW, name="ring"):
        v = self.vdd
        steps = steps or [(band, 0.0) for band in range(16)] + list(RING_EXTRA)
        waves = {f"band{index}": [] for index in range(4)}
        waves["vp"] = []
        for number, (band, offset) in enumerate(steps):
            start = number * window
            for index in range(4):
                waves[f"band{index}"].append((start, v if (band >> index) & 1 else 0))
            waves["vp"].append((start, offset))

        def pwl(points):
            text = [f"0 {points[0][1]:.4f}"]
            for (_, before), (start, value) in zip(points, points[1:]):
                text.append(f"{start - 100e-12:.6e} {before:.4f} {start:.6e} {value:.4f}")
            return "pwl(" + " ".join(text) + ")"

        body = [
            "vdd vdd 0 {vdd}",
            "vint vint vmid 0",
            f"vvp vp vref {pwl(waves['vp'])}",
            *(f"vband{index} band{index} 0 {pwl(waves[f'band{index}'])}" for index in range(4)),
            "xchain vdd 0 vdd 0 vint vp band3 band2 band1 band0 iref_cpp iref_cpi vref vmid outp outn clk catwalk_chain",
            "* pump reference inputs, divider and spine input",
            "rcpp iref_cpp 0 70k",
            "rcpi iref_cpi 0 70k",
            "cload clk 0 30f",
        ]
        stop = len(steps) * window
        control = [f"tran 20p {stop:.6e}", f"wrdata {name}.txt v(clk) i(v.xchain.vsense)"]
        table = self.run(name, "\n".join(body), control, [f"{name}.txt"])[f"{name}.txt"]
        return steps, measure.distinct_times(table)

    # divider clock-to-output delay at N = 16 and 800 MHz

    def divider(self):
        v = self.vdd
        period = 1.25e-9
        body = [
            "vdd vdd 0 {vdd}",
            *buffered("clock", "clk", f"pulse(0 {v} 1n 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})"),
            instance("xdivider", "divider", self.ports("divider"), {"vdd": "vdd", "vss": "0", "clk": "clk", "out": "div",
                                                                    **bits("n", 16, 5)}),
            "* PFD input and wire",
            "cdiv div 0 10f",
        ]
        control = [f"tran 10p {DIVIDER_STOP:.6e}", "wrdata divider.txt v(clk) v(div)"]
        table = self.run("divider", "\n".join(body), control, ["divider.txt"])["divider.txt"]
        return measure.distinct_times(table)

    # PFD pulse widths: reset, unarmed guard, armed guard, slip

    def pfd(self):
        v = self.vdd
        pfd = self.ports("pfd")
        prop = self.ports("cp_prop")
        integral = self.ports("cp_int")
        # ref and div together at 5 ns; ref alone at 12 ns with the guard armed; guard cleared at
        # 24 ns; ref alone at 30 ns with the guard unarmed, held to the end of the run
        reference = f"pwl(0 0 5n 0 5.1n {v} 8n {v} 8.1n 0 12n 0 12.1n {v} 15n {v} 15.1n 0 " \
                    f"30n 0 30.1n {v} 33n {v} 33.1n 0)"
        divided = f"pwl(0 0 5n 0 5.1n {v} 8n {v} 8.1n 0)"
        clear = f"pwl(0 {v} 2n {v} 2.1n 0 24n 0 24.1n {v} 26n {v} 26.1n 0)"
        armed = f"pwl(0 0 9n 0 9.1n {v} 22n {v} 22.1n 0)"
        connections = {"vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "en": "vdd", "guard_en": "guard_en",
                       "guard_clr": "guard_clr", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                       "guard": "guard", "slip": "slip"}
        has_slip = any(port.lower() == "slip" for port in pfd)
        body = [
            "vdd vdd 0 {vdd}",
            *buffered("reference", "ref", reference),
            *buffered("divided", "div", divided),
            *buffered("clear", "guard_clr", clear),
            *buffered("armed", "guard_en", armed),
            instance("xpfd", "pfd", pfd, connections),
            "* both pumps load the PFD outputs",
            "iref_prop vdd iref_prop 10u",
            "iref_int vdd iref_int 10u",
            "vref vref 0 0.85",
            instance("xcp_prop", "cp_prop", prop, {
                "vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                **bits("ip_code", 14, 5), "iref": "iref_prop", "vref": "vref", "vp": "vref"}),
            instance("xcp_int", "cp_int", integral, {
                "vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                **bits("ii_code", 10, 5), "hold": "0", "guard": "guard", "preset": "0", "iref": "iref_int",
                "vmid": "vref", "vint": "vref"}),
            "xguard_load guard 0 0 vdd vdd guard_load sky130_fd_sc_hd__inv_1",
            *(["xslip_load slip 0 0 vdd vdd slip_load sky130_fd_sc_hd__inv_1"] if has_slip else []),
        ]
        vectors = "v(ref) v(div) v(up) v(dn) v(guard)" + (" v(slip)" if has_slip else "")
        control = [f"tran 10p {PFD_STOP:.6e}", f"wrdata pfd.txt {vectors}"]
        table = measure.distinct_times(self.run("pfd", "\n".join(body), control, ["pfd.txt"])["pfd.txt"])
        return table, has_slip


def pulse_after(table, name, start, stop, level):
    """Rise time and width of the first pulse that rises inside [start, stop]; the width is None
    if the signal never falls before the run ends."""
    rises = measure.crossings(table["time"], table[name], level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) == 0:
        raise BlockError(f"{name} never rises between {start:g} and {stop:g} s")
    falls = measure.crossings(table["time"], table[name], level, "fall")
    falls = falls[falls > rises[0]]
    return rises[0], (falls[0] - rises[0]) if len(falls) else None


def per_step(codes, currents):
    """Least-squares current for each code step, through zero."""
    codes, currents = numpy.asarray(codes, float), numpy.asarray(currents, float)
    return float(numpy.dot(codes, currents) / numpy.dot(codes, codes))


def static_figures(tables, vdd):
    bias = tables["static_bias.txt"]
    vmid, vref = float(bias["vmid_v"][0]), float(bias["vref_v"][0])
    figures = {"vdd_v": vdd, "vref_v": vref, "vmid_v": vmid}

    # Pump currents: ngspice reads a source's current into its positive node. UP drives current out
    # of the pump into the node, which then flows through the sense source from vp to vref.
    for pump, column in (("cp_prop", "i(vpsense)"), ("cp_int", "i(visense)")):
        up, down = [], []
        for code in CODES:
            idle = float(tables[f"static_pump_idle_{code}.txt"][column][0])
            up.append(float(tables[f"static_pump_up_{code}.txt"][column][0]) - idle)
            down.append(idle - float(tables[f"static_pump_dn_{code}.txt"][column][0]))
        if min(up) <= 0 or min(down) <= 0:
            raise BlockError(f"{pump}: a pump current has the wrong sign (UP {up}, DN {down})")
        figures[f"{pump}_up_a_per_lsb"] = per_step(CODES, up)
        figures[f"{pump}_dn_a_per_lsb"] = per_step(CODES, down)
    figures["hold_leakage_a"] = float(tables["static_hold.txt"]["i(visense)"][0])

    ac = tables["static_ac.txt"]
    figures.update(passives(ac["frequency"], ac["yp_re"], ac["yp_im"], ac["yi_im"]))
    figures["vtoi_prop_pole_hz"] = pole(ac["frequency"], ac["gp_re"], ac["gp_im"])
    fit = converter_fit(ac["frequency"], tables["static_ac_int.txt"]["gi_re"], tables["static_ac_int.txt"]["gi_im"])
    for name in ("zero_hz", "resonance_hz", "q", "pole_hz"):
        if name in fit:
            figures[f"vtoi_int_{name}"] = fit[name]

    figures.update(tail_shares(tables["static_vp.txt"], [tables[f"static_tail_{band}.txt"] for band in range(16)]))
    return figures


def tail_shares(vp_sweep, band_sweeps):
    """Converter gains, vtoi_prop's large-signal curve and the three shares of the tail current,
    from a sweep of vp over vref +- CURVE_SPAN (band 5, vint at vmid) and three-point sweeps of vint
    at each band (vp at vref)."""
    TAIL, PROP, INT = SHARES.split()

    # vtoi_prop: tail slope over vref +- GM_STEP, its own current at vref, and the tail's change
    # over the whole sweep, which the model books to vtoi_prop
    offsets, tail = proportional_sweep(vp_sweep)
    at = {step: int(numpy.argmin(numpy.abs(offsets - step))) for step in (-GM_STEP, 0.0, GM_STEP)}
    figures = {"vtoi_prop_gm_a_per_v": float(tail[at[GM_STEP]] - tail[at[-GM_STEP]]) / (2 * GM_STEP),
               "vtoi_prop_quiescent_a": float(vp_sweep[PROP][at[0.0]]),
               "vtoi_prop_curve_v": [float(offset) for offset in offsets],
               "vtoi_prop_curve_a": [float(current - tail[at[0.0]]) for current in tail]}

    # Each converter's share is its own output current at vmid and vref. The band DAC is booked the
    # rest, so the three shares add up to the measured tail current at every band.
    figures["band_dac_a"], figures["vtoi_int_quiescent_a"], figures["vtoi_int_gm_a_per_v"] = [], [], []
    for band, table in enumerate(band_sweeps):
        sweep = three_points(table, f"static_tail_{band}")
        tail, integral = float(sweep[TAIL][1]), float(sweep[INT][1])
        figures["vtoi_int_quiescent_a"].append(integral)
        figures["band_dac_a"].append(tail - integral - figures["vtoi_prop_quiescent_a"])
        figures["vtoi_int_gm_a_per_v"].append(float(sweep[TAIL][2] - sweep[TAIL][0]) / (2 * GM_STEP))
    return figures


def proportional_sweep(table):
    """vp - vref and the tail current of vtoi_prop's sweep, offsets rounded to the sweep's grid.
    The grid must run over vref +- CURVE_SPAN and hold vref and vref +- GM_STEP."""
    for column in ["v-sweep", *SHARES.split()]:
        if column not in table:
            raise BlockError(f"static_vp: no column {column}")
    offsets = numpy.asarray(table["v-sweep"], float)
    grid = numpy.round(offsets / CURVE_STEP) * CURVE_STEP
    expected = numpy.arange(-CURVE_SPAN, CURVE_SPAN + CURVE_STEP / 2, CURVE_STEP)
    if len(offsets) != len(expected) or numpy.max(numpy.abs(offsets - expected)) > 1e-6:
        raise BlockError(f"static_vp: {len(offsets)} points that do not run from {-CURVE_SPAN:g} to {CURVE_SPAN:g} V "
                         f"in steps of {CURVE_STEP:g} V")
    if any(numpy.min(numpy.abs(grid - step)) > 1e-9 for step in (-GM_STEP, 0.0, GM_STEP)):
        raise BlockError(f"static_vp: the sweep does not hold vref and vref +- {GM_STEP:g} V")
    return numpy.round(grid, 9), numpy.asarray(table[SHARES.split()[0]], float)


def three_points(table, name):
    """A three-point sweep of the tail current and both converters' shares."""
    for column in SHARES.split():
        if column not in table:
            raise BlockError(f"{name}: no column {column}")
        if len(table[column]) != 3:
            raise BlockError(f"{name}: {len(table[column])} points, 3 expected")
    return table


def pole(frequency, real, imaginary, at=3e6):
    """Single real pole with the transfer's phase lag at 3 MHz, near the loop's crossover."""
    frequency = numpy.real(numpy.asarray(frequency))
    lag = -numpy.unwrap(numpy.angle(numpy.asarray(real) + 1j * numpy.asarray(imaginary)))
    lag -= numpy.pi * numpy.round(lag[0] / numpy.pi)
    if not frequency[0] < at < frequency[-1]:
        raise BlockError(f"the AC sweep does not reach {at:g} Hz")
    lag_at = float(numpy.interp(numpy.log10(at), numpy.log10(frequency), lag))
    if lag_at <= 0:
        raise BlockError(f"a converter leads by {-numpy.degrees(lag_at):.2f} degrees at {at:g} Hz")
    return min(at / numpy.tan(lag_at), 1e11)


# The fit stops at 10 MHz, four times the loop's bandwidth. The class-A vtoi_int peaked at 7.9 to
# 12.6 MHz, and above its peak the force amplifiers added lag that no second-order form follows.
FIT_TOP_HZ = 10e6
FIT_TOLERANCE = 0.15

# forms of the transfer from vint to the tail, richest first, and their parameters
FORMS = {"zero and pair": ("gain", "zero", "natural", "quality"),
         "pair": ("gain", "natural", "quality"),
         "pole": ("gain", "pole")}


def form_transfer(form, values, s):
    named = dict(zip(FORMS[form], values))
    if form == "pole":
        return named["gain"] / (1 + s / named["pole"])
    pair = 1 + s / (named["quality"] * named["natural"]) + (s / named["natural"]) ** 2
    return named["gain"] * (1 + s / named.get("zero", numpy.inf)) / pair


def linear_start(form, s, response):
    """Start values from H (1 + c1 s + c2 s^2) = g0 + b s, linear in its coefficients, each point
    weighted by 1/|H|; None with the coefficients where one is not positive."""
    columns = {"zero and pair": [numpy.ones_like(s), s, -s * response, -s * s * response],
               "pair": [numpy.ones_like(s), -s * response, -s * s * response],
               "pole": [numpy.ones_like(s), -s * response]}[form]
    weight = 1 / numpy.abs(response)
    matrix = numpy.stack(columns, axis=1) * weight[:, None]
    target = response * weight
    solution, *_ = numpy.linalg.lstsq(numpy.concatenate([matrix.real, matrix.imag]),
                                      numpy.concatenate([target.real, target.imag]), rcond=None)
    if not numpy.all(solution > 0):
        return None, solution
    if form == "pole":
        g0, c1 = solution
        return numpy.array([g0, 1 / c1]), solution
    if form == "pair":
        g0, c1, c2 = solution
        return numpy.array([g0, 1 / numpy.sqrt(c2), numpy.sqrt(c2) / c1]), solution
    g0, b, c1, c2 = solution
    return numpy.array([g0, g0 / b, 1 / numpy.sqrt(c2), numpy.sqrt(c2) / c1]), solution


def physical(form, values):
    """The reason a fitted form is not physical or lies outside what params.py takes, or None."""
    named = dict(zip(FORMS[form], values))
    if not all(value > 0 for value in values):
        return "a value is not positive"
    bounds = {"zero": "vtoi_int_zero_hz", "natural": "vtoi_int_resonance_hz", "quality": "vtoi_int_q",
              "pole": "vtoi_int_pole_hz"}
    for name, key in bounds.items():
        if name not in named:
            continue
        value = named[name] / (1 if name == "quality" else 2 * numpy.pi)
        _, low, high, _ = params.CONVERTER_DYNAMICS[key]
        # a zero beyond the range is no zero at all
        if name == "zero" and value > high:
            continue
        if not low <= value <= high:
            return f"{name} {value:g} outside {low:g} to {high:g}"
    return None


def converter_fit(frequency, real, imaginary):
    """vtoi_int's transfer from vint to the tail current, in the richest of three forms that fits:

        g0 (1 + s/w_z) / (1 + s/(Q w_n) + s^2/w_n^2),   g0 / (1 + s/(Q w_n) + s^2/w_n^2),   g0 / (1 + s/w_p)

    A form fits when its linear start and its refined values are positive, inside the ranges that
    params.py takes, and within FIT_TOLERANCE of every point up to FIT_TOP_HZ. A zero or a pair may
    lie beyond the fitted band. A sweep that no form fits is refused.

    Returns form, gain_a_per_v and miss, with zero_hz, resonance_hz and q, or pole_hz, in Hz."""
    frequency = numpy.real(numpy.asarray(frequency, float))
    response = numpy.asarray(real, float) + 1j * numpy.asarray(imaginary, float)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise BlockError(f"a converter's AC sweep has {len(frequency)} points and {response.size} values")
    inside = frequency <= FIT_TOP_HZ * (1 + 1e-9)
    frequency, response = frequency[inside], response[inside]
    # the low-frequency plateau must be in the sweep
    if len(frequency) < 6 or frequency[0] > frequency[-1] / 50:
        raise BlockError(f"a converter's AC sweep has {len(frequency)} points up to {FIT_TOP_HZ:g} Hz, "
                         f"6 from a fiftieth of the top needed")
    if not numpy.all(numpy.isfinite(response)) or numpy.any(response == 0):
        raise BlockError("a converter's AC sweep holds a zero or non-finite value")
    s = 2j * numpy.pi * frequency

    reasons = []
    for form in FORMS:
        start, coefficients = linear_start(form, s, response)
        if start is None:
            reasons.append(f"{form}: does not fit (coefficients {', '.join(f'{value:.4g}' for value in coefficients)})")
            continue

        # refinement of the relative error, in factors of the linear start
        def relative(factors):
            error = (form_transfer(form, start * factors, s) - response) / numpy.abs(response)
            return numpy.concatenate([error.real, error.imag])

        refined = scipy.optimize.least_squares(relative, numpy.ones(len(start)), x_scale=numpy.full(len(start), 0.1),
                                               max_nfev=200 * len(start))
        values = start * refined.x
        reason = physical(form, values)
        if reason is not None:
            reasons.append(f"{form}: not physical ({reason})")
            continue
        miss = float(numpy.max(numpy.abs(form_transfer(form, values, s) - response) / numpy.abs(response)))
        if miss > FIT_TOLERANCE:
            reasons.append(f"{form}: misses the sweep by {100 * miss:.1f} % (at most {100 * FIT_TOLERANCE:.0f} %)")
            continue
        named = dict(zip(FORMS[form], values))
        fit = {"form": form, "gain_a_per_v": float(named["gain"]), "miss": miss}
        if "zero" in named and named["zero"] / (2 * numpy.pi) < params.NO_POLE_HZ:
            fit["zero_hz"] = float(named["zero"] / (2 * numpy.pi))
        elif "zero" in named:
            fit["form"] = "pair"
        if "natural" in named:
            fit["resonance_hz"] = float(named["natural"] / (2 * numpy.pi))
            fit["q"] = float(named["quality"])
        if "pole" in named:
            fit["pole_hz"] = float(named["pole"] / (2 * numpy.pi))
        return fit
    raise BlockError("a converter's transfer fits no form: " + "; ".join(reasons))


# R_P from the real part at the lowest frequency, C_P at the C_P pole's decade, C_I at 1 MHz
def passives(frequency, conductance_p, susceptance_p, susceptance_i):
    frequency = numpy.real(numpy.asarray(frequency))

    def at(hertz, values):
        if not frequency[0] <= hertz <= frequency[-1]:
            raise BlockError(f"the AC sweep does not reach {hertz:g} Hz")
        return float(numpy.interp(numpy.log10(hertz), numpy.log10(frequency), values))

    r_p = 1 / at(frequency[0], conductance_p)
    c_p = at(10e6, susceptance_p) / (2 * numpy.pi * 10e6)
    c_i = at(1e6, susceptance_i) / (2 * numpy.pi * 1e6)
    if not (r_p > 0 and c_p > 0 and c_i > 0):
        raise BlockError(f"passives out of sign: R_P {r_p:g}, C_P {c_p:g}, C_I {c_i:g}")
    return {"r_p_ohm": r_p, "c_p_f": c_p, "c_i_f": c_i}


def time_average(time, value, start, stop):
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, value), grid) / (stop - start))


def ring_points(count, table, vdd, window=WINDOW):
    """(tail current, frequency) over the whole cycles of each of count windows, or the number of
    rising edges where a window holds fewer than RING_EDGES."""
    edges = measure.crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
    points = []
    for number in range(count):
        start, stop = number * window + SETTLE, (number + 1) * window - 0.2e-9
        if table["time"][-1] < stop:
            raise BlockError(f"the ring run ends at {table['time'][-1] * 1e9:.1f} ns, inside window {number}")
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < RING_EDGES:
            points.append(len(inside))
            continue
        points.append((time_average(table["time"], table["i(v.xchain.vsense)"], inside[0], inside[-1]),
                       (len(inside) - 1) / (inside[-1] - inside[0])))
    return points


def ring_figures(points):
    """The ring table, isum rising, from the measured points; a point given as an edge count is left out."""
    measured = sorted(point for point in points if isinstance(point, tuple))
    if len(measured) < 2:
        raise BlockError(f"the ring gave a frequency in {len(measured)} windows, at least 2 needed")
    return {"ring_isum_a": [float(isum) for isum, _ in measured], "ring_frequency_hz": [float(hertz) for _, hertz in measured]}


def ring_table(runner, vdd):
    """The ring table at this corner, with slow points measured again in longer windows, and notes."""
    steps, table = runner.ring()
    points = ring_points(len(steps), table, vdd)
    slow = [number for number, point in enumerate(points) if not isinstance(point, tuple)]
    notes = []
    if slow:
        slow_steps = [steps[number] for number in slow]
        _, slow_table = runner.ring(slow_steps, SLOW_WINDOW, "ring_slow")
        for number, point in zip(slow, ring_points(len(slow_steps), slow_table, vdd, SLOW_WINDOW)):
            band, offset = steps[number]
            if isinstance(point, tuple):
                notes.append(f"ring at band {band}, vp {offset:+.1f} V from vref measured in a {SLOW_WINDOW * 1e9:.0f} ns window "
                             f"({point[1] / 1e6:.1f} MHz)")
            else:
                notes.append(f"ring at band {band}, vp {offset:+.1f} V from vref left out of the table, "
                             f"{point} edges in {SLOW_WINDOW * 1e9:.0f} ns")
            points[number] = point
    return ring_figures(points), notes


def divider_figures(table, vdd):
    """Median delay from each divider output edge back to the clock edge before it."""
    clocks = measure.crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
    dividers = measure.crossings(table["time"], table["v(div)"], vdd / 2, "rise")
    delays = [edge - clocks[clocks < edge][-1] for edge in dividers if numpy.any(clocks < edge)]
    if len(delays) < 2:
        raise BlockError("the divider gave fewer than two edges")
    return {"divider_delay_s": float(numpy.median(delays))}


def pfd_figures(table, has_slip, vdd):
    level = vdd / 2
    _, up_reset = pulse_after(table, "v(up)", 4e-9, 7e-9, level)
    _, dn_reset = pulse_after(table, "v(dn)", 4e-9, 7e-9, level)
    if up_reset is None or dn_reset is None:
        raise BlockError("the PFD did not reset with ref and div together")
    figures = {"pfd_reset_delay_s": 0.5 * (up_reset + dn_reset)}
    start, unarmed = pulse_after(table, "v(up)", 29e-9, 32e-9, level)
    figures["guard_s"] = unarmed
    _, armed = pulse_after(table, "v(up)", 11e-9, 14e-9, level)
    if armed is None:
        raise BlockError("the armed guard did not end a stuck UP pulse")
    figures["guard_armed_s"] = armed
    figures["slip_s"] = None
    if has_slip:
        rises = measure.crossings(table["time"], table["v(slip)"], level, "rise")
        rises = rises[rises > start]
        if len(rises):
            figures["slip_s"] = float(rises[0] - start)
    return figures


# A threshold that the PFD does not have (the first cut has no unarmed guard and no slip output)
# is written as 1 us, longer than any pulse the loop makes, so the model never acts on it.
ABSENT_S = 1e-6


def measure_corner(folder, header, netlist, vdd, corner):
    """Run the block decks at one corner; returns the checked parameter set and notes on it."""
    runner = Runner(folder, header, netlist, vdd)
    figures = static_figures(runner.static(), vdd)
    ring, notes = ring_table(runner, vdd)
    figures.update(ring)
    figures.update(divider_figures(runner.divider(), vdd))
    pfd_table, has_slip = runner.pfd()
    timing = pfd_figures(pfd_table, has_slip, vdd)
    for name in ("guard_s", "slip_s"):
        if timing[name] is None:
            timing[name] = ABSENT_S
            notes.append(f"{name} not seen in the PFD run, written as {ABSENT_S:g} s")
    figures.update(timing)
    figures["corner"] = corner
    figures["source"] = "benches/blocks.py at this corner on the schematics" + (f" ({'; '.join(notes)})" if notes else "")
    return params.validate(figures), notes
