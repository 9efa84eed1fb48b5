#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossing_table.py    crossings record from signoff sim output
# ----------------------------------------------------------------------
"""Reads the output of signoff sim runs and writes a Markdown table.

Each run prints "BENCH CORNER: name=value, ..." (its first figures, then
"and N more") and one line per row ("row NAME, met ...", "missed ..." or
"not measured ..."). A bench line missing a listed figure, or a run with
no bench line, is recorded as a failure.
"""

import re
import sys

SHOWN = {
    "csa": ["phase_margin_deg"],
    "disc": ["offset_mv", "gain_db", "delay_10", "hit_width"],
    "dac": ["lsb_uv", "min_step_uv", "dnl_lsb", "inl_lsb", "step_cold_pct"],
    "startup": ["vref_v", "hit"],
    "injection": ["cinj_measured_ff", "injected_fc"],
}
RUN = re.compile(r"^(\w+) (\w+): (.*)$")
MORE = re.compile(r" and [0-9]+ more$")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: crossing_table.py SIGNOFF_SIM_OUTPUT")
    runs, rows, failures = [], {}, 0
    current = None
    with open(sys.argv[1]) as output:
        for line in output:
            line = line.rstrip("\n")
            match = RUN.match(line)
            if match and match.group(1) in SHOWN:
                bench, corner, rest = match.groups()
                rest = MORE.sub("", rest)
                figures = dict(item.split("=", 1) for item in rest.split(", ") if "=" in item)
                current = (bench, corner)
                runs.append((bench, corner, figures))
                rows[current] = []
                continue
            match = ROW.match(line)
            if match and current:
                rows[current].append(f"{match.group(1)} {match.group(2)}")
    print("| Block bench | Corner | Figures | Rows |")
    print("|---|---|---|---|")
    for bench, corner, figures in runs:
        shown = []
        for name in SHOWN[bench]:
            if name in figures:
                shown.append(f"{name} {figures[name]}")
            else:
                shown.append(f"{name} MISSING")
                failures += 1
        verdicts = ", ".join(rows[(bench, corner)]) or "no row at this corner"
        print(f"| {bench} | {corner} | {'; '.join(shown)} | {verdicts} |")
    if not runs:
        failures += 1
        print("| none | | no run printed its figures | |")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
