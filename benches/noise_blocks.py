#!/usr/bin/env python3
"""Noise figures of the loop's blocks at one corner, for model/noise.py."""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import sys
import time as clock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import runner  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFERENCE_HZ = 50e6

# ring kicks
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
KICKS_PER_NODE = 24
KICK_SPACING = 5
SETTLE_CYCLES = 2
START = 20e-9
STEP = 5e-12

# bias points over one cycle for the device noise
PHASES = 24

# .noise grid; a device's white noise is read at the top frequency
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e9, 5

# first stage of the ring: stage net -> chain net
STAGE_NETS = {"vdd": "vdd", "vss": "0", "bias": "xchain.isum_ring", "inp": "outp", "inn": "outn",
              "outp": "xchain.xring.stage1p", "outn": "xchain.xring.stage1n",
              "tailp": "xchain.xring.x1.tailp", "tailn": "xchain.xring.x1.tailn"}
# The extracted ring is flat, and its inner nets are named x1_tailp for x1/tailp.
EXTRACTED_STAGE_NETS = {**STAGE_NETS, "tailp": "xchain.xring.x1_tailp", "tailn": "xchain.xring.x1_tailn"}
EXTRACTED_ROLES = {"outp": "inp", "outn": "inn", "stage1p": "outp", "stage1n": "outn",
                   "x1_tailp": "tailp", "x1_tailn": "tailn", "isum": "bias", "vdd": "vdd", "vss": "vss"}
KICKED = ("outp", "tailp")
# The stage is pseudo-differential, so the n side sees the p side's sensitivity half a cycle later.
MIRRORED = {"outn": "outp", "tailn": "tailp"}
STAGES = 3

TAIL_GROUPS = {"xband_dac": "band DAC", "xbias": "bias", "xvtoi_int": "vtoi_int", "xvtoi_prop": "vtoi_prop"}


class NoiseBenchError(Exception):
    pass


# 1 TOhm to ground on every node, as in the loop bench. The free run takes the same options so
# that the two differ only by the kicks.
RING_OPTIONS = ".option method=trap rshunt=1e12"


# running decks

def run_deck(folder, name, lines):
    """Write and run one deck in folder; a failed run raises."""
    try:
        return ngspice.run(folder, name, "\n".join(lines + ["", ".end", ""]), label="noise")
    except ngspice.SimulationError as error:
        raise NoiseBenchError(str(error)) from None


def control(lines):
    return [".control", "set num_threads=1", *lines, "quit", ".endc"]


def read_raw(path):
    """{vector: values} of an ngspice ascii raw file with real data."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseBenchError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.lower().startswith("no. variables:")).split(":")[1])
        points = int(next(line for line in lines if line.lower().startswith("no. points:")).split(":")[1])
        start = next(index for index, line in enumerate(lines) if line.lower().startswith("variables:"))
        values_at = next(index for index, line in enumerate(lines) if line.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError):
        raise NoiseBenchError(f"{path}: not an ngspice ascii raw file") from None
    names = [lines[start + 1 + index].split()[1].lower() for index in range(count)]
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseBenchError(f"{path}: {len(words)} words where {points} points of {count} vectors were announced")
    try:
        data = numpy.array([float(word.split(",")[0]) for word in words]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseBenchError(f"{path}: a value is not numeric ({error})") from None
    return {name: data[:, index] for index, name in enumerate(names)}


def printed(text, name):
    """A value that ngspice printed as 'name = value'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise NoiseBenchError(f"the log has no value for {name}")
    return float(found[-1])


def noise_grid():
    decades = math.log10(NOISE_STOP / NOISE_START)
    return NOISE_START * 10 ** (numpy.arange(round(decades * NOISE_PER_DECADE) + 1) / NOISE_PER_DECADE)


# netlist

def subcircuit_body(cells, name):
    """The lines of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", cells)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise NoiseBenchError(f"the netlist has no subcircuit {name}")
    return found[2].splitlines()


def subcircuit_devices(cells, name):
    """[(instance, drain, gate, source, bulk, model, parameters)] of the MOS devices in a subcircuit."""
    devices = []
    for line in subcircuit_body(cells, name):
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and "fet" in words[5].lower():
            devices.append((words[0].lower(), *(word.lower() for word in words[1:6]), " ".join(words[6:])))
    if not devices:
        raise NoiseBenchError(f"subcircuit {name} holds no MOS device")
    return devices


def subcircuit_resistors(cells, name):
    """[(instance, first, second, body, model, parameters)] of the kit resistors in a subcircuit."""
    resistors = []
    for line in subcircuit_body(cells, name):
        words = line.split()
        if words and words[0][0] in "rR":
            raise NoiseBenchError(f"subcircuit {name} holds a plain resistor {words[0]}, and the noise decks take the kit's only")
        if len(words) >= 5 and words[0].lower().startswith("x") and words[4].lower().startswith("sky130_fd_pr__res_"):
            resistors.append((words[0].lower(), *(word.lower() for word in words[1:5]), " ".join(words[5:])))
    return resistors


def degeneration(selected, devices, resistors, known):
    """Resistor networks that return the selected devices' other nets to vss.

    Every drain or source of a selected device that is not a known net must lead through
    resistors to vss and nowhere else, as a degenerated source does. Returns a list of
    (nets, resistors, devices) for each network, where devices are the selected devices on it.
    """
    chosen = {device[0] for device in selected}
    networks, seen = [], set()
    starts = sorted({net for device in selected for net in (device[1], device[3]) if net not in known})
    for start in starts:
        if start in seen:
            continue
        nets, members, stack = {start}, [], [start]
        while stack:
            net = stack.pop()
            for resistor in resistors:
                if net not in resistor[1:3] or resistor in members:
                    continue
                members.append(resistor)
                if resistor[3] not in known:
                    raise NoiseBenchError(f"resistor {resistor[0]} has its body on {resistor[3]}")
                for other in resistor[1:3]:
                    if other in nets or other == "vss":
                        continue
                    if other in known:
                        raise NoiseBenchError(f"net {start} leads through resistors to {other}, not to vss alone")
                    nets.add(other)
                    stack.append(other)
        if not any("vss" in resistor[1:3] for resistor in members):
            raise NoiseBenchError(f"net {start} of the ring does not return to vss through resistors")
        on_network = []
        for device in devices:
            if nets & {device[2], device[4]}:
                raise NoiseBenchError(f"device {device[0]} has its gate or bulk on {start}'s resistor network")
            if nets & {device[1], device[3]}:
                if device[0] not in chosen:
                    raise NoiseBenchError(f"net {start} joins device {device[0]} to the devices measured with it")
                on_network.append(device)
        seen |= nets
        networks.append((nets, members, on_network))
    return networks


def ring_view(cells):
    """'schematic ring' or 'extracted ring', as the cells hold it."""
    if re.search(r"(?im)^\.subckt\s+ring_stage\b", cells):
        return "schematic ring"
    if re.search(r"(?im)^\.subckt\s+ring\b", cells):
        return "extracted ring"
    raise NoiseBenchError("the netlist holds no ring")


@dataclasses.dataclass
class RingNames:
    """The ring's first stage and isum diode as the noise decks take them.

    nets maps each stage net to its name in the chain. devices are the first stage's MOS devices,
    as subcircuit_devices gives them with their nets named as in ring_stage, and a net that a
    resistor returns to vss is named free_NET. resistors are those resistors, each a dict with its
    nets, model, parameters, the stage net whose current it moves (drain) and whether it belongs to
    a tail (tail). isum names every device and resistor of the isum diode."""
    nets: dict
    devices: list
    resistors: list
    isum: tuple


def free_role(net):
    return "free_" + re.sub(r"\W", "_", net)


def stage_roles(networks, devices, roles):
    """The stage's resistors as dicts, with their nets renamed by roles and the free nets' own roles."""
    resistors = []
    for nets, members, on_network in networks:
        drains = {roles.get(net, free_role(net)) for device in on_network for net in (device[1], device[3]) if net not in nets}
        if len(drains) != 1:
            raise NoiseBenchError(f"the resistors {', '.join(member[0] for member in members)} serve devices on "
                                  f"{', '.join(sorted(drains)) or 'no stage net'}, so their noise can't be weighed")
        (drain,) = drains
        tail = all(roles.get(device[2]) == "bias" for device in on_network)
        for instance, first, second, body, model, parameters in members:
            resistors.append({"instance": instance, "nets": tuple(roles.get(net, free_role(net)) for net in (first, second, body)),
                              "model": model, "parameters": parameters, "drain": drain, "tail": tail})
    return resistors


def ring_names(cells):
    """The first stage and isum diode of the ring in the cells, schematic or extracted.

    In the schematic the first stage is ring_stage and its nets are its own. In the extracted ring,
    which is flat, the first stage is every device whose drain or source is one of its outputs or
    tails. In both a diode is a device whose gate and one other terminal are isum, and a resistor
    belongs to a device when it returns that device's drain or source to vss.
    """
    ring_devices = subcircuit_devices(cells, "ring")
    ring_resistors = subcircuit_resistors(cells, "ring")
    diodes = [device for device in ring_devices if device[2] == "isum" and "isum" in (device[1], device[3])]
    if not diodes:
        raise NoiseBenchError("the ring has no isum diode (a device whose gate and drain or source are isum)")
    diode_networks = degeneration(diodes, ring_devices, ring_resistors, {"isum", "vss", "vdd"})
    isum = tuple(device[0] for device in diodes) + tuple(member[0] for _, members, _ in diode_networks for member in members)

    if ring_view(cells) == "schematic ring":
        devices = subcircuit_devices(cells, "ring_stage")
        networks = degeneration(devices, devices, subcircuit_resistors(cells, "ring_stage"), set(STAGE_NETS))
        roles = {net: net for net in STAGE_NETS}
        for nets, _, _ in networks:
            roles.update({net: free_role(net) for net in nets})
        for device in devices:
            if not set(device[1:5]) <= set(roles):
                raise NoiseBenchError(f"ring_stage device {device[0]} reaches a net that is not a port, a tail or a degeneration")
        stage = [(device[0], *(roles[net] for net in device[1:5]), *device[5:]) for device in devices]
        return RingNames(STAGE_NETS, stage, stage_roles(networks, devices, roles), isum)

    own = {"stage1p", "stage1n", "x1_tailp", "x1_tailn"}
    selected = [device for device in ring_devices if own & {device[1], device[3]}]
    if not selected:
        raise NoiseBenchError("the ring netlist has no ring_stage subcircuit and no first stage by its net names")
    for device in selected:
        if device[2] not in EXTRACTED_ROLES or device[4] not in EXTRACTED_ROLES:
            raise NoiseBenchError(f"ring device {device[0]} reaches a net outside the first stage: {' '.join(device[1:5])}")
    try:
        networks = degeneration(selected, ring_devices, ring_resistors, set(EXTRACTED_ROLES))
    except NoiseBenchError as error:
        raise NoiseBenchError(f"a ring device reaches a net outside the first stage ({error})") from None
    roles = dict(EXTRACTED_ROLES)
    for nets, _, _ in networks:
        roles.update({net: free_role(net) for net in nets})
    stage = [(device[0], *(roles[net] for net in device[1:5]), *device[5:]) for device in selected]
    return RingNames(EXTRACTED_STAGE_NETS, stage, stage_roles(networks, selected, roles), isum)


def chain_lines(vdd, band, vint):
    return [
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        f"vint vint 0 {vint:.4f} ac 1",
        *(f"vband{index} band{index} 0 {vdd if (band >> index) & 1 else 0}" for index in range(4)),
        "xchain vdd 0 vdd 0 vint vref band3 band2 band1 band0 iref_cpp iref_cpi vref vmid outp outn clk catwalk_chain",
        "* divider and spine inputs, pump references",
        "cload clk 0 30f",
        "rcpp iref_cpp 0 70k",
        "rcpi iref_cpi 0 70k",
    ]


def deck_head(name, header, cells_file):
    return [f"* catwalk-spine noise {name}", header.rstrip(), f".include {cells_file}",
            f'.include "{ROOT / "top/catwalk_chain.spice"}"']


# ring impulse sensitivity

def mid_level(time, value, start):
    late = value[time >= start]
    return 0.5 * (late.min() + late.max())


def kick_shifts(edges, kick_times, settle_cycles=SETTLE_CYCLES):
    """Timing shift that each kick leaves on the edges, and the kick's phase in the unperturbed cycle.

    The edges are fitted as a + i T plus one step for each kick, leaving out the edges within
    settle_cycles after a kick, while the ring's amplitude recovers.
    """
    edges, kicks = numpy.asarray(edges, float), numpy.asarray(kick_times, float)
    if len(edges) < 4 or numpy.any(numpy.diff(edges) <= 0) or numpy.any(numpy.diff(kicks) <= 0):
        raise NoiseBenchError("edges and kicks must rise, with enough edges")
    period = float(numpy.median(numpy.diff(edges)))
    index = numpy.arange(len(edges))
    keep = numpy.ones(len(edges), bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges <= kick + (settle_cycles + 0.5) * period))
    steps = (edges[:, None] > kicks[None, :] + (settle_cycles + 0.5) * period).astype(float)
    design = numpy.column_stack([numpy.ones(len(edges)), index, steps])[keep]
    if numpy.any(design[:, 2:].sum(axis=0) == 0) or numpy.any(design[:, 2:].sum(axis=0) == len(design)):
        raise NoiseBenchError("a kick has no clean edge on one side")
    solution, *_ = numpy.linalg.lstsq(design, edges[keep], rcond=None)
    start, period, shifts = solution[0], solution[1], solution[2:]
    before = numpy.concatenate([[0.0], numpy.cumsum(shifts)[:-1]])
    phases = ((kicks - start - before) / period) % 1.0
    return phases, shifts, period


def periodic(phases, values, at):
    """Linear interpolation of a periodic function of phase in [0, 1)."""
    order = numpy.argsort(phases)
    phases, values = numpy.asarray(phases)[order], numpy.asarray(values)[order]
    return numpy.interp(numpy.asarray(at) % 1.0, numpy.concatenate([phases - 1, phases, phases + 1]),
                        numpy.tile(values, 3))


def cycle_samples(time, values, edges, phases):
    """Values at the given phases of the last whole cycle between rising edges."""
    first, last = edges[-2], edges[-1]
    return numpy.interp(first + numpy.asarray(phases) * (last - first), time, values)


def ring_free(folder, header, cells_file, vdd, band, vint, stage_nets=STAGE_NETS):
    """Free-running ring: period, edges and the first stage's nets over one cycle."""
    nets = sorted({net for net in stage_nets.values() if net not in ("vdd", "0")})
    lines = deck_head("ring_free", header, cells_file) + chain_lines(vdd, band, vint) + [RING_OPTIONS] + control([
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran {STEP:g} {START + 10e-9:g} 0 {STEP:g}",
        f"wrdata ring_free.txt {' '.join(f'v({net})' for net in nets)}"])
    run_deck(folder, "ring_free", lines)
    return free_samples(pathlib.Path(folder) / "ring_free.txt", vdd, stage_nets)


def free_samples(path, vdd, stage_nets=STAGE_NETS):
    table = measure.distinct_times(measure.read_table(path, ["time"]))
    time = table["time"]
    level = mid_level(time, table["v(outp)"], START)
    edges = measure.crossings(time, table["v(outp)"], level, "rise")
    edges = edges[edges > START - 5e-9]
    if len(edges) < 4:
        raise NoiseBenchError("the ring does not oscillate in the free run")
    grid = numpy.arange(PHASES) / PHASES
    samples = {"vdd": numpy.full(PHASES, vdd), "vss": numpy.zeros(PHASES)}
    for stage_net, net in stage_nets.items():
        if net not in ("vdd", "0"):
            samples[stage_net] = cycle_samples(time, table[f"v({net})"], edges, grid)
    return float(numpy.median(numpy.diff(edges))), level, samples


def kick_schedule(period, kicks_per_node=KICKS_PER_NODE):
    """(node, time) of every kick: each node in turn at evenly spread phases, KICK_SPACING cycles apart."""
    schedule = []
    for number in range(kicks_per_node * len(KICKED)):
        node = KICKED[number % len(KICKED)]
        phase = (number // len(KICKED) + 0.5 * (number % 2)) / kicks_per_node
        at = START + (number + 1) * KICK_SPACING * period + phase * period
        # A kick's corners a fraction of a step off the time grid stopped the transient with
        # "timestep too small" (tt, 245.955 ns), so every kick starts on a whole step.
        schedule.append((node, (round((at - KICK_WIDTH / 2) / STEP) * STEP) + KICK_WIDTH / 2))
    return schedule


def ring_kicks(folder, header, cells_file, vdd, band, vint, period, level, stage_nets=STAGE_NETS):
    """The impulse sensitivity of each kicked node in s/C, at the kicks' phases."""
    schedule = kick_schedule(period)
    stop = schedule[-1][1] + (KICK_SPACING + 1) * period
    sources = []
    for number, (node, at) in enumerate(schedule):
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        begin, end = at - KICK_WIDTH / 2, at + KICK_WIDTH / 2
        sources.append(f"ikick{number} 0 {stage_nets[node]} pwl(0 0 {begin:.9e} 0 {at:.9e} {peak:.6e} {end:.9e} 0)")
    lines = deck_head("ring_kicks", header, cells_file) + chain_lines(vdd, band, vint) + sources + [
        RING_OPTIONS] + control([
            "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"tran {STEP:g} {stop:g} 0 {STEP:g}", "wrdata ring_kicks.txt v(outp)"])
    run_deck(folder, "ring_kicks", lines)
    table = measure.distinct_times(measure.read_table(pathlib.Path(folder) / "ring_kicks.txt", ["time"]))
    edges = measure.crossings(table["time"], table["v(outp)"], level, "rise")
    edges = edges[edges > START - 5 * period]
    phases, shifts, fitted = kick_shifts(edges, [at for _, at in schedule])
    sensitivity = {}
    for node in KICKED:
        chosen = [number for number, (name, _) in enumerate(schedule) if name == node]
        sensitivity[node] = (phases[chosen], shifts[chosen] / KICK_CHARGE)
    for node, twin in MIRRORED.items():
        sensitivity[node] = ((sensitivity[twin][0] + 0.5) % 1.0, sensitivity[twin][1])
    return sensitivity, fitted


# device noise at the cycle's bias points

def device_deck_lines(devices, samples, vdd, resistors=()):
    """Every device and resistor of the stage at every phase, every net held but those that a
    resistor returns to vss, and the current of each device's held drain (or source) summed to
    one output."""
    returned = {net for resistor in resistors for net in resistor["nets"]}
    for instance, *nets in devices:
        stray = [net for net in nets[:4] if net not in samples and net not in returned]
        if stray:
            raise NoiseBenchError(f"device {instance} reaches {stray[0]}, which is neither held nor returned to vss")
    lines, names = [], []
    for phase in range(PHASES):
        for net, values in samples.items():
            if net != "vss":
                lines.append(f"v{net}_{phase} n{net}_{phase} 0 {values[phase]:.6f}")

        def node(net):
            return "0" if net == "vss" else f"n{net}_{phase}"

        for instance, drain, gate, source, bulk, model, parameters in devices:
            name = f"{instance}_{phase}"
            terminals = [node(net) for net in (drain, gate, source, bulk)]
            held = drain if drain in samples else source
            if held not in samples:
                raise NoiseBenchError(f"device {instance} has neither its drain nor its source on a held net")
            terminals[0 if held == drain else 2] = f"d_{name}"
            lines.append(f"vsense_{name} d_{name} 0 {samples[held][phase]:.6f}")
            lines.append(f"x{name} {' '.join(terminals)} {model} {parameters}")
            names.append(name)
        for resistor in resistors:
            lines.append(f"x{resistor['instance']}_{phase} {' '.join(node(net) for net in resistor['nets'])} "
                         f"{resistor['model']} {resistor['parameters']}")
    previous = "0"
    for number, name in enumerate(names):
        output = "sum" if number == len(names) - 1 else f"sum{number}"
        lines.append(f"hsum{number} {output} {previous} vsense_{name} 1")
        previous = output
    lines += ["vin in 0 0 ac 1", "rin in 0 1k"]
    return lines


def split_contributions(raw, instance):
    """(white, flicker) drain-current densities of one instance from the per-device noise vectors."""
    prefix = f"onoise.m.x{instance}."
    parts = {name[len(prefix):]: values for name, values in raw.items() if name.startswith(prefix)}
    totals = [values for part, values in parts.items() if "." not in part]
    flicker = [values for part, values in parts.items() if part.endswith(".1overf")]
    if len(totals) != 1 or len(flicker) != 1:
        raise NoiseBenchError(f"no noise vectors for {instance}")
    return numpy.maximum(totals[0] - flicker[0], 0.0), flicker[0]


def resistor_contributions(raw, instance):
    """(white, flicker) densities that one resistor instance gives at the output, summed over its parts."""
    prefix = f"onoise_r.x{instance}."
    parts = {name: noise_part(name) for name in raw if name.startswith(prefix)}
    if "white" not in parts.values():
        raise NoiseBenchError(f"no noise vectors for resistor {instance}")
    white = sum(raw[name] for name, part in parts.items() if part == "white")
    flicker = sum((raw[name] for name, part in parts.items() if part == "flicker"), numpy.zeros_like(raw["frequency"]))
    return white, flicker


def device_noise(folder, header, cells_file, devices, vdd, samples, resistors=()):
    lines = deck_head("ring_devices", header, cells_file) + device_deck_lines(devices, samples, vdd, resistors) + control([
        "set sqrnoise", "set filetype=ascii",
        f"noise v(sum) vin dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
        "setplot noise1", "write ring_devices.raw"])
    # The per-device vectors exist only with a summary at every point (the trailing 1 above).
    run_deck(folder, "ring_devices", lines)
    raw = read_raw(pathlib.Path(folder) / "ring_devices.raw")
    noise = {}
    for instance, drain, gate, source, *_ in devices:
        white, flicker = zip(*(split_contributions(raw, f"{instance}_{phase}") for phase in range(PHASES)))
        noise[instance] = {"drain": drain, "source": source, "gate": gate, "tail": gate == "bias",
                           "white": numpy.array(white)[:, -1], "flicker": numpy.array(flicker)}
    # A resistor's noise reaches the stage through its device, so it is weighed as a current from
    # that device's held net to vss.
    for resistor in resistors:
        white, flicker = zip(*(resistor_contributions(raw, f"{resistor['instance']}_{phase}") for phase in range(PHASES)))
        noise[resistor["instance"]] = {"drain": resistor["drain"], "source": "vss", "gate": None, "tail": resistor["tail"],
                                       "white": numpy.array(white)[:, -1], "flicker": numpy.array(flicker)}
    return noise, raw["frequency"]


def ring_frequency_noise(sensitivity, noise, frequency_hz, offsets):
    """White and flicker frequency noise (Hz^2/Hz) of the whole ring for a group of devices.

    A device's noise leaves its drain and enters its source, so its sensitivity is h(source) - h(drain).
    White noise adds as the cycle mean of h^2 S, and flicker, which is slow, as (mean of h sqrt(S))^2.
    """
    grid = numpy.arange(PHASES) / PHASES

    def weight(net):
        if net not in sensitivity:
            return numpy.zeros(PHASES)
        return periodic(*sensitivity[net], grid)

    white = numpy.zeros(len(offsets))
    flicker = numpy.zeros(len(offsets))
    for device in noise.values():
        gain = weight(device["source"]) - weight(device["drain"])
        white += STAGES * frequency_hz ** 2 * numpy.mean(gain ** 2 * device["white"])
        coherent = numpy.mean(gain[:, None] * numpy.sqrt(device["flicker"]), axis=0)
        flicker += STAGES * frequency_hz ** 2 * coherent ** 2
    return white, flicker


# tail path into isum

def tail_group(vector, isum):
    """Tail group of a per-device noise vector of the chain, or None. isum names the ring's own
    devices and resistors that form the isum diode."""
    found = re.match(r"onoise[._]\w\.xchain\.(x\w+)\.(x\w+)", vector)
    if not found:
        return None
    block, device = found[1], found[2]
    if block == "xring":
        return "isum diode" if device in isum else None
    return TAIL_GROUPS.get(block, "other")


def noise_part(vector):
    """flicker, white, or None for a device's total, from the name of a per-device noise vector."""
    if re.search(r"[._]1overf$", vector):
        return "flicker"
    if re.search(r"\.m[^.]+$", vector) or (vector.startswith("onoise_r.") and not vector.endswith("_thermal")):
        return None
    return "white"


CONDUCTANCE_HZ = 1e3


def conductance_lines(node, sense, probe, silenced=()):
    """Control lines that print gnode, the low-frequency conductance into the branch of the source
    sense as seen from node, with the current source probe into node as the only AC input."""
    return [*(f"alter @{source}[acmag] = 0" for source in silenced), f"alter @{probe}[acmag] = 1",
            f"ac lin 1 {CONDUCTANCE_HZ:g} {CONDUCTANCE_HZ:g}",
            f"let gnode = real(i({sense}) / v({node}))", "print gnode"]


def node_conductance(text):
    """The conductance that conductance_lines printed, which must be positive."""
    value = printed(text, "gnode")
    if not math.isfinite(value) or value <= 0:
        raise NoiseBenchError(f"the ring's conductance at isum came out as {value:g} S")
    return value


def tail_noise(folder, header, cells_file, vdd, band, vint, isum):
    """Noise current into isum by group (A^2/Hz), the ring's conductance at isum, vref and vmid,
    from .noise at the chain's operating point.

    The noise voltage on isum becomes a current through the ring's own conductance there, which
    an AC current into isum measures in the same operating point. The other blocks' output
    conductance on isum is left out, since the ring's tails follow only the diode's current."""
    lines = deck_head("tail", header, cells_file) + chain_lines(vdd, band, vint) + [
        "iprobe 0 xchain.isum dc 0 ac 0"] + control([
            "set sqrnoise", "set filetype=ascii", "op",
            "print v(vref) v(vmid) v(xchain.isum)",
            f"noise v(xchain.isum) vint dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
            "setplot noise1", "write tail.raw",
            *conductance_lines("xchain.isum", "v.xchain.vsense", "iprobe", silenced=("vint",))])
    text = run_deck(folder, "tail", lines)
    conductance = node_conductance(text)
    raw = read_raw(pathlib.Path(folder) / "tail.raw")
    groups = {}
    for vector, values in raw.items():
        part, group = noise_part(vector), tail_group(vector, isum)
        if group is None or part is None:
            continue
        entry = groups.setdefault(group, {"white": 0.0, "flicker": 0.0})
        entry[part] = entry[part] + values * conductance ** 2
    if not groups or "isum diode" not in groups or "band DAC" not in groups:
        raise NoiseBenchError("the tail noise run holds no band DAC or isum diode contribution")
    total = raw["onoise_spectrum"] * conductance ** 2
    return groups, total, conductance, {name: printed(text, f"v({name})") for name in ("vref", "vmid", "xchain.isum")}


# pumps

def pump_noise(folder, header, cells_file, cells, vdd, which, code, held_v):
    """Short-circuit noise current at the pump output (A^2/Hz), pumping and idle, white and flicker."""
    switches = {port: port for port in ("up", "upb", "dn", "dnb")}
    if which == "prop":
        # vtoi_prop reads vp against vref, so the bias block's noise on vref cancels in the loop. The
        # pump's vref is therefore a quiet source here, or that noise would pass through R_P as current.
        bits = {f"ip_code[{index}]": "vdd" if (code >> index) & 1 else "0" for index in range(5)}
        pump = [f"vquiet quiet 0 {held_v:.6f}", instance(cells, "cp_prop", "pump", {
            "vdd": "vdd", "vss": "0", **switches, **bits, "iref": "iref_cpp", "vref": "quiet", "vp": "out"})]
    else:
        bits = {f"ii_code[{index}]": "vdd" if (code >> index) & 1 else "0" for index in range(5)}
        pump = [instance(cells, "cp_int", "pump", {"vdd": "vdd", "vss": "0", **switches, **bits, "hold": "0", "guard": "0",
                                                   "preset": "0", "iref": "iref_cpi", "vmid": "vmid", "vint": "out"})]
    spectra = {}
    for state, on in (("pumping", True), ("idle", False)):
        name = f"pump_{which}_{state}"
        levels = {"up": on, "upb": not on, "dn": on, "dnb": not on}
        lines = deck_head(name, header, cells_file) + [
            f".param vdd={vdd}", "vdd vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}",
            "xbias vdd 0 0 bias_en iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid bias",
            "rvtp iref_vtp 0 70k", "rvti iref_vti 0 70k", "rdac iref_dac 0 70k",
            *(f"v{signal} {signal} 0 {vdd if level else 0}" for signal, level in levels.items()),
            *pump,
            f"vsense out 0 {held_v:.6f}", "hsense sense 0 vsense 1", "vin in 0 0 ac 1", "rin in 0 1k",
        ] + control(["set sqrnoise", "set filetype=ascii",
                     f"noise v(sense) vin dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
                     "setplot noise1", f"write {name}.raw"])
        run_deck(folder, name, lines)
        raw = read_raw(pathlib.Path(folder) / f"{name}.raw")
        flicker = sum(values for vector, values in raw.items() if vector.endswith(".1overf") or vector.endswith("_1overf"))
        total = raw["onoise_spectrum"]
        spectra[state] = {"white": numpy.maximum(total - flicker, 0.0), "flicker": flicker}
    return spectra


# PFD and divider edges

def subcircuit_ports(cells, name):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*(?:\n\+[^\n]*)*)", cells)
    if not found:
        raise NoiseBenchError(f"the netlist has no subcircuit {name}")
    return found[1].replace("\n+", " ").lower().split()


def instance(cells, name, label, connections):
    """An instance wired by port name; ports not named go to nets of their own."""
    nets = [connections.get(port, label + "_" + re.sub(r"\W", "", port)) for port in subcircuit_ports(cells, name)]
    return f"x{label} {' '.join(nets)} {name}"


EDGE_NODES = {"div": "divider output", "up": "PFD UP", "dn": "PFD DN"}


def edge_timing(folder, header, cells_file, cells, vdd, ip_code, ii_code, n_div=16):
    """Timing noise of one reference edge through the divider and PFD, in s rms.

    Each node on the edge path adds (kT/C)/SR^2, where kT/C is the node's integrated noise at the
    operating point and SR the slew at mid-supply in a transient. The operating point has the
    drivers at a rail, so we double its kT/C to cover the higher channel noise while switching.
    """
    period = 1 / (n_div * REFERENCE_HZ)
    digital = {**{f"n[{index}]": "vdd" if (n_div >> index) & 1 else "0" for index in range(5)},
               **{f"ip_code[{index}]": "vdd" if (ip_code >> index) & 1 else "0" for index in range(5)},
               **{f"ii_code[{index}]": "vdd" if (ii_code >> index) & 1 else "0" for index in range(5)}}
    common = [f".param vdd={vdd}", "vdd vdd 0 {vdd}", "vbench bench 0 {vdd}",
              "xbias vdd 0 0 vdd iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid bias",
              "rvtp iref_vtp 0 70k", "rvti iref_vti 0 70k", "rdac iref_dac 0 70k",
              *runner.buffered("clock", "clk", f"pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"),
              *runner.buffered("reference", "ref", f"pulse(0 {vdd} 2n 100p 100p {0.5 / REFERENCE_HZ - 100e-12:.6e} {1 / REFERENCE_HZ:.6e})"),
              *runner.buffered("clear", "guard_clr", f"pwl(0 {vdd} 5n {vdd} 5.1n 0)"),
              instance(cells, "divider", "divider", {"vdd": "vdd", "vss": "0", "clk": "clk", "out": "div", **digital}),
              instance(cells, "pfd", "pfd", {"vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "en": "vdd", "guard_en": "0",
                                             "guard_clr": "guard_clr", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}),
              instance(cells, "cp_prop", "cp_prop", {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                                     "iref": "iref_cpp", "vref": "vref", "vp": "vp", **digital}),
              instance(cells, "cp_int", "cp_int", {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                                   "hold": "0", "guard": "0", "preset": "0", "iref": "iref_cpi", "vmid": "vmid",
                                                   "vint": "vint", **digital}),
              "rvp vp vref 10k", "cvint vint 0 20p", ".option method=trap rshunt=1e12"]

    stop = 2 / REFERENCE_HZ + 5e-9
    lines = deck_head("edges", header, cells_file) + common + control([
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran 10p {stop:g} 0 10p", f"wrdata edges.txt {' '.join(f'v({node})' for node in EDGE_NODES)}"])
    run_deck(folder, "edges", lines)
    table = measure.distinct_times(measure.read_table(pathlib.Path(folder) / "edges.txt", ["time"]))
    slews = {}
    for node in EDGE_NODES:
        slews[node] = rising_slew(table["time"], table[f"v({node})"], vdd, 1 / REFERENCE_HZ)

    # The integral stops at 30 GHz, about the bandwidth of a 10 ps edge. Above it the kit's gate and
    # junction resistances leave a floor that a switching node never sees.
    # The divider's dynamic nodes defeat gmin and source stepping, and the default 10 us transient
    # operating point took five minutes at ss. A 100 ns one leaves the logic in some rail state,
    # which is all that kT/C needs.
    noise_lines = ["set sqrnoise", "optran 0 0 0 1n 100n 0"]
    for node in EDGE_NODES:
        noise_lines += [f"noise v({node}) vin dec 10 1e3 3e10", f"print onoise_total > kt_{node}.txt"]
    lines = deck_head("edge_noise", header, cells_file) + common + ["vin in 0 0 ac 1", "rin in 0 1k"] + control(noise_lines)
    run_deck(folder, "edge_noise", lines)
    variance = 0.0
    for node in EDGE_NODES:
        kt_over_c = printed((pathlib.Path(folder) / f"kt_{node}.txt").read_text(), "onoise_total")
        variance += 2 * kt_over_c / slews[node] ** 2
    return math.sqrt(variance), slews


def rising_slew(time, value, vdd, start):
    """Median slope of the rising edges through mid-supply after start, in V/s."""
    edges = measure.crossings(time, value, vdd / 2, "rise")
    edges = edges[edges > start]
    if len(edges) == 0:
        raise NoiseBenchError("no rising edge after the start")
    slopes = []
    for edge in edges:
        window = (time > edge - 30e-12) & (time < edge + 30e-12)
        if numpy.count_nonzero(window) < 3:
            raise NoiseBenchError("too few points on an edge to read its slew")
        slopes.append(numpy.polyfit(time[window], value[window], 1)[0])
    return float(numpy.median(slopes))


# the whole set

def measure_blocks(folder, header, cells, vdd, band, vint, ip_code, ii_code, run="unnamed run"):
    """Noise figures for model/noise.py at one corner; the decks run in folder.

    measure_blocks(folder, header, cells, vdd, band, vint, ip_code, ii_code, run) -> dict

    header and cells are the texts of $SIGNOFF_HEADER and $SIGNOFF_NETLIST, band and vint put the
    ring on 800 MHz, and the codes set the pumps. The dict is what noise.jitter() takes as its
    noise figures, and run names the run in its table. It is also written to noise_figures.json in
    folder. A failed simulation raises NoiseBenchError.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_file = "noise_cells.spice"
    (folder / cells_file).write_text(runner.with_kit_cells(cells))
    offsets = noise_grid()

    ring = ring_names(cells)
    period, level, samples = ring_free(folder, header, cells_file, vdd, band, vint, ring.nets)
    sensitivity, period = ring_kicks(folder, header, cells_file, vdd, band, vint, period, level, ring.nets)
    noise, frequency_grid = device_noise(folder, header, cells_file, ring.devices, vdd, samples, ring.resistors)
    if not numpy.allclose(frequency_grid, offsets, rtol=1e-6):
        raise NoiseBenchError("the device noise grid differs from the offset grid")
    frequency = 1 / period
    stage = {name: device for name, device in noise.items() if not device["tail"]}
    mirror = {name: device for name, device in noise.items() if device["tail"]}
    ring_white, ring_flicker = ring_frequency_noise(sensitivity, stage, frequency, offsets)
    mirror_white, mirror_flicker = ring_frequency_noise(sensitivity, mirror, frequency, offsets)

    groups, tail_total, conductance, levels = tail_noise(folder, header, cells_file, vdd, band, vint, ring.isum)
    prop = pump_noise(folder, header, cells_file, cells, vdd, "prop", ip_code, levels["vref"])
    integral = pump_noise(folder, header, cells_file, cells, vdd, "int", ii_code, levels["vmid"])
    edge_sigma, slews = edge_timing(folder, header, cells_file, cells, vdd, ip_code, ii_code)

    def listed(values):
        return [float(value) for value in numpy.broadcast_to(values, offsets.shape)]

    def pumping(spectra, part):
        return numpy.maximum(spectra["pumping"][part] - spectra["idle"][part], 0.0)

    tail_groups = {"band DAC": "tail path", "bias": "tail path", "isum diode": "tail path",
                   "vtoi_int": "pumps, R_P and converters", "vtoi_prop": "pumps, R_P and converters"}
    sources = [
        {"name": "ring stages", "group": "ring", "kind": "ring_frequency", "white": listed(ring_white), "flicker": listed(ring_flicker)},
        {"name": "tail mirror", "group": "tail path", "kind": "ring_frequency", "white": listed(mirror_white), "flicker": listed(mirror_flicker)},
        *({"name": name, "group": tail_groups.get(name, "tail path"), "kind": "isum_current",
           "white": listed(parts["white"]), "flicker": listed(parts["flicker"])} for name, parts in sorted(groups.items())),
        {"name": "R_P and idle cp_prop", "group": "pumps, R_P and converters", "kind": "prop_node_current",
         "white": listed(prop["idle"]["white"]), "flicker": listed(prop["idle"]["flicker"])},
        {"name": "cp_prop pumping", "group": "pumps, R_P and converters", "kind": "prop_node_current", "gated": True,
         "white": listed(pumping(prop, "white")), "flicker": listed(pumping(prop, "flicker"))},
        {"name": "idle cp_int", "group": "pumps, R_P and converters", "kind": "int_node_current",
         "white": listed(integral["idle"]["white"]), "flicker": listed(integral["idle"]["flicker"])},
        {"name": "cp_int pumping", "group": "pumps, R_P and converters", "kind": "int_node_current", "gated": True,
         "white": listed(pumping(integral, "white")), "flicker": listed(pumping(integral, "flicker"))},
        # one edge's timing noise, sampled once a reference period, is white up to half the reference
        {"name": "PFD and divider edges", "group": "divider and PFD", "kind": "input_timing",
         "white": listed(2 * edge_sigma ** 2 / REFERENCE_HZ)},
    ]
    figures = {
        "run": run, "note": "estimate from simulated impulse sensitivities and device noise",
        "offset_hz": listed(offsets), "sources": sources,
        "ring": {"frequency_hz": frequency, "band": band, "vint_v": vint, "kick_charge_c": KICK_CHARGE,
                 "isf": {node: {"phase": [float(value) for value in phases], "seconds_per_coulomb": [float(value) for value in values]}
                         for node, (phases, values) in sensitivity.items()}},
        "tail": {"isum_conductance_s": conductance, "total_a2_per_hz": listed(tail_total), **{
            f"{name}_v": value for name, value in levels.items()}},
        "codes": {"ip_code": ip_code, "ii_code": ii_code},
        "edges": {"timing_rms_s": edge_sigma, "slew_v_per_s": slews},
    }
    (folder / "noise_figures.json").write_text(json.dumps(figures, indent=1))
    return figures


UNITS = {"ring_frequency": "hz2_per_hz", "isum_current": "a2_per_hz", "prop_node_current": "a2_per_hz",
         "int_node_current": "a2_per_hz", "input_timing": "s2_per_hz"}


# current noise at isum, printed for the budget by source
ISUM_SOURCES = ("vtoi_int", "vtoi_prop", "isum diode", "band DAC", "bias")
ISUM_OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}


def isum_current_lines(figures):
    """Current noise at isum in pA/rtHz of each budgeted source, at 0.1, 1 and 10 MHz."""
    offsets = numpy.asarray(figures["offset_hz"], float)
    sources = {source["name"]: source for source in figures["sources"] if source["kind"] == "isum_current"}
    missing = [name for name in ISUM_SOURCES if name not in sources]
    if missing:
        raise NoiseBenchError(f"the noise figures hold no {', '.join(missing)} at isum")
    lines = []
    for name in ISUM_SOURCES:
        source = sources[name]
        key = re.sub(r"\W+", "_", name.lower()).strip("_")
        key = key if key.startswith("isum_") else f"isum_{key}"
        white, flicker = (numpy.asarray(source.get(part, numpy.zeros(offsets.shape)), float) for part in ("white", "flicker"))
        if white.shape != offsets.shape or flicker.shape != offsets.shape:
            raise NoiseBenchError(f"the density of {name} does not have one value per offset")
        density = white + flicker
        if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
            raise NoiseBenchError(f"the density of {name} is not one finite, non-negative value per offset")
        for label, hertz in ISUM_OFFSETS.items():
            if not offsets[0] <= hertz <= offsets[-1]:
                raise NoiseBenchError(f"the offsets do not reach {hertz:g} Hz")
            value = numpy.interp(math.log(hertz), numpy.log(offsets), density)
            lines.append(f"{key}_pa_{label} = {math.sqrt(value) * 1e12:.4g}")
    return lines


def summary(figures):
    """Each source's density at 1 MHz, the current noise at isum, the edge timing and the ring's sensitivity."""
    offsets = numpy.array(figures["offset_hz"])
    at = int(numpy.argmin(abs(offsets - 1e6)))
    lines = [f"ring_frequency_mhz = {figures['ring']['frequency_hz'] / 1e6:.6g}"]
    for source in figures["sources"]:
        key = re.sub(r"\W+", "_", source["name"].lower()).strip("_")
        density = source["white"][at] + source.get("flicker", [0.0] * len(offsets))[at]
        lines.append(f"noise_{key}_{UNITS[source['kind']]} = {density:.4g}")
    lines += isum_current_lines(figures)
    lines.append(f"edge_timing_fs = {figures['edges']['timing_rms_s'] * 1e15:.4g}")
    for node, isf in figures["ring"]["isf"].items():
        values = numpy.array(isf["seconds_per_coulomb"])
        lines.append(f"isf_{node}_rms_ps_per_fc = {numpy.sqrt(numpy.mean(values ** 2)) * 1e-3:.4g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vint", type=float)
    parser.add_argument("--ip-code", type=int, default=14)
    parser.add_argument("--ii-code", type=int, default=10)
    parser.add_argument("--n", type=int, default=16)
    arguments = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise SystemExit(f"noise_blocks: {name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    band, vint = arguments.band, arguments.vint
    if band is None or vint is None:
        bench = runner.Bench(folder, header, cells, vdd, arguments.n)
        band, vint, *_ = bench.presets(arguments.n * REFERENCE_HZ)
    started = clock.time()
    try:
        run = (f"noise_blocks at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, band {band}, vint {vint:.3f} V, "
               f"{ring_view(cells)}")
        figures = measure_blocks(folder, header, cells, vdd, band, vint, arguments.ip_code, arguments.ii_code, run)
    except (NoiseBenchError, measure.MeasureError) as error:
        raise SystemExit(f"noise_blocks: {error}")
    print("\n".join(summary(figures)))
    print(f"* noise_blocks: {clock.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
