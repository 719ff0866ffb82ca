#!/usr/bin/env python3
"""Writes doc/plots/phase_noise.png, the ring output's phase noise by source, from a noise run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "model"))
import noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="the model's JSON parameter file at the corner")
    parser.add_argument("figures", help="noise_figures.json of a noise_blocks run at the same corner")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--band", type=int)
    parser.add_argument("--ip-code", type=int)
    parser.add_argument("--ii-code", type=int)
    parser.add_argument("--label", default="tt, N = 16, schematic")
    parser.add_argument("--out", default=str(HERE / "phase_noise.png"))
    arguments = parser.parse_args()

    parameters = noise.read_parameters(arguments.parameters)
    figures = noise.read_figures(arguments.figures)
    result = noise.jitter(parameters, figures, arguments.n, arguments.band, arguments.ip_code, arguments.ii_code)
    loop, _ = noise.loop_from_parameters(parameters, arguments.n, result["band"], result["ip_code"], result["ii_code"])
    grid, densities = noise.phase_noise(loop, figures, parameters["pfd_reset_delay_s"] * noise.REFERENCE_HZ)

    groups = {}
    for source in figures["sources"]:
        groups[source["group"]] = groups.get(source["group"], 0) + densities[source["name"]]
    figure, axis = plot.subplots(figsize=(6, 3.6), dpi=100)
    for name, density in sorted(groups.items(), key=lambda item: -result["by_group_ps"][item[0]]):
        axis.semilogx(grid, 10 * numpy.log10(density / 2), linewidth=1, label=f"{name} ({result['by_group_ps'][name]:.2f} ps)")
    axis.semilogx(grid, 10 * numpy.log10(sum(densities.values()) / 2), "k", linewidth=1.6,
                  label=f"total ({result['total_ps']:.2f} ps rms)")
    axis.set_xlim(noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Ring output phase noise by source, estimate\n{arguments.label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(noise.table(result))


if __name__ == "__main__":
    main()
