#!/usr/bin/env python3
"""Writes doc/plots/CELL_layout.png, a drawn block (the ring unless a cell is named), from the GDS that
make gds writes.

Run it with the Python that has the klayout module ($PYTHON_EXE)."""

import argparse
import pathlib

import klayout.lay as lay

HERE = pathlib.Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="?", default="ring")
    parser.add_argument("--gds")
    parser.add_argument("--out")
    parser.add_argument("--size", default="900x560", help="image width x height in pixels")
    arguments = parser.parse_args()
    gds = arguments.gds or str(HERE.parents[1] / f"build/gds/{arguments.cell}.gds")
    out = arguments.out or str(HERE / f"{arguments.cell}_layout.png")
    width, height = (int(side) for side in arguments.size.split("x"))
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"no layout at {gds} (make build/gds/{arguments.cell}.gds)")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
