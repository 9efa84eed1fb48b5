#!/usr/bin/env python3
# ----------------------------------------------------------------------
# csa_pulse.py    amplifier output for 10 fC and 2 pC pulses
# ----------------------------------------------------------------------

import argparse

from plotting import (PlotError, bench_folder, covers, figure, interpolate, main,
                      netlist, read_columns, run_name, save)

# charges that the linearity bench writes, and its timing
CHARGES_FC = [10, 2000]
BASE_S, PULSE_S, END_S = 1.9e-6, 2e-6, 3e-6
SHOWN_FROM_S = 1.8e-6


def draw(arguments):
    parser = argparse.ArgumentParser(description="amplifier output for small and large pulses")
    parser.add_argument("run", help="signoff run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)

    folder = bench_folder(options.run, "linearity", options.corner)
    shape, axes = figure(rows=len(CHARGES_FC))
    for axis, charge in zip(axes, CHARGES_FC):
        path = folder / f"pulse_{charge}fc.txt"
        data = read_columns(path, ["time", "v(xdut.out)"])
        time, out = data["time"], data["v(xdut.out)"]
        covers(path, time, SHOWN_FROM_S, END_S)

        # height as the bench measures it
        base = interpolate(time, out, BASE_S)
        peak = max(value for moment, value in zip(time, out) if PULSE_S <= moment <= END_S)
        if peak <= base:
            raise PlotError(f"{path}: the output does not rise after the pulse")

        shown = [index for index, moment in enumerate(time) if moment >= SHOWN_FROM_S]
        axis.plot([time[index] * 1e6 for index in shown], [out[index] for index in shown],
                  linewidth=1.2, color="tab:blue")
        axis.axhline(base, linewidth=0.6, linestyle="--", color="grey")
        axis.ticklabel_format(axis="y", useOffset=False)
        axis.set_ylabel("V(out) (V)", fontsize=8)
        label = f"{charge} fC" if charge < 1000 else f"{charge / 1000:g} pC"
        note = f"{label}: peak {1e3 * (peak - base):.3g} mV above baseline"
        axis.text(0.98, 0.06, note, transform=axis.transAxes, ha="right", va="bottom", fontsize=8)
        print(note)

    axes[-1].set_xlabel("time (us)", fontsize=8)
    axes[-1].set_xlim(SHOWN_FROM_S * 1e6, END_S * 1e6)
    title = (f"CSA output for 10 fC and 2 pC detector pulses, {options.corner}, "
             f"{netlist(folder)}\n{run_name(options.run)}")
    save(shape, title, options.output)


if __name__ == "__main__":
    main(draw)
