#!/usr/bin/env python3
# ----------------------------------------------------------------------
# threshold_code.py    channel threshold against DAC code, model and transistors
# ----------------------------------------------------------------------

import argparse
import csv
import math
from pathlib import Path

from matplotlib.ticker import MaxNLocator

from plotting import PlotError, figure, main, run_name, save

NAME = "model_thresholds.csv"
COLUMNS = ["code", "model_fc", "transistor_fc"]
TEST_CHARGE_FC = 10


def find(source, corner):
    """The CSV itself, or the one in a run folder's bench at the corner."""
    source = Path(source)
    if source.is_dir():
        found = sorted((source / "spec").glob(f"*/{corner}/{NAME}"))
        if len(found) != 1:
            raise PlotError(f"{source} holds {len(found)} files spec/*/{corner}/{NAME}, not one")
        return found[0], run_name(source)
    if not source.is_file():
        raise PlotError(f"{source} is missing")
    return source, str(source)


def number(text, path, line):
    """A threshold in fC, or None for an empty cell."""
    if text.strip() == "":
        return None
    try:
        result = float(text)
    except ValueError:
        raise PlotError(f"{path}, line {line}: '{text}' is not a number") from None
    if not math.isfinite(result):
        raise PlotError(f"{path}, line {line}: '{text}' is not finite")
    return result


def read(path):
    """Codes with their model and transistor thresholds, by code."""
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != COLUMNS:
        raise PlotError(f"{path} does not start with the header {','.join(COLUMNS)}")
    thresholds = {}
    for line, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise PlotError(f"{path}, line {line}: {len(fields)} fields, {len(COLUMNS)} expected")
        code = fields[0].strip()
        if not code.isdigit() or not 0 <= int(code) <= 127:
            raise PlotError(f"{path}, line {line}: '{code}' is not a code from 0 to 127")
        if int(code) in thresholds:
            raise PlotError(f"{path}, line {line}: code {code} appears twice")
        model, transistor = (number(field, path, line) for field in fields[1:])
        if model is None and transistor is None:
            raise PlotError(f"{path}, line {line}: code {code} has no threshold")
        thresholds[int(code)] = (model, transistor)
    if len(thresholds) < 2:
        raise PlotError(f"{path} holds fewer than two codes")
    return thresholds


def draw(arguments):
    parser = argparse.ArgumentParser(description="threshold against DAC code")
    parser.add_argument("source", help=f"{NAME}, or a signoff run folder that holds it")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="the run that made the file, for the title")
    options = parser.parse_args(arguments)

    path, made_by = find(options.source, options.corner)
    thresholds = read(path)
    codes = sorted(thresholds)
    model = [(code, thresholds[code][0]) for code in codes if thresholds[code][0] is not None]
    transistor = [(code, thresholds[code][1]) for code in codes if thresholds[code][1] is not None]

    shape, (axis,) = figure()
    if model:
        axis.plot(*zip(*model), "-", marker=".", markersize=3, linewidth=1.0, label="model")
    if transistor:
        axis.plot(*zip(*transistor), "o", markersize=5, fillstyle="none", label="transistors")
    axis.axhline(TEST_CHARGE_FC, linewidth=0.6, linestyle="--", color="grey")

    # agreement where both were simulated
    both = [abs(model_fc - transistor_fc) for model_fc, transistor_fc in thresholds.values()
            if model_fc is not None and transistor_fc is not None]
    if both:
        note = f"largest model error {max(both):.2f} fC over {len(both)} codes"
    elif not model:
        note = "no model thresholds in this file"
    else:
        note = "no transistor thresholds in this file"
    axis.text(0.02, 0.95, note, transform=axis.transAxes, ha="left", va="top", fontsize=8)
    print(note)

    axis.xaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_xlabel("DAC code", fontsize=8)
    axis.set_ylabel("threshold (fC)", fontsize=8)
    axis.legend(fontsize=8, loc="lower right")
    title = f"Channel threshold against DAC code, {options.corner}\n{options.run or made_by}"
    save(shape, title, options.output)


if __name__ == "__main__":
    main(draw)
