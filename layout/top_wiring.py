# Wiring of the drawn analog top, from its extraction, into build/layout/petlux_analog_wiring.spice
import os
import re
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
TOP = "petlux_analog"
TOP_SCHEMATIC = os.path.join(ROOT, "cells", f"{TOP}.spice")
OUT = os.path.join(ROOT, "build", "layout", f"{TOP}_wiring.spice")

# The core's nets go into their own subcircuit, so that the model's block decks can load the core
# with the same wiring as the analog top does.
CORE_NETS = ("IPD", "NB", "PD", "RST")
OTHER_NETS = ("IBIAS", "PULSE", "RANGE")
SUPPLIES = ("VDD", "VSS")


def read_netlist(path):
    """(subcircuit name, its ports, {net: total wiring capacitance in F})."""
    if not os.path.isfile(path):
        sys.exit(f"missing {os.path.relpath(path, ROOT)}: run signoff extract on the cell first")
    name, ports, total = None, None, defaultdict(float)
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0][0] in "cC" and len(words) >= 4:
            value = float(re.sub(r"[fF]$", "e-15", words[3]))
            # ngspice names are case-blind, and Magic writes inner nets in lower case
            for net in words[1:3]:
                total[net.lower()] += value
    if name is None:
        sys.exit(f"{path} holds no subcircuit")
    return name, ports, total


def read_top():
    """The top's own lines and, for each instance, its cell and the top net on each port."""
    body, instances, inside = [], [], False
    for line in open(TOP_SCHEMATIC):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            header = line.rstrip()
            continue
        if words and words[0].lower() == ".ends":
            break
        if inside and words and words[0][0] in "xX":
            instances.append((words[-1], words[1:-1]))
        if inside:
            body.append(line.rstrip())
    return header, body, instances


header, body, instances = read_top()
_, top_ports, top_total = read_netlist(os.path.join(EXTRACTED, f"{TOP}.spice"))

# what the blocks bring to each top net on their own
blocks = defaultdict(float)
for cell, nets in instances:
    _, ports, total = read_netlist(os.path.join(EXTRACTED, f"{cell}.spice"))
    if len(ports) != len(nets):
        sys.exit(f"{cell}: {len(ports)} ports extracted, {len(nets)} in the top schematic")
    for port, net in zip(ports, nets):
        blocks[net.lower()] += total.get(port.lower(), 0.0)

wiring = {}
for net in CORE_NETS + OTHER_NETS:
    if net.lower() not in top_total:
        sys.exit(f"net {net} is not in the top's extraction")
    wiring[net] = top_total[net.lower()] - blocks[net.lower()]
    print(f"top wiring on {net}: {wiring[net] * 1e15:.3f} fF ({top_total[net.lower()] * 1e15:.3f} fF in all, "
          f"{blocks[net.lower()] * 1e15:.3f} fF inside the blocks)")

lines = ["* Petlux analog top with the wiring of the drawn top level",
         f"* Written by layout/top_wiring.py from the extraction of build/layout/{TOP}.gds, less what the",
         "* blocks' own extractions hold on the same nets. Coupling to other nets is taken to VSS.",
         "",
         ".subckt petlux_wiring " + " ".join(CORE_NETS) + " VSS"]
for net in CORE_NETS:
    # A net whose wiring shields a block's own metal can come out a little negative.
    lines.append(f"cw{net.lower()} {net} VSS {max(wiring[net], 0.0) * 1e15:.4g}f")
lines += [".ends petlux_wiring", "", header, *body,
          "xwiring " + " ".join(CORE_NETS) + " VSS petlux_wiring"]
for net in OTHER_NETS:
    lines.append(f"cw{net.lower()} {net} VSS {max(wiring[net], 0.0) * 1e15:.4g}f")
lines += [f".ends {TOP}", ""]

with open(OUT, "w") as out:
    out.write("\n".join(lines))
print(f"wrote {OUT}")
