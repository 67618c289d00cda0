# Abstract view of a drawn Petlux cell, from build/layout/CELL.gds into build/layout/CELL.lef
import argparse
import os
import re
import sys

import klayout.db as db

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("--antenna", metavar="NETLIST",
                    help="flat extraction of the cell, for each signal pin's gate and diffusion area")
options = parser.parse_args()
CELL = options.cell
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", f"{CELL}.gds")
LEF = os.path.join(ROOT, "build", "layout", f"{CELL}.lef")

# routing layers: drawing, pin and label purposes
METALS = {
    "li1": ((67, 20), (67, 16), (67, 5)),
    "met1": ((68, 20), (68, 16), (68, 5)),
    "met2": ((69, 20), (69, 16), (69, 5)),
    "met3": ((70, 20), (70, 16), (70, 5)),
    "met4": ((71, 20), (71, 16), (71, 5)),
}
BOUNDARY = (235, 4)
PORTS = {
    "IPD": ("INOUT", "ANALOG"),
    "IBIAS": ("INPUT", "ANALOG"),
    "PD": ("INPUT", "SIGNAL"),
    "RANGE": ("INPUT", "SIGNAL"),
    "CLK": ("INPUT", "CLOCK"),
    "WSEL": ("INPUT", "SIGNAL"),
    "PULSE": ("OUTPUT", "SIGNAL"),
    "COUNT": ("OUTPUT", "SIGNAL"),
    "OVF": ("OUTPUT", "SIGNAL"),
    "READY": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
KEEPOUT = 0.14  # obstructions stop this far from a pin of their layer

# The chip's met5 grid stays clear of the analog part, with this margin. met5 is free elsewhere.
ANALOG = "petlux_analog"
MET5_MARGIN = 5.0


def um(value):
    return f"{value / 1000:.3f}"


def rect(b):
    return f"RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"


def port(name):
    """Direction and use of a port, a bus bit taking its bus's."""
    return PORTS.get(re.sub(r"\[\d+\]$", "", name))


def antenna_areas(path):
    """Gate and diffusion area on each net of a flat extraction, in um^2."""
    if not os.path.isfile(path):
        sys.exit(f"missing {path}")
    text = re.sub(r"\n\+", " ", open(path).read())
    gate, diffusion = {}, {}
    devices = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or "fet" not in line:
            continue
        values = dict(f.split("=", 1) for f in fields if "=" in f)
        nodes = [f for f in fields[1:] if "=" not in f]
        if len(nodes) != 5 or not {"w", "l", "ad", "as"} <= values.keys():
            sys.exit(f"{path}: unreadable device line: {line[:80]}")
        drain, gate_net, source = nodes[0], nodes[1], nodes[2]
        gate[gate_net] = gate.get(gate_net, 0.0) + float(values["w"]) * float(values["l"])
        diffusion[drain] = diffusion.get(drain, 0.0) + float(values["ad"])
        diffusion[source] = diffusion.get(source, 0.0) + float(values["as"])
        devices += 1
    if not devices:
        sys.exit(f"{path}: no transistors")
    return gate, diffusion


layout = db.Layout()
layout.read(GDS)
top = layout.cell(CELL)
if top is None:
    sys.exit(f"{GDS} has no cell {CELL}")
outline = db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox()
if outline.empty() or outline.left != 0 or outline.bottom != 0:
    sys.exit(f"{GDS}: the top cell needs a boundary with its lower-left corner at the origin")

# pins: each labelled pin shape on its metal
pins = {}
for metal, (_, pin_layer, text_layer) in METALS.items():
    shapes = db.Region(top.shapes(layout.layer(*pin_layer)))
    for text in top.shapes(layout.layer(*text_layer)).each():
        if not text.is_text():
            continue
        name = text.text.string
        if port(name) is None:
            sys.exit(f"label {name} on {metal} is no port of a Petlux cell")
        point = db.Point(text.text.x, text.text.y)
        hits = [p.bbox() for p in shapes.each() if p.bbox().contains(point)]
        if not hits:
            sys.exit(f"label {name} on {metal} has no pin shape under it")
        pins.setdefault(name, []).extend((metal, b) for b in hits)
for name in ("IPD", "IBIAS", "PD", "RANGE", "PULSE", "VDD", "VSS"):
    if name not in pins:
        sys.exit(f"no pin shape for {name}")

gate, diffusion = antenna_areas(options.antenna) if options.antenna else ({}, {})


def bit_order(name):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return (match[1], int(match[2])) if match else (name, -1)


lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {CELL}", "  CLASS BLOCK ;", f"  FOREIGN {CELL} 0 0 ;", "  ORIGIN 0 0 ;",
         f"  SIZE {um(outline.width())} BY {um(outline.height())} ;"]
for name in sorted(pins, key=bit_order):
    direction, use = port(name)
    lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    if options.antenna and use not in ("POWER", "GROUND"):
        if name not in gate and name not in diffusion:
            sys.exit(f"{name} reaches no gate or diffusion in {options.antenna}")
        if direction != "INPUT" and name not in diffusion:
            sys.exit(f"output {name} has no diffusion in {options.antenna}")
        if name in gate:
            lines.append(f"    ANTENNAGATEAREA {gate[name]:.4f} ;")
        if name in diffusion:
            lines.append(f"    ANTENNADIFFAREA {diffusion[name]:.4f} ;")
    lines.append("    PORT")
    for metal, b in pins[name]:
        lines += [f"      LAYER {metal} ;", f"        {rect(b)}"]
    lines += ["    END", f"  END {name}"]

# Each layer that the cell uses is obstructed over the whole outline, less its pins.
lines.append("  OBS")
for metal, (drawing, _, _) in METALS.items():
    if db.Region(top.begin_shapes_rec(layout.layer(*drawing))).is_empty():
        continue
    free = db.Region()
    for name in pins:
        for pin_metal, b in pins[name]:
            if pin_metal == metal:
                free.insert(b.enlarged(round(KEEPOUT * 1000), round(KEEPOUT * 1000)))
    blocked = (db.Region(outline) - free).merged()
    lines.append(f"    LAYER {metal} ;")
    for piece in blocked.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        lines.append(f"      {rect(piece.bbox())}")
analog = [inst for inst in top.each_inst() if inst.cell.name == ANALOG]
if analog:
    margin = round(MET5_MARGIN * 1000)
    keepout = analog[0].bbox().enlarged(margin, margin) & outline
    lines += ["    LAYER met5 ;", f"      {rect(keepout)}"]
lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]

with open(LEF, "w") as out:
    out.write("\n".join(lines))
print(f"wrote {LEF}: {um(outline.width())} x {um(outline.height())} um, "
      f"{sum(map(len, pins.values()))} pin shapes")
