#!/usr/bin/env python3
"""Spine bench: the chain's ring and d2c drive the four-tap spine through the clock gate, with 150 fF on every tap."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gate  # noqa: E402
import measure  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

TARGETS = (("800", 800e6), ("500", 500e6))
RUN = 40e-9
SETTLED = 15e-9


def spine_deck(vdd, bands, vmid):
    lines = ["vdd vdd 0 {vdd}", f"vvint vint 0 {vmid:.4f}"]
    for target, band in bands.items():
        lines += [
            f"* band {band}",
            *(f"vband{target}_{bit} band{target}_{bit} 0 {tuning.level(band, bit, vdd)}" for bit in range(4)),
            tuning.chain(f"ring{target}", "vint", [f"band{target}_{bit}" for bit in (3, 2, 1, 0)], f"in{target}"),
            "* divider clock input, estimate",
            f"cdivider{target} in{target} 0 10f",
            f"vspine{target} supply{target} 0 {{vdd}}",
            "* gate held open through its retiming flop",
            tuning.clock_gate(f"gate{target}", f"in{target}", f"supply{target}", f"gclk{target}", f"supply{target}"),
            f"xspine{target} supply{target} 0 gclk{target} tap0_{target} tap1_{target} tap2_{target} tap3_{target} spine",
            *(f"cload{tap}_{target} tap{tap}_{target} 0 150f" for tap in range(4)),
        ]
    return "\n".join(lines)


def main():
    environment = tuning.Environment("spine")
    vdd = environment.vdd

    # bands nearest 800 and 500 MHz at vmid
    # A band that stops at a hot fast corner (band 0 under the PTAT sink) reads 0 Hz and is never the nearest.
    try:
        vmid, picks, _ = tuning.band_search(environment, "bands", [hertz for _, hertz in TARGETS])
    except MeasureError as error:
        raise SystemExit(f"{environment.bench}: {error}")
    bands = {target: band for (target, _), band in zip(TARGETS, picks)}

    vectors = [f"v({node}{target})" for target in bands for node in ("in", "gclk", "tap3_")] + [f"i(vspine{target})" for target in bands]
    control = ["save " + " ".join(vectors), f"tran 10p {RUN:.3g} 0 10p", "wrdata spine.txt " + " ".join(vectors)]
    environment.simulate("spine", spine_deck(vdd, bands, vmid), "\n".join(control))
    table = measure.distinct_times(measure.read_table(environment.folder / "spine.txt", ["time"] + vectors))
    time = table["time"]

    figures = {}
    try:
        for target, band in bands.items():
            far, near, gated = table[f"v(tap3_{target})"], table[f"v(in{target})"], table[f"v(gclk{target})"]
            late = time >= SETTLED
            rises = measure.crossings(time, near, vdd / 2, "rise")
            rises = rises[(rises >= SETTLED) & (rises <= RUN)]
            if len(rises) < 2:
                raise MeasureError(f"fewer than two cycles of band {band} after {SETTLED:g} s")
            figures[target] = (band, measure.frequency(time, far, vdd / 2, SETTLED, RUN),
                               100 * measure.duty_cycle(time, far, vdd / 2, SETTLED, RUN),
                               100 * measure.duty_cycle(time, near, vdd / 2, SETTLED, RUN),
                               100 * measure.duty_cycle(time, gated, vdd / 2, SETTLED, RUN),
                               1e3 * measure.average_power(time, table[f"i(vspine{target})"], vdd, rises[0], rises[-1]),
                               *(1e12 * float(numpy.mean(gate.transition_times(time[late], near[late], 0.1 * vdd, 0.9 * vdd, edge)))
                                 for edge in ("rise", "fall")))
    except MeasureError as error:
        raise SystemExit(f"spine: {error}")

    print(f"vmid_v = {vmid:.4f}")
    for target, (band, hertz, duty, duty_in, duty_gate, power, rise, fall) in figures.items():
        print(f"band_{target} = {band}")
        print(f"f_{target}_mhz = {hertz / 1e6:.2f}")
        print(f"duty_{target}_pct = {duty:.3f}")
        print(f"duty_in_{target}_pct = {duty_in:.3f}")
        print(f"duty_gate_{target}_pct = {duty_gate:.3f}")
        print(f"rise_in_{target}_ps = {rise:.1f}")
        print(f"fall_in_{target}_ps = {fall:.1f}")
        print(f"power_{target}_mw = {power:.4f}")
    print(f"power_mw = {figures['800'][5]:.4f}")

    # every value printed as duty_pct is judged, so both bands are held to the row
    for target in bands:
        print(f"duty_pct = {figures[target][2]:.3f}")


if __name__ == "__main__":
    main()
