"""Fitted oscillator and divider for the loop bench's settling run."""

import re

import numpy


class FitError(Exception):
    pass


def isum_load(ring_text):
    """Device and capacitor lines of a ring netlist that load its isum port.

    Every transistor whose gate is isum is kept. The diode's own terminal on isum moves to node
    diode, so a source from isum to diode reads its channel current alone. A terminal with a
    resistor to vss (source degeneration) keeps its node and the resistor, and the tails' other
    nodes go to vdd, so their gates load isum as in the ring. Capacitors on isum go to vss."""
    joined = re.sub(r"\n\+", " ", ring_text)
    lines = [line for line in joined.splitlines()[1:] if line.strip() and not line.lstrip().startswith(("*", "."))]
    resistors = {}
    for line in lines:
        fields = line.split()
        if fields[0][0] in "Rr" and len(fields) >= 4:
            ends = fields[1:3]
        elif fields[0][0] in "Xx" and len(fields) > 4 and "__res_" in fields[4].lower():
            ends = fields[1:3]
        else:
            continue
        if "vss" in ends and ends != ["vss", "vss"]:
            resistors.setdefault(ends[0] if ends[1] == "vss" else ends[1], []).append(line)

    kept, degenerated = [], set()
    diodes = 0
    for line in lines:
        fields = line.split()
        name = fields[0]
        if name[0] in "Xx" and len(fields) > 5 and fields[2] == "isum":
            drain, gate, source, body = fields[1:5]
            diode = "isum" in (drain, source)
            diodes += diode

            def moved(node):
                if node == "isum":
                    return "diode"
                if node == "vss" or node in resistors:
                    degenerated.add(node)
                    return node
                return "vdd"
            kept.append(" ".join([name, moved(drain), gate, moved(source), body if body == "vss" else "vdd", *fields[5:]]))
        elif name[0] in "Cc" and len(fields) >= 4 and "isum" in fields[1:3]:
            kept.append(f"{name} isum vss {fields[3]}")
    if not diodes:
        raise FitError("the ring has no diode on isum")
    for node in sorted(degenerated - {"vss"}):
        kept.extend(resistors[node])
    return kept


def rate_table(isum_a, frequency_hz, scale, n_div):
    """(microamps, megahertz) pairs of the divided rate, extended linearly past both ends."""
    current, hertz = numpy.asarray(isum_a, float), numpy.asarray(frequency_hz, float)
    if current.ndim != 1 or len(current) < 2 or len(current) != len(hertz):
        raise FitError("the ring table needs two or more matching points")
    if not (numpy.all(numpy.diff(current) > 0) and numpy.all(numpy.isfinite(hertz)) and numpy.all(hertz > 0)):
        raise FitError("the ring table must rise in current and hold positive frequencies")
    if not (scale > 0 and n_div > 0):
        raise FitError("scale and N must be positive")

    # linear extension to half the first and twice the last current, as the model extrapolates
    low = current[0] / 2
    high = current[-1] * 2
    low_hz = hertz[0] + (low - current[0]) * (hertz[1] - hertz[0]) / (current[1] - current[0])
    high_hz = hertz[-1] + (high - current[-1]) * (hertz[-1] - hertz[-2]) / (current[-1] - current[-2])
    current = numpy.concatenate([[low], current, [high]])
    hertz = numpy.maximum(numpy.concatenate([[low_hz], hertz, [high_hz]]), 1e6)
    return [(float(amps * 1e6), float(value * scale / n_div / 1e6)) for amps, value in zip(current, hertz)]


def stand_ins(ring_text, isum_a, frequency_hz, scale, n_div, vdd):
    """{name: subcircuit} for ring, d2c, divider and spine in the settling run.

    The ring becomes a quadrature oscillator at the ring's frequency over N, read from the ring
    bench's table at the current into its own isum load. The d2c squares it, the divider passes it
    on, and the spine is left out."""
    pairs = " ".join(f"({amps:.4f}, {megahertz:.6f})" for amps, megahertz in rate_table(isum_a, frequency_hz, scale, n_div))
    load = "\n".join(isum_load(ring_text))
    middle = vdd / 2
    radial = "1e8*(1-v(x)*v(x)-v(y)*v(y))"
    ring = f"""* Fitted ring and divider: frequency over N against the tail current
.subckt ring vdd vss isum outp outn
vload isum diode 0
{load}
grate vss rate table {{i(vload)*1e6}} = {pairs}
rrate rate vss 1
* phase on a unit circle; the radial term only holds the amplitude
bx vss x i = 1e-12*(-6.283185307e6*v(rate)*v(y) + {radial}*v(x))
by vss y i = 1e-12*(6.283185307e6*v(rate)*v(x) + {radial}*v(y))
cx x vss 1p
cy y vss 1p
boutp outp vss v = {middle:.4f}+0.5*v(x)
boutn outn vss v = {middle:.4f}-0.5*v(x)
.ends ring
"""
    d2c = f""".subckt d2c vdd vss inp inn out
bout out vss v = {middle:.4f}*(1+tanh(100*(v(inp)-v(inn))))
.ends d2c
"""
    divider = """.subckt divider vdd vss clk n4 n3 n2 n1 n0 out
bout out vss v = v(clk)
.ends divider
"""
    spine = """.subckt spine vdd vss in tap0 tap1 tap2 tap3
rtap0 tap0 vss 1meg
rtap1 tap1 vss 1meg
rtap2 tap2 vss 1meg
rtap3 tap3 vss 1meg
.ends spine
"""
    return {"ring": ring, "d2c": d2c, "divider": divider, "spine": spine}


def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if match is None:
        raise FitError(f"the netlist has no subcircuit {name}")
    return match[0]
