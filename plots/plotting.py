# ----------------------------------------------------------------------
# plotting.py    run folders, data files and style of the plots
# ----------------------------------------------------------------------
"""Reading of a signoff run's folder for the datasheet's plots.

Every reader refuses a missing or garbled input with PlotError, so that
no plot is drawn from part of its data.
"""

import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100
TITLE_CHARACTERS = 100
LARGEST_BYTES = 100_000
BLOCK_NAMES = {"csa": "CSA", "dac": "DAC", "disc": "discriminator", "bias": "bias",
               "inj_switch": "injector switch", "cinj_ref": "capacitor reference"}
CELL_HEADER = re.compile(r"^\* ([a-z0-9_]+)(, extracted by Magic)?$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$")


class PlotError(Exception):
    pass


def main(draw):
    """Run draw(arguments) and turn any refusal into a message and exit 1."""
    try:
        draw(sys.argv[1:])
    except (PlotError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def spice_number(text):
    """A SPICE value such as 0, 2p or 1.5meg, as a float."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise PlotError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


# ----------------------------------------------------------------------
# Data files and values
# ----------------------------------------------------------------------

def read_columns(path, names):
    """The columns of an ngspice wrdata file with one scale and a header.

    The header must name exactly these columns, every row must hold
    finite numbers, and the scale must rise strictly.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in names]:
        raise PlotError(f"{path} does not start with the header {' '.join(names)}")
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two data rows")
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields, {len(names)} expected")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}, line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}, line {number}: '{field}' is not finite")
            column.append(value)
    scale = columns[0]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: the scale {names[0]} does not rise strictly")
    return dict(zip(names, columns))


def covers(path, scale, low, high):
    """Refuse a scale that does not reach from low to high."""
    if scale[0] > low * (1 + 1e-9) or scale[-1] < high * (1 - 1e-9):
        raise PlotError(f"{path} covers {scale[0]:g} to {scale[-1]:g}, not {low:g} to {high:g}")


def interpolate(scale, values, at):
    """Linear interpolation of values at one point inside the scale."""
    for index in range(1, len(scale)):
        if scale[index] >= at:
            left, right = scale[index - 1], scale[index]
            share = (at - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PlotError(f"{at:g} lies beyond the data")


def read_values(run):
    """The rows of the run's spec/values.csv, each a dict."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path} does not have the columns row, where, value, unit, netlist")
        return list(reader)


def value(rows, row, where):
    """The one number of a row at a place, such as enc at tt."""
    found = [entry["value"] for entry in rows if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise PlotError(f"values.csv holds {len(found)} values of row {row} at '{where}', not one")
    try:
        number = float(found[0])
    except ValueError:
        raise PlotError(f"values.csv: row {row} at '{where}' is '{found[0]}', not a number") from None
    if not math.isfinite(number):
        raise PlotError(f"values.csv: row {row} at '{where}' is not finite")
    return number


# ----------------------------------------------------------------------
# Run folders and titles
# ----------------------------------------------------------------------

def bench_folder(run, bench, where):
    """The folder of one run of a bench, such as spec/noise/tt."""
    folder = Path(run) / "spec" / bench / where
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the run has no {bench} bench at {where}")
    return folder


def netlist(folder):
    """Schematic or extracted, from the cells that the run simulated."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    cells = {}
    for line, after in zip(lines, lines[1:]):
        match = CELL_HEADER.match(line.strip())
        if match and after.lower().startswith(".subckt"):
            cells[match.group(1)] = bool(match.group(2))
    if not cells:
        raise PlotError(f"{path} names no cell")
    extracted = [BLOCK_NAMES.get(name, name) for name, drawn in cells.items() if drawn]
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return "extracted"
    return "schematic with extracted " + ", ".join(extracted)


def run_name(run):
    """The command that made a run folder, from its name."""
    name = Path(run).resolve().name
    if ".sim." in name:
        return f"signoff sim of {name.split('.sim.')[0]}.toml"
    return f"signoff run of {name}.toml"


def figure(rows=1):
    """A figure of the datasheet's size with rows of axes sharing x."""
    shape, axes = pyplot.subplots(rows, 1, sharex=True, squeeze=False,
                                  figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
        axis.tick_params(which="both", labelsize=8)
    return shape, list(axes[:, 0])


def save(shape, title, path):
    """Write the PNG, refusing one that is not small."""
    lines = [part for line in title.splitlines() for part in textwrap.wrap(line, TITLE_CHARACTERS)]
    shape.suptitle("\n".join(lines), fontsize=9)
    shape.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    shape.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(shape)
    size = path.stat().st_size
    if size >= LARGEST_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {LARGEST_BYTES}")
    print(f"{path}: {size} bytes")
