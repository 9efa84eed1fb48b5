#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_table.py    rows of a signoff run, one column a corner
# ----------------------------------------------------------------------
"""Print the datasheet's table of rows from signoff run folders.

Each argument is CONFIG=RUN: a configuration and the folder of its whole
signoff run, which holds spec/values.csv and spec/table.md. A row's
status is the one that signoff wrote in table.md.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "ss_cap_low"]


class TableError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration and the files it includes, in order."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(included)
    return rows + data.get("spec", [])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def number(text):
    value = float(text)
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(text)
    return value


def span(values):
    low, high = min(values), max(values)
    if abs(high - low) <= 1e-9 * max(abs(low), abs(high), 1e-30):
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def source(figure, netlist):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model against transistors"
    if bench == "sequencer":
        return "logic in Icarus, with the model"
    if bench == "flow":
        return "stock flow, routed"
    if netlist == "layout":
        return "extracted layout"
    return "schematic, CSA extracted"


def statuses(table):
    """Status of each row in signoff's table.md, by its words."""
    found = {}
    lines = Path(table).read_text().splitlines() if Path(table).is_file() else []
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise TableError(f"{table} is missing or has no table of rows")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{table}: cannot read the line {line!r}")
        found[cells[0]] = cells[7]
    return found


def table(pairs):
    lines = ["| Row | Limit | tt | ss | ff | ss_cap_low | Mismatch samples | Unit | From | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        if "=" not in pair:
            raise TableError(f"expected CONFIG=RUN, got {pair!r}")
        config, run = pair.split("=", 1)
        values_path = Path(run) / "spec" / "values.csv"
        if not values_path.is_file():
            raise TableError(f"{values_path} is missing")
        status = statuses(Path(run) / "spec" / "table.md")
        values = {}
        with values_path.open() as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise TableError(f"{values_path} has the columns {reader.fieldnames}")
            for entry in reader:
                try:
                    value = number(entry["value"])
                except ValueError:
                    raise TableError(f"{values_path}: {entry['row']} at {entry['where']} is {entry['value']!r}")
                values.setdefault(entry["row"], []).append((entry["where"], value, entry["netlist"]))
        for row in rows_of(config):
            name = row["name"]
            about = row.get("about", name)
            measured = values.get(name, [])
            cells = []
            for corner in CORNERS:
                here = [value for where, value, _ in measured
                        if where.split()[0] == corner and "sample" not in where]
                cells.append(span(here) if here else "")
            samples = [value for where, value, _ in measured if "sample" in where]
            netlist = measured[0][2] if measured else ""
            # signoff marks some stretch rows "stretch: " in its table
            keys = ["stretch: " + about, about] if row.get("stretch") else [about]
            words = next((status[key] for key in keys if key in status), "not in the run's table")
            lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cells) +
                         f" | {span(samples) if samples else ''} | {row.get('unit', '')} | "
                         f"{source(row['figure'], netlist)} | {words} |")
    return "\n".join(lines)


def main():
    try:
        if len(sys.argv) < 2:
            raise TableError("usage: datasheet_table.py CONFIG=RUN [CONFIG=RUN ...]")
        print(table(sys.argv[1:]))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
