#!/usr/bin/env python3
"""Writes doc/plots/ring_layout.png, the drawn ring, from the GDS that make ring-gds writes.

Run it with the Python that has the klayout module ($PYTHON_EXE)."""

import argparse
import pathlib

import klayout.lay as lay

HERE = pathlib.Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(HERE.parents[1] / "build/gds/ring.gds"))
    parser.add_argument("--out", default=str(HERE / "ring_layout.png"))
    arguments = parser.parse_args()
    if not pathlib.Path(arguments.gds).is_file():
        raise SystemExit(f"no layout at {arguments.gds} (make ring-gds)")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.out, 900, 560)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
