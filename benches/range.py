#!/usr/bin/env python3
"""Range bench: every band of the chain at vint 0.4 V, vmid and 1.3 V."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

CONTROLS = (("low", tuning.VINT_LOW), ("vmid", ("vmid", 0.0)), ("high", tuning.VINT_HIGH))


def main():
    environment = tuning.Environment("range")
    points = [(band, vint) for band in range(16) for _, vint in CONTROLS]
    currents = []
    vmid, hertz = tuning.sweep(environment, "range", points, currents=currents)
    curves = {name: [hertz[3 * band + column] for band in range(16)] for column, (name, _) in enumerate(CONTROLS)}

    # curves for the tuning plot
    with open(environment.folder / "tuning_curves.csv", "w") as table:
        table.write("band,vint_v,f_mhz\n")
        for band in range(16):
            for name, vint in CONTROLS:
                volts = vmid if name == "vmid" else vint
                table.write(f"{band},{volts:.4f},{curves[name][band] / 1e6:.3f}\n")

    try:
        overlap = tuning.overlap_pct(curves["low"], curves["vmid"], curves["high"])
        ratio = tuning.span_over_step(curves["low"], curves["vmid"], curves["high"])
        reach_down, reach_up = tuning.reach_pct(curves["low"], curves["vmid"], curves["high"])
    except MeasureError as error:
        raise SystemExit(f"range: {error}")
    print(f"vmid_v = {vmid:.4f}")
    for band in range(16):
        print(f"* band {band}: {curves['low'][band] / 1e6:.1f}, {curves['vmid'][band] / 1e6:.1f} and "
              f"{curves['high'][band] / 1e6:.1f} MHz", file=sys.stderr)
    print(f"f_low_mhz = {curves['low'][0] / 1e6:.2f}")
    print(f"f_high_mhz = {curves['high'][15] / 1e6:.2f}")
    print(f"isum_top_ua = {currents[points.index((15, tuning.VINT_HIGH))] * 1e6:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"span_over_step = {ratio:.3f}")
    print(f"reach_down_pct = {reach_down:.2f}")
    print(f"reach_up_pct = {reach_up:.2f}")


if __name__ == "__main__":
    main()
