#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise_spectrum.py    output noise density at out and out - vth
# ----------------------------------------------------------------------

import argparse

from matplotlib.ticker import ScalarFormatter

from plotting import (PlotError, bench_folder, covers, figure, main, netlist,
                      read_columns, read_values, run_name, save, value)

LOW_HZ, HIGH_HZ = 1e3, 1e6

# file, label and the row of its ENC estimate
SPECTRA = [
    ("noise_out.txt", "out", "enc"),
    ("noise_decision.txt", "out - vth", "enc_decision"),
]


def draw(arguments):
    parser = argparse.ArgumentParser(description="output noise density from .noise")
    parser.add_argument("run", help="signoff run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)

    folder = bench_folder(options.run, "noise", options.corner)
    rows = read_values(options.run)
    shape, (axis,) = figure()
    for name, label, row in SPECTRA:
        path = folder / name
        data = read_columns(path, ["frequency", "onoise_spectrum"])
        frequency, density = data["frequency"], data["onoise_spectrum"]
        covers(path, frequency, LOW_HZ, HIGH_HZ)
        if min(density) <= 0:
            raise PlotError(f"{path}: a noise density is not positive")

        label += f", ENC {value(rows, row, options.corner):.0f} e rms"
        axis.loglog(frequency, [1e9 * entry for entry in density], linewidth=1.2, label=label)

    axis.set_xlim(LOW_HZ, HIGH_HZ)
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(ScalarFormatter())
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise density (nV/sqrt(Hz))", fontsize=8)
    axis.legend(fontsize=8)
    title = (f"Output noise density, estimate from .noise, 5 pF detector, {options.corner}, "
             f"{netlist(folder)}\n{run_name(options.run)}")
    save(shape, title, options.output)


if __name__ == "__main__":
    main(draw)
