#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop_gain.py    amplifier loop gain and phase against detector capacitance
# ----------------------------------------------------------------------

import argparse

from plotting import (PlotError, bench_folder, figure, interpolate, main, netlist,
                      read_columns, read_values, run_name, save, spice_number, value)

# detector capacitances as the stability row names them
DETECTORS = ["0", "10p"]

# The margin read from the curve must equal the bench's own figure, so
# that a curve from another run is never labelled with this run's margin.
AGREEMENT_DEG = 0.05


def crossover(frequency, gain_db, phase):
    """Frequency and phase where the gain first falls through 0 dB."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            at = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            return at, interpolate(frequency, phase, at)
    raise PlotError("the loop gain never falls through 0 dB")


def draw(arguments):
    parser = argparse.ArgumentParser(description="loop gain by Tian's method")
    parser.add_argument("run", help="signoff run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)

    rows = read_values(options.run)
    shape, (magnitude, phase_axis) = figure(rows=2)
    kinds = set()
    for detector in DETECTORS:
        folder = bench_folder(options.run, "loop", f"{options.corner}_cdet_{detector}")
        kinds.add(netlist(folder))
        path = folder / "loop_gain.txt"
        data = read_columns(path, ["frequency", "loop_db", "loop_phase"])
        frequency, gain_db, phase = data["frequency"], data["loop_db"], data["loop_phase"]
        try:
            crossing_hz, crossing_deg = crossover(frequency, gain_db, phase)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        margin = 180 + crossing_deg
        figure_deg = value(rows, "stability", f"{options.corner} cdet={detector}")
        if abs(margin - figure_deg) > AGREEMENT_DEG:
            raise PlotError(f"{path} gives a phase margin of {margin:.2f} deg, "
                            f"values.csv {figure_deg:.2f} deg")

        label = f"Cdet {spice_number(detector) * 1e12:g} pF, margin {figure_deg:.1f} deg"
        print(f"{label}, crossover {crossing_hz:.4g} Hz")
        line, = magnitude.semilogx(frequency, gain_db, linewidth=1.2, label=label)
        phase_axis.semilogx(frequency, phase, linewidth=1.2, color=line.get_color())
        magnitude.plot([crossing_hz], [0], "o", markersize=4, color=line.get_color())
        phase_axis.plot([crossing_hz], [crossing_deg], "o", markersize=4, color=line.get_color())

    if len(kinds) != 1:
        raise PlotError(f"the runs differ in their netlists: {', '.join(sorted(kinds))}")
    magnitude.axhline(0, linewidth=0.6, color="grey")
    phase_axis.axhline(-180, linewidth=0.6, color="grey")
    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase_axis.set_ylabel("phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    phase_axis.set_xlim(frequency[0], frequency[-1])
    magnitude.legend(fontsize=8)
    title = (f"CSA loop gain by Tian's method, {options.corner}, {kinds.pop()}\n"
             f"{run_name(options.run)}")
    save(shape, title, options.output)


if __name__ == "__main__":
    main(draw)
