#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise_shares.py    noise of the noise bench grouped by device
# ----------------------------------------------------------------------
"""Groups the device shares that benches/noise.sp prints after each of
its two .noise runs (out, then out - vth) and prints each group in
electrons rms, over the charge gain that the same run measured.

Devices are known by their nets, not their names, since the extraction
of the drawn amplifier renumbers them. Usage: noise_shares.py RUN_DIR
(run.log and cells.spice in it); with no argument, $SIGNOFF_DIR."""

import math
import os
import re
import sys

BLOCKS = {"xcsa": "csa", "xbias": "bias", "xdac": "dac", "xdisc": "disc", "xinj": "inj_switch"}
GROUPS = ["pair", "sinks", "reset", "mirror", "vref", "dac", "bias", "resistors", "other"]
PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuits(text):
    """Instances of each subcircuit as {subckt: {instance: (nodes, model)}}."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        line = re.sub(r"'[^']*'", "expression", line)
        line = re.sub(r"\{[^}]*\}", "expression", line)
        fields = line.split()
        if fields[0] == ".subckt":
            current = cells.setdefault(fields[1], {})
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2:
                fail(f"cannot read the instance line: {line}")
            current[fields[0]] = (words[:-1], words[-1])
    return cells


def amplifier_group(nodes, model):
    if "res_high_po" in model:
        return "resistors"
    if "cap_mim" in model:
        return "other"
    if len(nodes) < 4:
        fail(f"a device of the amplifier has {len(nodes)} nodes: {model}")
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    channel = {drain, source}
    if "pfet" in model and gate in ("in", "vref") and "tail" in channel:
        return "pair"
    if "nfet" in model and gate == "nbias" and channel & {"foldl", "foldr"}:
        return "sinks"
    if gate == "vg" or (gate == "bias_reset" and "nfet" in model):
        return "reset"
    if "pfet" in model and gate in ("topgate", "mirror"):
        return "mirror"
    return "bias"


def group_of(name, cells):
    """Group of one noise entry, such as .m.xdut.xcore.xcsa.x64.msky130...,
    _r.xdut.xcore.xbias.xrv.rbody or _rcode0."""
    match = re.match(r"[._](?:m|r)\.xdut\.xcore\.(x[a-z_]+)\.([^.]+)", name)
    if not match:
        return "other"
    block, instance = match.groups()
    if block not in BLOCKS:
        return "other"
    cell = cells.get(BLOCKS[block])
    if cell is None:
        fail(f"the netlist holds no subcircuit {BLOCKS[block]}")
    if instance not in cell:
        fail(f"subcircuit {BLOCKS[block]} holds no instance {instance}")
    nodes, model = cell[instance]
    if block == "xcsa":
        return amplifier_group(nodes, model)
    if block == "xbias":
        return "vref" if "vref" in nodes else "bias"
    if block == "xdac":
        return "dac"
    return "other"


def shares(section, cells):
    """Total and grouped squares of one .noise run's device list."""
    total = re.search(r"^onoise_total = (\S+)$", section, re.M)
    if not total:
        fail("a noise run printed no onoise_total")
    groups = dict.fromkeys(GROUPS, 0.0)
    for match in re.finditer(r"^onoise_total([._]\S+) = (\S+)$", section, re.M):
        name, value = match.group(1), float(match.group(2))
        if not PARTS.search(name):
            groups[group_of(name, cells)] += value * value
    total = float(total.group(1))
    added = math.sqrt(sum(groups.values()))
    if total <= 0 or abs(added / total - 1) > 0.005:
        fail(f"the device shares add up to {added:g} V, the run's total is {total:g} V")
    return groups


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("usage: noise_shares.py RUN_DIR")
    try:
        log = open(os.path.join(folder, "run.log")).read()
        cells = subcircuits(open(os.path.join(folder, "cells.spice")).read())
    except OSError as error:
        fail(str(error))

    # the two runs' device lists, each after its total
    starts = [match.start() for match in re.finditer(r"^onoise_total = ", log, re.M)]
    if len(starts) != 2:
        fail(f"run.log holds {len(starts)} noise runs with device shares, not 2")
    sections = [log[starts[0]:starts[1]], log[starts[1]:]]
    for label, section, gain_name in (("out", sections[0], "gain_uv_per_e"),
                                      ("decision", sections[1], "decision_gain_uv_per_e")):
        gains = re.findall(rf"^{gain_name} = (\S+)$", log, re.M)
        if not gains or float(gains[-1]) <= 0:
            fail(f"run.log gives no positive {gain_name}")
        gain = float(gains[-1])
        for group, square in shares(section, cells).items():
            suffix = "" if label == "out" else "_decision"
            print(f"share_{group}{suffix}_e = {math.sqrt(square) * 1e6 / gain:.1f}")


if __name__ == "__main__":
    main()
