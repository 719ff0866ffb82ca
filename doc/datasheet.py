#!/usr/bin/env python3
"""Writes doc/datasheet.md from a sign-off run's tables and the project's own sources (make datasheet)."""

import argparse
import csv
import json
import os
import pathlib
import re
import sys
import tempfile
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "rtl"))
sys.path.insert(0, str(ROOT / "benches"))
import pump_table  # noqa: E402
import targets  # noqa: E402

CONFIG = ROOT / "signoff/catwalk.toml"
# drawn blocks, each signed off alone in its own configuration
DRAWN_CONFIGS = {cell: ROOT / f"signoff/{cell}.toml" for cell in ("ring", "divider", "cp_int")}
TOP = ROOT / "top/catwalk_top.spice"
CONTROL = ROOT / "rtl/catwalk_ctrl.sv"
CORNERS = ("tt", "ss", "ff")
CONDITIONS = {"tt": "1.8 V, 27 C", "ss": "1.71 V, 125 C", "ff": "1.89 V, −40 C"}

# Update when the plots are drawn again; each script names the run folder it reads.
# Each plot with the run that its script read
PLOTS = [("tuning_curves_tt.png", "Tuning curves at tt, every band, extracted ring in the chain (CI run of 7101a08)"),
         ("tuning_curves_ss.png", "Tuning curves at ss (CI run of 7101a08)"),
         ("tuning_curves_ff.png", "Tuning curves at ff (CI run of 7101a08)"),
         ("lock_transient.png", "Phase error after a 3 ns step at tt, N = 16: settling run with the fitted ring and divider, "
          "transistor step run and model (CI run of 7101a08)"),
         ("phase_noise.png", "Phase noise at the ring output by source, tt, 800 MHz, estimate (CI run of 7101a08)"),
         ("retune.png", "Phase error of a retune from N = 15 to 16 while locked, transistors with the extracted ring "
                        "and the model beside them, tt, ss and ff (CI run of c1157f2)"),
         ("ring_layout.png", "The drawn ring (build/gds/ring.gds)"),
         ("divider_layout.png", "The drawn divider (build/gds/divider.gds)"),
         ("cp_int_layout.png", "The drawn integral pump with its OTA, C_I and dump capacitor (build/gds/cp_int.gds)")]

# What each bench puts on transistors, and what it does not. Where a bench simulates the ring, the
# view of the ring (extracted or schematic) is added from the configuration.
# The loop bench's figures come from three runs of the fitted two-run procedure and the retune run.
LOOP_RUNS = {
    "lock_error_ps": "twelve reference cycles on transistors started in lock",
    "power_mw": "twelve reference cycles on transistors started in lock, and the logic from the stock flow",
    "spur_dbc": "twelve reference cycles on transistors started in lock",
    "transistor_count_min": "twelve reference cycles on transistors started in lock",
    "transistor_count_max": "twelve reference cycles on transistors started in lock",
    "transistor_count_less_n_min": "twelve reference cycles on transistors started in lock",
    "transistor_count_less_n_max": "twelve reference cycles on transistors started in lock",
    "transistor_vint_change_mv": "twelve reference cycles on transistors after a 3 ns step",
    "agreement_pct": "twelve reference cycles on transistors after a 3 ns step, against the model",
    "step_difference_pct": "a retune from N = 15 to 16 on transistors, started in lock, against the model",
}

BENCHES = {
    "range": "chain of bias, band DAC, converters, ring and d2c",
    "temperature": "chain over the temperature and supply box",
    "bias_start": "schematic bias, band DAC and converters from bias enable",
    "model": "real-number model on block figures",
    "noise": "current noise at isum from .noise of the chain at 800 MHz",
    "loop": "loop on transistors",
    "holdover": "cp_int in hold, gain from the chain",
    "spine": "ring and d2c driving the schematic spine through the clock gate",
    "gate": "ring and d2c, clk_en at every phase through the retiming flop, clock gate and schematic spine",
    "pfd_step": "schematic PFD",
    "vtoi_int_settle": "schematic vtoi_int",
    "logic": "RTL, Verilator and Icarus",
    "flow": "OpenROAD flow",
    "ring": "drawn layout",
    "ring_tune": "ring and d2c",
    "divider_count": "divider with its PFD load",
    "pump_int": "cp_int alone",
    "supply": "supply bench, not built yet",
}

# The drawn blocks that each command bench puts on transistors (a deck's own instances tell)
SIMULATES = {
    "range": {"ring"},
    "temperature": {"ring"},
    "holdover": {"ring", "cp_int"},
    "spine": {"ring"},
    "gate": {"ring"},
    "noise": {"ring", "divider", "cp_int"},
    "budget": {"ring", "divider", "cp_int"},
    "model": {"ring", "divider", "cp_int"},
    "loop": {"ring", "divider", "cp_int"},
}

TOP_PORTS = {
    "vdd": ("supply", "1.8 V ±5%"),
    "vss": ("supply", "ground"),
    "ref": ("in", "50 MHz reference"),
    "bias_en": ("in", "bias enable from the system, high no later than catwalk_ctrl's rst_n is released"),
    "bias_fast": ("in", "bypasses the bias filters while the bias starts (catwalk_ctrl)"),
    "pfd_en": ("in", "PFD and both pumps enabled (catwalk_ctrl)"),
    "guard_en": ("in", "arms the PFD's 5 ns pulse guard (catwalk_ctrl)"),
    "guard_clr": ("in", "clears the guard latch (catwalk_ctrl)"),
    "preset": ("in", "integral node held at vmid, PFD off (catwalk_ctrl)"),
    "hold": ("in", "integral pump in hold (catwalk_ctrl)"),
    "clk_en": ("in", "opens the spine's clock gate, retimed by a flop on div and one on the ring clock (catwalk_ctrl)"),
    "band": ("in", "ring band (catwalk_ctrl)"),
    "ip": ("in", "proportional pump current, 2 µA a step (catwalk_ctrl)"),
    "ii": ("in", "integral pump current, 2 µA a step (catwalk_ctrl)"),
    "n": ("in", "division ratio N, 10 to 16 (catwalk_ctrl's divider_n)"),
    "guard": ("out", "the guard has tripped"),
    "slip": ("out", "pulses on every pump pulse longer than about 5 ns"),
    "div": ("out", "divided clock to catwalk_ctrl"),
    "tap": ("out", "spine taps, each simulated with a 150 fF load"),
}

CONTROL_PORTS = {
    "clk_ref": "reference, 50 MHz",
    "clk_div": "divided ring clock, up to 200 MHz while searching",
    "rst_n": "asynchronous reset, active low",
    "n_div": "N, 10 to 16; a change while tracking retunes, a change during the search restarts it",
    "divider_n": "N that the divider counts; a retune other than N + 1 passes it on once the gate is closed",
    "band": "ring band from the search",
    "ip_code": "proportional pump code from the register block",
    "ii_code": "integral pump code from the register block",
    "bias_fast": "high in reset and through the bias wait, bypassing the bias filters",
    "guard": "the armed PFD guard has tripped",
    "slip": "a pump pulse longer than about 5 ns",
    "guard_en": "arms the 5 ns guard once locked",
    "guard_clr": "clears the guard latch",
    "preset": "integral node at vmid, PFD off",
    "pfd_en": "PFD and both pumps enabled",
    "hold": "integral pump in hold",
    "clk_en": "opens the spine's clock gate at lock; low in reset, search, cal_fail, the acquisition after a search and a retune other than N + 1, until lock",
    "lock": "locked (four windows within one count of 64, no slip)",
    "ref_lost": "no reference edge for 32 divided cycles",
    "cal_fail": "two searches in a row failed, or three searches gave no lock",
}


class DatasheetError(RuntimeError):
    pass


# reading the run

def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} at {path}")
    return path.read_text()


def markdown_rows(text, columns):
    """Rows of a Markdown table with the given header, as lists of cells."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError("the run's table.md holds no table")
    try:
        header, *body = [targets.table_cells(line) for line in lines[:1] + lines[2:]]
    except targets.TargetError as error:
        raise DatasheetError(str(error)) from None
    if header != columns:
        raise DatasheetError(f"table.md has the columns {header}, {columns} expected")
    rows = []
    for line, cells in zip(lines[2:], body):
        if len(cells) != len(columns):
            raise DatasheetError(f"a row of table.md has {len(cells)} cells: {line}")
        rows.append(dict(zip(columns, cells)))
    return rows


def read_values(path):
    """[(row, where, value, unit)] of a run's values.csv."""
    text = read_text(path, "values.csv")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path} lacks the columns row, where, value and unit")
    values = []
    for entry in reader:
        try:
            values.append((entry["row"], entry["where"], float(entry["value"]), entry["unit"]))
        except (TypeError, ValueError):
            raise DatasheetError(f"{path} holds an unreadable value: {entry}") from None
    return values


TABLE_COLUMNS = targets.TABLE_COLUMNS


def load_config(path):
    """(specs in the order signoff lists them, benches, ring has a layout) of a configuration."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = []
    if "include" in config:
        with open(ROOT / config["include"], "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    specs += config.get("spec", [])
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    if "layout" in config.get("library", {}):
        drawn |= set(config["library"].get("cells", []))
    return specs, benches, drawn


# the drawn blocks inside the hand-written top-level subcircuits that a deck may place
HOLDS = {"catwalk_chain": {"ring"}, "catwalk_top": {"ring", "divider", "cp_int"}}


def simulated_blocks(name, bench):
    """The drawn-block names that a bench puts on transistors."""
    if bench is None:
        return set()
    if "command" in bench:
        return SIMULATES.get(name, set()) & set(bench.get("cell", []))
    deck = ROOT / bench.get("deck", "")
    text = deck.read_text() if deck.is_file() else ""
    found = set()
    for cell, blocks in [*((cell, {cell}) for cell in DRAWN_CONFIGS), *HOLDS.items()]:
        if re.search(rf"(?im)^x\S*\s.*\s{cell}\s*$", text):
            found |= blocks
    return found


def listed(names):
    """'a', 'a and b', 'a, b and c'."""
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def block_view(blocks, drawn):
    """', extracted ring, schematic divider and cp_int' for the drawn blocks that a bench simulates."""
    order = [cell for cell in DRAWN_CONFIGS if cell in blocks]
    extracted = [cell for cell in order if cell in drawn]
    schematic = [cell for cell in order if cell not in drawn]
    return (f", extracted {listed(extracted)}" if extracted else "") + (f", schematic {listed(schematic)}" if schematic else "")


def source(spec, benches, drawn):
    bench_name = spec["figure"].split(".")[0]
    if bench_name not in BENCHES:
        raise DatasheetError(f"the datasheet has no source for bench {bench_name} (row {spec['name']})")
    text = BENCHES[bench_name]
    if bench_name == "loop":
        quantity = spec["figure"].split(".", 1)[1]
        if quantity not in LOOP_RUNS:
            raise DatasheetError(f"the datasheet has no run for loop figure {quantity} (row {spec['name']})")
        text = LOOP_RUNS[quantity]
    text += block_view(simulated_blocks(bench_name, benches.get(bench_name)), drawn)
    if spec["figure"] == "model.jitter_ps":
        text = "estimate from simulated sensitivities and device noise, extracted ring" if "ring" in drawn else \
            "estimate from simulated sensitivities and device noise"
    return f"{text} ({bench_name})"


def rows_of(table_text, specs):
    """Pair each row of table.md with its spec; signoff lists them in the configuration's order."""
    rows = markdown_rows(table_text, TABLE_COLUMNS)
    if len(rows) != len(specs):
        raise DatasheetError(f"table.md has {len(rows)} rows and the configuration {len(specs)}")
    for row, spec in zip(rows, specs):
        if row["Row"] != spec.get("about", spec["name"]):
            raise DatasheetError(f"table.md row '{row['Row']}' does not match the row {spec['name']} of the configuration")
    return list(zip(rows, specs))


# formatting

def number(value):
    if value == int(value) and abs(value) < 1e5:
        return str(int(value))
    if abs(value) < 1e-3 or abs(value) >= 1e5:
        return f"{value:.3g}"
    digits = max(0, 3 - len(str(int(abs(value)))))
    return f"{value:.{digits}f}" if abs(value) >= 1 else f"{value:.3g}"


def spread(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def per_corner(values, name):
    """{corner: [values]} of one row."""
    found = {}
    for row, where, value, _ in values:
        if row == name:
            found.setdefault(where.split()[0], []).append(value)
    return found


def status(text):
    text = text.replace(" on the schematic", "").replace(" on the layout", "")
    return text or "not measured"


def unit(text):
    return {"us": "µs", "um2": "µm²", "ppm/us": "ppm/µs"}.get(text, text)


def results_table(pairs, values, benches, drawn, names):
    lines = ["| Row | Limit | Unit | tt | ss | ff | Source | Status |", "|---|---|---|---|---|---|---|---|"]
    for row, spec in pairs:
        if spec["name"] not in names:
            continue
        found = per_corner(values, spec["name"])
        cells = [spread(found[corner]) if corner in found else "" for corner in CORNERS]
        at = spec.get("at", {})
        label = spec["name"] + (f" ({', '.join(f'{key} {value}' for key, value in at.items())})" if at else "")
        lines.append(f"| {label} | {row['Limit']} | {unit(row['Unit'])} | {' | '.join(cells)} | {source(spec, benches, drawn)} "
                     f"| {status(row['Status'])} |")
    return "\n".join(lines)


def drawn_blocks(blocks):
    """The drawn blocks' own configurations: their rows and their areas."""
    text = (f"The drawn blocks ({', '.join(cell for cell, *_ in blocks)}) each have their own configuration, which "
            "holds the layout to its schematic and judges the block's row on its extraction.\n")
    areas = []
    for cell, specs, benches, drawn, pairs, values in blocks:
        names = {spec["name"] for spec in specs} - {f"{cell}_area"}
        text += f"\n{results_table(pairs, values, benches, drawn, names)}\n"
        area = [value for row, _, value, _ in values if row == f"{cell}_area"]
        areas.append(f"{cell} {number(area[0])} µm²" if area else f"{cell} not measured")
    return text + f"\nBounding boxes (reported only): {', '.join(areas)}.\n"


# the IP's own sources

def top_ports():
    match = re.search(r"(?ims)^\.subckt\s+catwalk_top\s+(.*?)\n(?!\+)", read_text(TOP, "top level"))
    if not match:
        raise DatasheetError("no .subckt catwalk_top")
    names = match[1].replace("\n+", " ").split()
    groups = []
    for name in names:
        bus = re.fullmatch(r"(band|ip|ii|n|tap)(\d)", name)
        key = bus[1] if bus else name
        if groups and groups[-1][0] == key and bus:
            groups[-1][1].append(int(bus[2]))
        else:
            groups.append((key, [int(bus[2])] if bus else []))
    lines = ["| Port | Direction | Function |", "|---|---|---|"]
    for key, bits in groups:
        if key not in TOP_PORTS:
            raise DatasheetError(f"catwalk_top port {key} has no description in the datasheet")
        direction, text = TOP_PORTS[key]
        label = f"{key}{max(bits)}..{key}{min(bits)}" if bits else key
        lines.append(f"| {label} | {direction} | {text} |")
    return "\n".join(lines)


def control_ports():
    found = re.findall(r"(?m)^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", read_text(CONTROL, "controller"))
    if not found:
        raise DatasheetError("no ports in catwalk_ctrl")
    lines = ["| Port | Direction | Function |", "|---|---|---|"]
    for direction, width, name in found:
        if name not in CONTROL_PORTS:
            raise DatasheetError(f"catwalk_ctrl port {name} has no description in the datasheet")
        direction = "in" if direction == "input" else "out"
        lines.append(f"| {name}{width} | {direction} | {CONTROL_PORTS[name]} |")
    return "\n".join(lines)


def pump_codes():
    codes = pump_table.table()
    lines = ["| N | " + " | ".join(f"band {band}" for band in range(16)) + " |", "|---" * 17 + "|"]
    for n_div in pump_table.N_VALUES:
        lines.append(f"| {n_div} | " + " | ".join("{}, {}".format(*codes[n_div, band]) for band in range(16)) + " |")
    return "\n".join(lines)


def jitter_sources(run):
    """The model bench's noise table at tt, where the run kept it."""
    logs = sorted((run / "catwalk/spec/model").glob("tt*/command.log"))
    if not logs:
        return None
    lines = ["| Source | Group | ps rms |", "|---|---|---|"]
    log = logs[0].read_text()
    section = re.search(r"(?ms)^\* source\s+group\s+ps rms\n(.*?)^\*\n", log)
    for line in section[1].splitlines() if section else []:
        cells = re.split(r"\s{2,}", line[2:].strip())
        if len(cells) != 3:
            raise DatasheetError(f"{logs[0]} holds an unreadable noise line: {line}")
        lines.append(f"| {cells[0]} | {cells[1]} | {cells[2]} |")
    total = re.search(r"(?m)^\* total \(rss\), estimate\s+([0-9.]+)$", log)
    if len(lines) < 3 or not total:
        raise DatasheetError(f"{logs[0]} holds no noise table")
    lines.append(f"| total (rss), estimate | | {total[1]} |")
    return "\n".join(lines)


# the page

def page(run, name, out):
    run = pathlib.Path(run)
    specs, benches, drawn = load_config(CONFIG)
    pairs = rows_of(read_text(run / "catwalk/spec/table.md", "table.md"), specs)
    values = read_values(run / "catwalk/spec/values.csv")
    blocks = []
    for cell, configuration in DRAWN_CONFIGS.items():
        cell_specs, cell_benches, cell_drawn = load_config(configuration)
        cell_pairs = rows_of(read_text(run / f"{cell}/spec/table.md", f"{cell} table.md"), cell_specs)
        blocks.append((cell, cell_specs, cell_benches, cell_drawn, cell_pairs, read_values(run / f"{cell}/spec/values.csv")))
    report = run / "catwalk/report.json"
    verdict = ""
    if report.is_file():
        try:
            data = json.loads(report.read_text())
            verdict = f", signoff {data.get('version', '?')}, verdict {data.get('verdict', '?')}"
        except json.JSONDecodeError:
            raise DatasheetError(f"{report} is not JSON") from None
    run_text = f"the {name} (read from {run})" if name else f"the sign-off run in {run}"
    locked = {spec["name"] for spec in load_limits_specs()}
    project = {spec["name"] for spec in specs} - locked
    missed = [spec["name"] for row, spec in pairs if status(row["Status"]).startswith(("missed", "not measured"))
              and not spec.get("stretch")]
    stretch_missed = [spec["name"] for row, spec in pairs if status(row["Status"]).startswith("missed") and spec.get("stretch")]
    jitter = jitter_sources(run)
    for file, _ in PLOTS:
        if not (HERE / "plots" / file).is_file():
            raise DatasheetError(f"no plot doc/plots/{file}")

    text = f"""# catwalk-spine datasheet

<!-- Generated by doc/datasheet.py (make datasheet) from {run_text}{verdict}. Do not edit by hand. -->

catwalk-spine is the fabric clock of a switch die's network-on-chip. It is an integer-N ring PLL in
SKY130 at 1.8 V (±5%, −40 to 125 C) that multiplies a 50 MHz reference by N = 10 to 16, so it runs
from 500 to 800 MHz, and it carries the clock across the fabric on a four-tap spine. The loop has
separate proportional and integral paths, each with its own charge pump and V-to-I converter, and
their currents are summed with a 4-bit band current into the tail of a three-stage
pseudo-differential ring. The integral pump uses the low-off-leakage technique, so the integral node
holds the frequency while the reference is missing. A small controller (catwalk_ctrl) clocked by the
reference picks the band, sets the pump currents, watches lock and puts the integral pump in hold
when the reference disappears.

```
 ref ──►┌─────┐ up/dn ┌─────────┐ vp  ┌──────────┐ ip ┐
        │ PFD │──────►│ cp_prop │────►│vtoi_prop │────┤
 div ┌─►└─────┘       │ R_P C_P │     └──────────┘    │ isum  ┌──────┐ ┌─────┐  ┌───────┐
     │     │          └─────────┘                     ├──────►│ ring │►│ d2c │─►│ spine │─► tap0..tap3
     │     └─────────►┌─────────┐ vint┌──────────┐ ii │       └──────┘ └─────┘  └───────┘
     │                │ cp_int  │────►│ vtoi_int │────┤                   │
     │   hold, preset►│ OTA, C_I│     └──────────┘    │                   │
     │                └─────────┘     ┌──────────┐ ib │                   │
     │               band[3:0] ──────►│ band_dac │────┘                   │
     │                                └──────────┘                        │
     └────────────────────────── divider (÷N, TSPC) ◄────────────────────┘
 bias (beta multiplier, V/R pump references) feeds every block; catwalk_ctrl (SystemVerilog) runs from ref and div
```

## Ports

The analog top level (catwalk_top) takes its codes and enables from the controller (catwalk_ctrl).

### catwalk_top

{top_ports()}

### catwalk_ctrl

{control_ports()}

## Modes

After reset the controller waits for the bias, then searches the band with the integral node
preset to vmid. It counts the divided clock over 64 reference cycles at each trial band, most
significant bit first, and keeps the band whose count lies closer to 64. It then enables the PFD,
declares lock after four windows in a row within one count of 64 and free of slip, and opens the
spine's clock gate at lock.

| Mode | Entered when | preset | pfd_en | hold | guard_en | clk_en | lock | Integral node |
|---|---|---|---|---|---|---|---|---|
| reset | rst_n low, then 50 reference cycles (1 µs) for the bias | 1 | 0 | 0 | 0 | 0 | 0 | held at vmid |
| band search | bias ready, a change of n_div during a search, or no lock within 16 windows; 8 settling and 64 counting cycles a window | 1 | 0 | 0 | 0 | 0 | 0 | held at vmid |
| acquisition | the search accepts a band | 0 | 1 | 0 | 0 | 0 | 0 | pumped, 30 ns guard |
| lock | four good windows in a row | 0 | 1 | 0 | 1 | 1 | 1 | pumped, 5 ns guard |
| retune to N + 1 | n_div rises by one while tracking or locked | 0 | 1 | 0 | 0 | 1 | 0 | pumped, 30 ns guard |
| retune to any other N | any other change of n_div while tracking or locked, until lock | 0 | 1 | 0 | 0 | 0 | 0 | pumped, 30 ns guard |
| holdover | the guard trips, or the reference is lost | 0 | 0 | 1 | 0 | 1 | 0 | held on C_I, hold switch open, OTA on the sources' node |
| loss of reference | no reference edge for 32 divided cycles (ref_lost) | 0 | 0 | 1 | 0 | 1 | 0 | held on C_I; the fabric stays clocked |
| cal_fail | two searches in a row rejected, or a third search without lock | 1 | 0 | 0 | 0 | 0 | 0 | held at vmid |

Averaged over each divider cycle, the fabric never sees a clock more than 2% above its target.
During a retune to N + 1 the proportional path's pulses raise single ring cycles further, by up to
2.72% at tt (logic bench on the typical set, model, commit c1157f2), and at ss and ff single cycles
can run more than 2% above the new target as well. The spine's input passes through a kit
clock gate (sky130_fd_sc_hd__dlclkp) whose latch is clocked by the ring's own output, and clk_en
reaches its GATE pin through a flop on the divided clock and a flop on the ring clock, so that GATE
changes just after a ring edge and no runt reaches the spine. The gate is closed while the search
steps through bands that reach 1.1 to 1.5 GHz, and in cal_fail, where the ring's frequency is
unknown. After a search it stays closed until lock, since the ring pulls in from up to a few
percent above its target once the band is accepted. Holdover, a guard trip and a lost lock keep it
open, since the held band and vint keep the ring within the drift budget of its target.

A change of n_div while the loop tracks is a retune. An increase of one reaches the divider at once
and the gate stays open: the ring rises from below toward the new target, and the loop's overshoot,
averaged over each divider cycle, stays under 2%. Any other change closes the gate first, and the
divider takes the new N (divider_n) only once the closed gate has passed the retiming, since the
ring is above the new target from that moment. The loop then tracks from the band and vint it
holds and the gate opens again at lock. Every retune drops lock and guard_en, so the 5 ns guard is
armed again only at the next lock.

Lock is lost after a window with a slip pulse or two windows that miss 64 by three counts or more,
and tracking then goes on from the band and vint the loop holds. If lock has not come within 16
windows the band is searched again with the gate closed. When the reference returns, or after a
guard trip while the reference kept running, the controller clears the guard and resumes tracking
from the held band and voltage. A search whose bracket is rejected twice in a row, or a third search
without lock, sets cal_fail and leaves the loop in preset with the gate closed.

## Registers

catwalk_ctrl has no bus interface. Its fields are set from n_div, the search and the lock detector.

| Field | Width | Reset | Set by |
|---|---|---|---|
| n_div | 5 | input | the system, 10 to 16 |
| band | 4 | 8 | the band search |
| ip_code | 5 | 1 | the register block, from N and band |
| ii_code | 5 | 1 | the register block, from N and band |
| lock | 1 | 0 | the lock detector, gated with ref_lost |
| ref_lost | 1 | 0 | the watchdog in the clk_div domain |
| cal_fail | 1 | 0 | the sequencer |

The register block (rtl/catwalk_pump_table.sv, written by rtl/pump_table.py) sets the pump codes for
K_P/2π = {pump_table.K_P / 2 / 3.141592653589793 / 1e6:.1f} MHz and ζ = {pump_table.ZETA:.1f} on the extracted ring's gain at tt.
Each cell of the table gives ip_code, ii_code.

{pump_codes()}

## Results

Every figure below is from {run_text}. The source column says what the bench
simulates, which is the extracted ring (capacitance only) wherever a bench contains the ring, and
schematics with junction areas for every other block. The corners are tt ({CONDITIONS['tt']}),
ss ({CONDITIONS['ss']}) and ff ({CONDITIONS['ff']}), and a row with a temperature runs at that temperature
instead. A range is the least to the greatest value over N, bands or mismatch samples.

{results_table(pairs, values, benches, drawn, locked - {f"{cell}_area" for cell in DRAWN_CONFIGS})}

Random jitter is an estimate from simulated sensitivities and device noise (the ring's impulse
sensitivity from charge kicks and each device's noise from .noise at the cycle's bias points),
shaped by the loop equations. ngspice has no periodic noise analysis, so it is not a measurement.
The power row is the whole IP with the spine and its tap loads, locked at 800 MHz, on transistors,
with catwalk_ctrl's power in lock from the stock flow stopped after the clock tree (typical library,
vectorless activity), since the logic has no transistor netlist.

The lock_time row counts from the first reference edge until every reference edge lies within
100 ps of a divided edge. The lock output follows after four good windows, and clk_en opens the
spine's clock gate with it. In the logic bench's lock cases the lock output rose at most 17.1 µs
after the first reference edge (15.8, 15.5 and 17.1 µs at most on the typical, fast and slow sets,
commit 7b9a19f, and 15.51 µs at most on the extracted ring's sets, commit dda17a1).
"""
    if jitter is not None:
        text += f"""
The estimate at tt breaks down by source as follows (model bench, same run).

{jitter}
"""
    text += f"""
The project's own rows cover the transistor loop's count and correction sign, the PFD's guard and
slip, one band over the temperature and supply box, and the settling of vtoi_int.

{results_table(pairs, values, benches, drawn, project)}

{drawn_blocks(blocks)}
"""
    if missed:
        text += f"\nNot met in this run: {', '.join(missed)}.\n"
    if stretch_missed:
        text += f"\nStretch rows not met in this run: {', '.join(stretch_missed)}.\n"
    text += "\n## Plots\n\nThe plots were drawn by the scripts in doc/plots, each from the run that its caption names.\n\n"
    text += "\n".join(f"![{caption}](plots/{file})" for file, caption in PLOTS) + "\n"

    out = pathlib.Path(out)
    handle, scratch = tempfile.mkstemp(dir=out.parent, prefix=".datasheet.")
    with os.fdopen(handle, "w") as file:
        file.write(text)
    os.replace(scratch, out)


def load_limits_specs():
    with open(CONFIG, "rb") as handle:
        include = tomllib.load(handle)["include"]
    with open(ROOT / include, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the sign-off run's folder, holding catwalk/ and ring/")
    parser.add_argument("--name", default="", help="the run's name, for example 'CI run of 42dc4ce'")
    parser.add_argument("--out", default=str(HERE / "datasheet.md"))
    arguments = parser.parse_args()
    try:
        page(arguments.run, arguments.name, arguments.out)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
