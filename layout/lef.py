# Abstract view of a drawn Petlux cell, from build/layout/CELL.gds into build/layout/CELL.lef
import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit(f"usage: {sys.argv[0]} CELL")
CELL = sys.argv[1]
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
    "PULSE": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
KEEPOUT = 0.14  # obstructions stop this far from a pin of their layer


def um(value):
    return f"{value / 1000:.3f}"


def rect(b):
    return f"RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"


layout = db.Layout()
layout.read(GDS)
top = layout.cell(CELL)
if top is None:
    sys.exit(f"{GDS} holds no cell {CELL}")
outline = db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox()
if outline.empty() or outline.left != 0 or outline.bottom != 0:
    sys.exit(f"{GDS}: the top cell needs a boundary with its lower-left corner at the origin")

# pins: each labelled pin shape on its metal
pins = {name: [] for name in PORTS}
for metal, (_, pin_layer, text_layer) in METALS.items():
    shapes = db.Region(top.shapes(layout.layer(*pin_layer)))
    for text in top.shapes(layout.layer(*text_layer)).each():
        if not text.is_text() or text.text.string not in PORTS:
            continue
        point = db.Point(text.text.x, text.text.y)
        hits = [p.bbox() for p in shapes.each() if p.bbox().contains(point)]
        if not hits:
            sys.exit(f"label {text.text.string} on {metal} has no pin shape under it")
        pins[text.text.string] += [(metal, b) for b in hits]
missing = [name for name, found in pins.items() if not found]
if missing:
    sys.exit(f"no pin shape for {', '.join(missing)}")

lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;", "  ORIGIN 0 0 ;",
         f"  SIZE {um(outline.width())} BY {um(outline.height())} ;"]
for name, (direction, use) in PORTS.items():
    lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
    for metal, b in pins[name]:
        lines += [f"      LAYER {metal} ;", f"        {rect(b)}"]
    lines += ["    END", f"  END {name}"]

# Each layer that the macro uses is obstructed over the whole outline, less its pins.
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
lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

with open(LEF, "w") as out:
    out.write("\n".join(lines))
print(f"wrote {LEF}: {um(outline.width())} x {um(outline.height())} um, {sum(map(len, pins.values()))} pin shapes")
