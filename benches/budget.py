#!/usr/bin/env python3
"""Budget bench: phase noise by source with the random jitter estimate, and power by block, at one corner."""

import math
import os
import pathlib
import re
import sys
import time as clock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import loop  # noqa: E402
import runner  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import noise_blocks  # noqa: E402
import params  # noqa: E402
import pump_codes  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "top/catwalk_top.spice"
CHAIN = ROOT / "top/catwalk_chain.spice"
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
N_DIV = 16

# Power runs. A first pass with the PFD off finds the divider's phase, and the second enables the
# PFD with the reference edge on the divider edge, so the ring stays at its preset frequency and the
# PFD gives only its reset pulses, as in lock. A reference placed at random pulls the ring 10% off
# 800 MHz within three cycles. The supplies are averaged over five whole reference cycles.
FREE_RUN = 60e-9
AVERAGE_CYCLES = 5
STEP = 25e-12

# offsets of the phase-noise table
OFFSETS_HZ = (1e5, 1e6, 1e7)

# architecture's allocation at 800 MHz, tt (mW), by the rows printed below
ALLOCATION = {"bias": 0.2, "band DAC and converters": 0.9, "ring": 4.5, "d2c": 0.6, "pumps": 0.5, "PFD": 0.2,
              "divider": 0.8, "spine, gate and tap loads": 6.5, "logic": 0.3}
ROWS = {"bias": ["bias"], "band DAC and converters": ["band_dac", "vtoi_prop", "vtoi_int"], "ring": ["ring"],
        "d2c": ["d2c"], "pumps": ["cp_prop", "cp_int"], "PFD": ["pfd"], "divider": ["divider"],
        "spine, gate and tap loads": ["spine", "gate"]}


class BudgetError(RuntimeError):
    pass


# the top level with one supply meter per block

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """(ports, body lines) of one .subckt in a file."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(inner)
            raise BudgetError(f"no .ends for {name}")
    raise BudgetError(f"no .subckt {name}")


def nodes(words):
    """Node names of one instance or source line."""
    if words[0].lower().startswith("x"):
        return [word.lower() for word in words[1:-1] if "=" not in word]
    return [word.lower() for word in words[1:3]]


def opened_chain(nets, chain_ports, chain_body, top_body):
    """The chain's lines with each port renamed to the top's net on it. The chain's own nets keep
    their names, so none of them may also be a net of the top."""
    if len(nets) != len(chain_ports):
        raise BudgetError(f"the chain instance has {len(nets)} nets for the chain's {len(chain_ports)} ports")
    renamed = {port.lower(): net.lower() for port, net in zip(chain_ports, nets)}
    lines = [entry.split() for entry in chain_body if entry.split()[:1] and not entry.split()[0].startswith("*")]
    top_nets = {node for line in top_body if line.split()[:1] and line.split()[0][0].lower() in "xv"
                for node in nodes(line.split())}
    for words in lines:
        for node in nodes(words):
            if node not in renamed and node in top_nets:
                raise BudgetError(f"the chain's own net {node} is also a net of catwalk_top, so the chain can't be opened")
    opened = []
    for words in lines:
        count = len(nodes(words))
        start = 1
        words[start:start + count] = [renamed.get(word.lower(), word) for word in words[start:start + count]]
        opened.append(" ".join(words))
    return opened


def kit_block(words):
    """Block of a kit standard cell placed in the top level, from its instance name x<block>_<part>."""
    name = words[0].lower()
    if "_" not in name[1:] or name.startswith("x_"):
        raise BudgetError(f"the kit cell {words[0]} is named for no block (x<block>_<part>)")
    if "vdd" not in nodes(words):
        raise BudgetError(f"the kit cell {words[0]} takes no vdd")
    return name[1:].split("_", 1)[0]


def metered_top(top_text, chain_text):
    """catwalk_top_metered: catwalk_top with the chain opened and each block on its own supply
    meter (vmeter_BLOCK, a 0 V source from vdd), so that i(v.XTOP.vmeter_BLOCK) is its supply current.
    Kit standard cells are booked to the block that their instance name gives (xgate_latch to gate),
    with every vdd pin (VPWR and VPB) on that block's meter."""
    ports, body = subcircuit(top_text, "catwalk_top")
    chain_ports, chain_body = subcircuit(chain_text, "catwalk_chain")
    lines, meters, kit_meters = [], [], []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or not words[0].lower().startswith("x"):
            if words and not words[0].startswith("*") and not words[0].lower().startswith(("v", ".")):
                raise BudgetError(f"catwalk_top holds a line that the meters do not cover: {line}")
            lines.append(line)
            continue
        if words[-1].lower().startswith("sky130_fd_sc_hd__"):
            block = kit_block(words)
            if block not in kit_meters:
                if block in meters:
                    raise BudgetError(f"the kit cells of {block} share their name with a block of the top")
                kit_meters.append(block)
                meters.append(block)
                lines.append(f"vmeter_{block} vdd vdd_{block} 0")
            count = len(nodes(words))
            words[1:1 + count] = [f"vdd_{block}" if node.lower() == "vdd" else node for node in words[1:1 + count]]
            lines.append(" ".join(words))
            continue
        if words[-1].lower() == "catwalk_chain":
            inner = opened_chain(words[1:-1], chain_ports, chain_body, body)
        else:
            inner = [line]
        for entry in inner:
            parts = entry.split()
            if parts[0].lower().startswith("x"):
                if parts[1].lower() != "vdd":
                    raise BudgetError(f"{parts[0]} does not take vdd as its first port")
                block = parts[-1].lower()
                if block in kit_meters:
                    raise BudgetError(f"the block {block} shares its name with kit cells of the top")
                meters.append(block)
                parts[1] = f"vdd_{block}"
                lines.append(f"vmeter_{block} vdd vdd_{block} 0")
            elif parts[0].lower().startswith("v"):
                pass
            else:
                raise BudgetError(f"the chain holds a line that the meters do not cover: {entry}")
            lines.append(" ".join(parts))
    if len(set(meters)) != len(meters):
        raise BudgetError("two instances of one block in the top level")
    text = "\n".join([f".subckt catwalk_top_metered {' '.join(ports)}", *lines, ".ends catwalk_top_metered", ""])
    return text, meters


# band and codes at 800 MHz, as the band search and the register block would set them

def search_band(parameters, target):
    """f, the highest band at or below the target at vmid, or f + 1 where that lies closer."""
    at_vmid = [params.ring_frequency(parameters, params.isum(parameters, band, parameters["vmid_v"]))[0]
               for band in range(params.BANDS)]
    below = [band for band, hertz in enumerate(at_vmid) if hertz <= target]
    found = below[-1] if below else 0
    if found < params.BANDS - 1 and abs(at_vmid[found + 1] - target) < abs(at_vmid[found] - target):
        found += 1
    return found, at_vmid


# phase noise

def phase_noise_table(parameters, figures, result, offsets=OFFSETS_HZ):
    """noise.py's jitter table with each source's phase noise L(f) = S_phi / 2 at a few offsets."""
    loop_model, _ = noise.loop_from_parameters(parameters, result["n_div"], result["band"], result["ip_code"], result["ii_code"])
    duty = parameters["pfd_reset_delay_s"] * REFERENCE_HZ
    _, densities = noise.phase_noise(loop_model, noise.figures_from(figures), duty, numpy.array(offsets, float))
    if set(densities) != set(result["by_source_ps"]):
        raise BudgetError("the phase-noise sources differ from the jitter's")

    def level(density):
        return " ".join(f"{10 * math.log10(max(value / 2, 1e-30)):9.1f}" for value in density)

    head = noise.table(result).splitlines()
    groups = head[head.index("") + 1:]
    groups = groups[groups.index("") + 1:]
    columns = " ".join(f"{label:>9}" for label in (f"{hertz / 1e6:g} MHz" for hertz in offsets))
    lines = head[:3] + ["", f"{'':<28}{'':<28}{'L(f), dBc/Hz, at':^{10 * len(offsets)}}", f"{'source':<28}{'group':<28}{columns} {'ps rms':>8}"]
    for name, value in sorted(result["by_source_ps"].items(), key=lambda item: -item[1]):
        lines.append(f"{name:<28}{result['groups'][name]:<28}{level(densities[name])} {value:8.2f}")
    lines.append(f"{'total (rss), estimate':<56}{level(sum(densities.values()))} {result['total_ps']:8.2f}")
    return "\n".join(lines + [""] + groups[:-1])


# power

def block_power(bench, metered, meters, band, vint, codes):
    """({block: mW}, the whole top's mW, ring Hz, window) from two short transients of the top at the band and vint."""
    bench.cells = bench.cells + "\n" + metered

    def body(reference_delay, enable_at):
        text, count = re.subn(r"(?m)\scatwalk_top$", " catwalk_top_metered", bench.loop_body(band, vint, reference_delay, enable_at, codes))
        if count != 1:
            raise BudgetError("the loop bench's deck holds no single catwalk_top instance")
        return text

    free = bench.simulate("power_free", body(1e-9, 1e-3), f"tran {STEP} {FREE_RUN:.6e} 0 {STEP}",
                          ["v(div)", "v(xtop.clk)", "v(reference_source)", "v(reference)"])
    free_hz = measure.frequency(free["time"], free["v(xtop.clk)"], bench.vdd / 2, FREE_RUN / 2, FREE_RUN)
    buffer_delay = float(numpy.median(measure.phase_errors(
        measure.crossings(free["time"], free["v(reference_source)"], bench.vdd / 2, "rise"),
        measure.crossings(free["time"], free["v(reference)"], bench.vdd / 2, "rise"))[1]))
    dividers = measure.crossings(free["time"], free["v(div)"], bench.vdd / 2, "rise")
    dividers = dividers[dividers > FREE_RUN / 3]
    if len(dividers) < 1:
        raise BudgetError("the divider gave no edge in the free-running pass")
    next_edge = dividers[-1]
    while next_edge - buffer_delay - 2e-9 < FREE_RUN:
        next_edge += bench.n_div / free_hz
    first_reference = next_edge - buffer_delay
    reference_delay = first_reference - PERIOD * numpy.floor(first_reference / PERIOD)
    window = (first_reference - 1e-9, first_reference - 1e-9 + AVERAGE_CYCLES * PERIOD)

    vectors = ["i(vdd)", "v(xtop.clk)"] + [f"i(v.xtop.vmeter_{block})" for block in meters]
    run = bench.simulate("power", body(reference_delay, first_reference - 2e-9), f"tran {STEP} {window[1] + 1e-9:.6e} 0 {STEP}", vectors)
    time = run["time"]
    powers = {block: 1e3 * bench.vdd * measure.window_mean(time, run[f"i(v.xtop.vmeter_{block})"], *window) for block in meters}
    total = 1e3 * measure.average_power(time, run["i(vdd)"], bench.vdd, *window)
    hertz = measure.frequency(time, run["v(xtop.clk)"], bench.vdd / 2, *window)
    return powers, total, hertz, window


def power_table(powers, total, hertz, band, codes, corner, view="schematic ring", window=(0.0, 0.0), logic_mw=None):
    lines = [f"Power by block at {corner}, band {band}, ip_code {codes['ip']}, ii_code {codes['ii']}, ring at {hertz / 1e6:.1f} MHz "
             f"(whole top on transistors with the {view}, reference in phase with the divider, "
             f"mean over {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns)",
             "Each block's figure is the power drawn at its own vdd pin, so the reference currents that bias sources",
             "are booked to bias, and the tail current, which enters at the isum diode, to the ring.",
             "", f"{'block':<28}{'mW':>8}{'allocation mW':>15}"]
    booked = set()
    for row, members in ROWS.items():
        value = sum(powers[block] for block in members if block in powers)
        missing = [block for block in members if block not in powers]
        if missing:
            raise BudgetError(f"no supply meter for {', '.join(missing)}")
        booked.update(members)
        lines.append(f"{row:<28}{value:8.3f}{ALLOCATION[row]:15.1f}")
    others = sorted(set(powers) - booked)
    for block in others:
        lines.append(f"{block:<28}{powers[block]:8.3f}{'':>15}")
    if logic_mw is None:
        lines.append(f"{'logic':<28}{'none':>8}{ALLOCATION['logic']:15.1f}   the flow gave no power figure")
    else:
        lines.append(f"{'logic':<28}{logic_mw:8.3f}{ALLOCATION['logic']:15.1f}   stock flow to the clock tree, typical library, "
                     "vectorless, clk_div at 50 MHz")
    lines.append(f"{'sum of the blocks':<28}{sum(powers.values()):8.3f}{sum(ALLOCATION.values()):15.1f}")
    lines.append(f"{'whole top from its supply':<28}{total:8.3f}")
    if logic_mw is not None:
        lines.append(f"{'whole IP with the logic':<28}{total + logic_mw:8.3f}")
    return "\n".join(lines)


def main():
    started = clock.time()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise SystemExit(f"budget: {name} is not set; run it through signoff (make budget)")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    view = noise_blocks.ring_view(netlist)

    # block figures, band and codes
    (folder / "blocks").mkdir(exist_ok=True)
    try:
        parameters, _ = blocks.measure_corner(folder / "blocks", header, netlist, vdd, corner)
    except (blocks.BlockError, measure.MeasureError, params.ParameterError) as error:
        raise SystemExit(f"budget: {error}")
    params.save(parameters, folder / "model_params.json")
    target = N_DIV * REFERENCE_HZ
    band, _ = search_band(parameters, target)
    vint = params.vint_for(parameters, band, target)
    if vint is None:
        raise SystemExit(f"budget: band {band} does not reach {target / 1e6:.0f} MHz in the block figures")
    try:
        ip_code, ii_code = pump_codes.table(workdir=folder)[N_DIV, band]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"budget: the register block gave no pump codes ({error})")
    codes = {"ip": ip_code, "ii": ii_code}

    # power by block
    try:
        metered, meters = metered_top(TOP.read_text(), CHAIN.read_text())
    except (OSError, BudgetError) as error:
        raise SystemExit(f"budget: {error}")
    (folder / "power").mkdir(exist_ok=True)
    bench = runner.Bench(folder / "power", header, netlist, vdd, N_DIV)
    try:
        powers, total, hertz, window = block_power(bench, metered, meters, band, vint, codes)
    except (BudgetError, measure.MeasureError) as error:
        raise SystemExit(f"budget: {error}")
    if abs(sum(powers.values()) - total) > 0.01 * total:
        raise SystemExit(f"budget: the block meters add to {sum(powers.values()):.3f} mW, the top draws {total:.3f} mW")
    logic_mw, logic_failure = loop.logic_power(folder)
    if logic_failure is not None:
        print(f"* the flow gave no logic power ({logic_failure})")
    table = power_table(powers, total, hertz, band, codes, corner, view, window, logic_mw)
    print("* " + table.replace("\n", "\n* ").replace("\n* \n", "\n*\n"))
    for block, value in powers.items():
        print(f"power_{block}_mw = {value:.4f}")
    print(f"power_mw = {total:.4f}")
    if logic_mw is not None:
        print(f"logic_power_mw = {logic_mw:.4f}")
    sys.stdout.flush()

    # phase noise by source
    run = f"noise_blocks for the budget bench at {corner}, band {band}, vint {vint:.3f} V, {view}"
    try:
        figures = noise_blocks.measure_blocks(folder / "noise", header, netlist, vdd, band, vint, ip_code, ii_code, run)
        result = noise.jitter(parameters, figures, N_DIV, band, ip_code, ii_code)
        table = phase_noise_table(parameters, figures, result)
    except (noise_blocks.NoiseBenchError, noise.NoiseError, measure.MeasureError, BudgetError) as error:
        raise SystemExit(f"budget: the noise estimate failed: {error}")
    print("*")
    print("* " + table.replace("\n", "\n* ").replace("\n* \n", "\n*\n"))
    for name, value in sorted(result["by_source_ps"].items(), key=lambda item: -item[1]):
        print(f"jitter_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}_ps = {value:.3f}")
    print(f"jitter_ps = {result['total_ps']:.3f}")
    print(f"* wall time {clock.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
