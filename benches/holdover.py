#!/usr/bin/env python3
"""Holdover bench: cp_int held on C_I with the chain as its load, and the oscillator gain at the 500 and 800 MHz bands."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

TARGETS = (("800", 800e6), ("500", 500e6))
GAIN_STEP = 0.05

# Hold timing. The hold edge comes after 1 us of tracking, and the slope is read from 3 us to 13 us.
# In a trial deck of the first-cut cells at ss and 125 C, the slope over 1 to 3 us after the edge
# already agreed with the later slope within 0.02 uV/us, so the OTA has taken over the
# sources' node well before the window opens. Over 10 us a 0.1 nA hold current on 20 pF moves vint
# by 50 uV, five hundred times the simulator's voltage tolerance.
HOLD_AT = 1e-6
WINDOW_START = 3e-6
WINDOW_STOP = 13e-6

SOURCE = "sky130_fd_pr__pfet_01v8 L=2 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 nrd=0.003 nrs=0.003"
SINK = "sky130_fd_pr__nfet_01v8_lvt L=2 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.012 nrs=0.012"


def gain_points(band):
    """Tuning points about each hold voltage, in the order that gain_at reads them."""
    return [(band, tuning.VINT_LOW), (band, tuning.VINT_LOW + GAIN_STEP),
            (band, ("vmid", -GAIN_STEP / 2)), (band, ("vmid", 0.0)), (band, ("vmid", GAIN_STEP / 2)),
            (band, tuning.VINT_HIGH - GAIN_STEP), (band, tuning.VINT_HIGH)]


def gain_at(hertz):
    """{point: (frequency in Hz, gain in Hz/V)} from the seven tuning runs of one band."""
    if len(hertz) != 7:
        raise MeasureError(f"seven tuning runs expected, {len(hertz)} given")
    return {"low": (hertz[0], (hertz[1] - hertz[0]) / GAIN_STEP),
            "vmid": (hertz[3], (hertz[4] - hertz[2]) / GAIN_STEP),
            "high": (hertz[6], (hertz[6] - hertz[5]) / GAIN_STEP)}


def hold_deck(vdd, band, vint):
    """Low-leakage and plainly gated pumps held at one voltage, each with a chain at the band on its node."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vlow level_low 0 0",
        "vhigh level_high 0 {vdd}",
        "* idle PFD outputs and code 31 through kit gates",
        "xup level_low 0 0 vdd vdd up sky130_fd_sc_hd__clkbuf_4",
        "xupb level_low 0 0 vdd vdd upb sky130_fd_sc_hd__clkinv_4",
        "xdn level_low 0 0 vdd vdd dn sky130_fd_sc_hd__clkbuf_4",
        "xdnb level_low 0 0 vdd vdd dnb sky130_fd_sc_hd__clkinv_4",
        "xcode level_high 0 0 vdd vdd code sky130_fd_sc_hd__clkbuf_4",
        "* hold edge from a 50 Ohm source with 100 ps edges",
        f"vhold hold_source 0 pwl(0 0 {HOLD_AT:.6g} 0 {HOLD_AT + 100e-12:.6g} {vdd})",
        "rhold hold_source hold_in 50",
        "xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__clkbuf_4",
        f"* The hold slope is fitted from {WINDOW_START * 1e6:g} us to {WINDOW_STOP * 1e6:g} us, where it has settled and",
        "* 0.1 nA on 20 pF reads as 50 uV (see benches/holdover.py).",
        *(f"vband{bit} band{bit} 0 {tuning.level(band, bit, vdd)}" for bit in range(4)),
        "* low-leakage pump",
        tuning.chain("load", "held", [f"band{bit}" for bit in (3, 2, 1, 0)], "clk", integral_pump=True),
        "xpump vdd 0 up upb dn dnb code code code code code hold level_low level_low load_cpi load_vmid held cp_int",
        "* plainly gated pump, the same source and sink turned off at their gates",
        tuning.chain("plainload", "plain", [f"band{bit}" for bit in (3, 2, 1, 0)], "plainclk"),
        f"xplain_source plain vdd vdd vdd {SOURCE}",
        f"xplain_sink plain 0 0 0 {SINK}",
        "xplain_cap plain 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1",
        f".ic v(held)={vint:.4f} v(plain)={vint:.4f}",
        "* divider and spine inputs",
        "cload clk 0 30f",
        "cplainload plainclk 0 30f",
        "* Both rings are clamped still. The tail path keeps its bias, while a running ring would force",
        "* 20 ps steps over the whole run.",
        "vstop_p load_outp 0 0",
        "vstop_n load_outn vdd 0",
        "vstop_plain_p plainload_outp 0 0",
        "vstop_plain_n plainload_outn vdd 0",
    ]
    return "\n".join(lines)


def main():
    environment = tuning.Environment("holdover")

    # bands nearest 800 and 500 MHz at vmid
    # A band that stops at a hot fast corner (band 0 under the PTAT sink) reads 0 Hz and is never the nearest.
    try:
        vmid, picks, _ = tuning.band_search(environment, "bands", [hertz for _, hertz in TARGETS])
    except MeasureError as error:
        raise SystemExit(f"{environment.bench}: {error}")
    bands = {target: band for (target, _), band in zip(TARGETS, picks)}

    # oscillator gain about each hold voltage
    gains = {}
    for target, band in bands.items():
        _, hertz = tuning.sweep(environment, f"gain{target}", gain_points(band))
        gains[target] = gain_at(hertz)

    # Hold at each voltage, read with the gain of each band. The hold decks put the chain at the
    # 800 MHz band on vint. The load's band does not change the hold current, since vint sees only
    # the vtoi_int gate (two bands gave the same slope to 0.1 nV/us at ss and 125 C).
    drifts, plain_drifts = [], []
    print(f"vmid_v = {vmid:.4f}")
    for target, band in bands.items():
        print(f"band_{target} = {band}")
    for point, vint in (("low", tuning.VINT_LOW), ("vmid", vmid), ("high", tuning.VINT_HIGH)):
        environment.simulate(f"hold_{point}", hold_deck(environment.vdd, bands["800"], vint),
                             "\n".join(["save held plain", f"tran 10n {WINDOW_STOP:.6g} 0 10n", f"wrdata hold_{point}.txt v(held) v(plain)"]))
        table = measure.distinct_times(measure.read_table(environment.folder / f"hold_{point}.txt", ["time", "v(held)", "v(plain)"]))
        try:
            held_slope = tuning.slope(table["time"], table["v(held)"], WINDOW_START, WINDOW_STOP)
            plain_slope = tuning.slope(table["time"], table["v(plain)"], WINDOW_START, WINDOW_STOP)
        except MeasureError as error:
            raise SystemExit(f"holdover: {error}")
        kick = numpy.interp(HOLD_AT + 300e-9, table["time"], table["v(held)"]) - numpy.interp(HOLD_AT - 10e-9, table["time"], table["v(held)"])
        print(f"slope_{point}_uv_per_us = {held_slope:.4f}")
        print(f"plain_slope_{point}_uv_per_us = {plain_slope:.4f}")
        print(f"kick_{point}_mv = {1e3 * kick:.4f}")
        for target in bands:
            hertz, gain = gains[target][point]
            drifts.append(tuning.drift_ppm_per_us(held_slope, gain, hertz))
            plain_drifts.append(tuning.drift_ppm_per_us(plain_slope, gain, hertz))
            name = f"{target}_{point}"
            print(f"f_{name}_mhz = {hertz / 1e6:.2f}")
            print(f"gain_{name}_mhz_per_v = {gain / 1e6:.1f}")
            print(f"drift_{name}_ppm_per_us = {drifts[-1]:.4f}")
            print(f"plain_drift_{name}_ppm_per_us = {plain_drifts[-1]:.4f}")

    # the judged figures are magnitudes, since a drift either way counts
    print(f"drift_ppm_per_us = {abs(tuning.largest(drifts)):.4f}")
    print(f"plain_drift_ppm_per_us = {abs(tuning.largest(plain_drifts)):.4f}")


if __name__ == "__main__":
    main()
