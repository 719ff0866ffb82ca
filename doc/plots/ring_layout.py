#!/usr/bin/env python3
"""Writes doc/plots/CELL_layout.png, a drawn block (the ring unless --cell names another), from the GDS
that make build/gds/CELL.gds writes.

Run it with the Python that has the klayout module ($PYTHON_EXE)."""

import argparse
import pathlib

import klayout.lay as lay

HERE = pathlib.Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", help="default build/gds/CELL.gds")
    parser.add_argument("--cell", default="ring", help="a block drawn by layout/CELL.tcl")
    parser.add_argument("--out", help="default doc/plots/CELL_layout.png")
    arguments = parser.parse_args()
    gds = arguments.gds or str(HERE.parents[1] / f"build/gds/{arguments.cell}.gds")
    out = arguments.out or str(HERE / f"{arguments.cell}_layout.png")
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"no layout at {gds} (make build/gds/{arguments.cell}.gds)")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 900, 560)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
