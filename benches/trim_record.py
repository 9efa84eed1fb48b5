#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_record.py    drift and code scan of the mismatch samples
# ----------------------------------------------------------------------
"""Writes the trim record in Markdown from the channel bench's run folders.

Each folder holds the command.log of one sample, run with CHANNEL_DRIFT=1
and CHANNEL_SCAN=N. A sample whose log lacks a figure is recorded as a
failure with the log's last error, never skipped.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?$")
SCANNED = re.compile(r"^scan_code([0-9]+)_fc$")


def read_figures(log):
    """Figures printed as "name = number".

    A name printed twice or with a value that is no number is left out,
    so that the sample is recorded as failed.
    """
    figures, refused = {}, set()
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures or not NUMBER.match(value):
                refused.add(name)
            else:
                figures[name] = float(value)
    for name in refused:
        figures.pop(name, None)
    return figures


def scan_code(figures):
    """The code that the centred search should keep, from the scan.

    While it searches, the sequencer's half output holds the DAC half a
    step low, so a trial code fires when the midpoint of its threshold
    and its lower neighbour's lies at or below the injected charge, 10 fC
    plus the injector's error. The largest scanned code that has a
    scanned lower neighbour and fires is returned, with whether the
    scanned thresholds rise with the code and how many codes were read.
    """
    injected = 10.0 + figures["inj_error_fc"]
    thresholds = {int(code): value for name, value in figures.items()
                  for code in SCANNED.findall(name)}
    code = int(figures["code_trim"])
    thresholds[code] = figures["threshold_fc"]
    codes = sorted(thresholds)
    rising = all(thresholds[a] < thresholds[b] for a, b in zip(codes, codes[1:]))
    fires = [c for c in codes
             if c - 1 in thresholds and (thresholds[c] + thresholds[c - 1]) / 2 <= injected]
    return (max(fires) if fires else None), rising, len(codes)


def last_error(log):
    errors = [line for line in log.read_text().splitlines() if "error" in line.lower()]
    return errors[-1].strip() if errors else "no figures and no error message"


def record(folders):
    rows, drifts, failures = [], [], 0
    for folder in folders:
        log = folder / "command.log"
        name = folder.name
        if not log.is_file():
            rows.append(f"| {name} | failed: no command.log | | | | | | | |")
            failures += 1
            continue
        figures = read_figures(log)
        needed = ["code_trim", "threshold_fc", "threshold_cold_fc", "threshold_hot_fc",
                  "drift_fc", "inj_error_fc", "threshold_untrimmed_fc"]
        missing = [n for n in needed if n not in figures]
        if missing:
            rows.append(f"| {name} | failed: {last_error(log)} | | | | | | | |")
            failures += 1
            continue
        code = int(figures["code_trim"])
        scanned, rising, count = scan_code(figures)
        agrees = "yes" if scanned == code and rising else "NO"
        drifts.append(figures["drift_fc"])
        rows.append(
            f"| {name} | {code} | {figures['threshold_untrimmed_fc']:.2f} | "
            f"{figures['threshold_fc']:.2f} | {figures['threshold_cold_fc']:.2f} | "
            f"{figures['threshold_hot_fc']:.2f} | {figures['drift_fc']:+.2f} | "
            f"{scanned} of {count} codes | {agrees} |")
    header = [
        "| Sample | Trimmed code | At code 64 before trim (fC) | Threshold, 27 C (fC) | "
        "-20 C (fC) | 70 C (fC) | Drift (fC) | Code from the scan | Search agrees |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    summary = []
    if drifts:
        worst = max(drifts, key=abs)
        summary.append(f"Largest drift from the 27 C trim: {worst:+.2f} fC over "
                       f"{len(drifts)} samples.")
    summary.append(f"Samples that failed to run: {failures}.")
    return "\n".join(header + rows), "\n".join(summary), failures


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: trim_record.py RUN_FOLDER ...")
    folders = [Path(argument) for argument in sys.argv[1:]]
    for folder in folders:
        if not folder.is_dir():
            sys.exit(f"error: {folder} is not a folder")
    table, summary, failures = record(folders)
    print(table)
    print()
    print(summary)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
