# Petlux hard macro (sky130A): the analog part and the routed window logic, joined, into build/layout/petlux.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import petlux_core as core  # noqa: E402
from petlux_core import box, snap, spread, square, via1, via2, via3  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
LOGIC_GDS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "petlux_ctrl", "base", "6_final.gds")

METALS = {"met2": 69, "met3": 70, "met4": 71}
SUBSTRATE_CUT = (81, 53)
NPC_HALF_SPACE = 135  # nm, half of npc.2's 0.27 um

CHANNEL = 6.0  # logic die to analog part, so that no logic wire comes within 5 um of it
RING_GAP = 0.3  # analog part to its tap ring, beyond the analog part's own 0.3 um margin
EDGE = 0.0  # ring's implant to the macro's edge
WIRE = 0.3
SUPPLY = 0.6
LOGIC_PINS = ["clk", "wsel[0]", "wsel[1]", "ovf", "ready"] + [f"count[{n}]" for n in range(16)]

top = core.begin("petlux")
layout = core.layout
for path in (os.path.join(BUILD, "petlux_analog.gds"), LOGIC_GDS):
    if not os.path.isfile(path):
        raise SystemExit(f"missing {os.path.relpath(path, ROOT)}")
    layout.read(path)
analog = layout.cell("petlux_analog")
logic = layout.cell("petlux_ctrl")


def pins(cell):
    """Each labelled pin of a cell: name -> (metal, pin box in um)."""
    found = {}
    for metal, number in METALS.items():
        shapes = [s.dbbox() for s in cell.shapes(layout.layer(number, 16)).each()]
        for text in cell.shapes(layout.layer(number, 5)).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.text.x / 1000, text.text.y / 1000)
            hits = [b for b in shapes if b.contains(point)]
            if len(hits) != 1:
                raise SystemExit(f"{cell.name}: label {text.text.string} lies on {len(hits)} pin shapes")
            found[text.text.string] = (metal, hits[0])
    return found


def pin(metal, name, b):
    """A port of the macro: metal, its pin shape and its label, all in the top cell."""
    box(metal, b.left, b.bottom, b.right, b.top)
    number = METALS[metal]
    top.shapes(layout.layer(number, 16)).insert(b)
    top.shapes(layout.layer(number, 5)).insert(db.DText(name, b.center().x, b.center().y))


def met3_line(points, width=WIRE):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box("met3", min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def tap_bar(x1, y1, x2, y2, contacts=None, gap=None):
    """A p-tap strip up to met1, with contacts all along or over the span given. A vertical strip
    may leave a gap in its li and met1, where only the tap runs on."""
    box("tap", x1, y1, x2, y2)
    box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    across, along = (x2 - x1, y2 - y1)
    if along >= across:
        cx = (x1 + x2) / 2
        low, high = contacts or (y1, y2)
        pieces = [(y1, y2, low, high)]
        if gap:
            pieces = [(y1, gap[0], low, gap[0]), (gap[1], y2, gap[1], high)]
        for start, end, first, last in pieces:
            for c in spread(last - first, 0.17, 0.34, 0.12):
                square("licon", cx, first + c, 0.085)
            box("li", cx - 0.165, start, cx + 0.165, end)
            for c in spread(last - first - 0.08, 0.17, 0.38, 0.0):
                square("mcon", cx, first + 0.04 + c, 0.085)
            box("met1", cx - 0.24, start, cx + 0.24, end)
    else:
        cy = (y1 + y2) / 2
        for c in spread(across, 0.17, 0.34, 0.12):
            square("licon", x1 + c, cy, 0.085)
        box("li", x1 + 0.04, cy - 0.165, x2 - 0.04, cy + 0.165)
        for c in spread(across - 0.08, 0.17, 0.38, 0.0):
            square("mcon", x1 + 0.04 + c, cy, 0.085)
        box("met1", x1, cy - 0.24, x2, cy + 0.24)


# placement: the logic at the origin, the analog part above it at the left edge, leaving room
# for its tap ring
analog_pins = pins(analog)
logic_pins = pins(logic)
die = logic.dbbox()
analog_box = analog.dbbox()
x_analog = snap(EDGE + 0.125 + 0.41 + RING_GAP + 0.025)
y_analog = snap(die.top + CHANNEL)
top.insert(db.DCellInstArray(logic.cell_index(), db.DTrans(0, 0)))
top.insert(db.DCellInstArray(analog.cell_index(), db.DTrans(x_analog, y_analog)))


def analog_pin(name):
    return analog_pins[name][1].moved(db.DVector(x_analog, y_analog))


# tap ring around the analog part, tied to VSS
# The analog part's top edge is the core's VSS rail, whose p-implant needs 0.38 um more from the
# ring's (psdm.1) than the other edges give.
inner = analog_box.moved(db.DVector(x_analog, y_analog)).enlarged(RING_GAP, RING_GAP)
inner = db.DBox(inner.left, inner.bottom, inner.right, snap(inner.top + 0.3))
ring = 0.41
if inner.left - ring - 0.125 < EDGE:
    raise SystemExit("no room for the tap ring left of the analog part")
tap_bar(inner.left - ring, inner.bottom - ring, inner.right + ring, inner.bottom)
tap_bar(inner.left - ring, inner.top, inner.right + ring, inner.top + ring)
# The side bars run the ring's full height, with their contacts clear of the corners that the
# top and bottom bars already contact.
# The left bar runs under the IPD stub as bare tap, so that the stub couples to no ring metal.
sides = (inner.bottom + 0.2, inner.top - 0.2)
ipd = analog_pin("IPD")
tap_bar(inner.left - ring, inner.bottom - ring, inner.left, inner.top + ring, sides,
        gap=(snap(ipd.bottom - 0.8), snap(ipd.top + 0.8)))
tap_bar(inner.right, inner.bottom - ring, inner.right + ring, inner.top + ring, sides)
outline = db.DBox(0, 0, die.right, snap(inner.top + ring + 0.125 + EDGE))

# supply straps: the logic's met4 pair, the height of the macro
straps = {}
for net in ("VDD", "VSS"):
    metal, b = logic_pins[net]
    if metal != "met4":
        raise SystemExit(f"the logic's {net} pin is on {metal}, not met4")
    if b.left < inner.right + ring + 1.0:
        raise SystemExit(f"the logic's {net} strap runs under the analog part")
    straps[net] = db.DBox(b.left, 0, b.right, outline.top)
    pin("met4", net, straps[net])

# tracks in the channel, upwards from the logic's top edge
# RANGE runs above PD, because its met2 must pass the logic's pd pin to reach its own.
y_pd = snap(die.top + 1.2)
y_range = snap(die.top + 1.9)
y_pulse = snap(die.top + 2.6)
y_ibias = snap(die.top + 3.6)
y_vdd, y_vss = y_pulse, y_ibias


def via_stack(x, y, count=2):
    """met3 down to met4 strap: a row of via3."""
    for n in range(count):
        via3(x + (n - (count - 1) / 2) * 0.5, y)


# PULSE: the buffer's output down and across to the logic's pin, and left to the macro's pin
pulse = analog_pin("PULSE")
logic_pulse = logic_pins["pulse"][1]
x = pulse.center().x
box("met2", logic_pulse.left, logic_pulse.bottom, logic_pulse.right, die.top + 0.74)
via2(logic_pulse.center().x, die.top + 0.6)
met3_line([(x, pulse.bottom), (x, die.top + 0.6), (logic_pulse.center().x, die.top + 0.6)])
met3_line([(x, y_pulse), (WIRE / 2, y_pulse)])
pin("met3", "PULSE", db.DBox(0, y_pulse - WIRE / 2, 0.6, y_pulse + WIRE / 2))

# PD: from the macro's pin on met2 to the logic's pin and up to the analog part's. Past the
# logic's pin it goes on met3, clear of the stub up to RANGE's track.
pd = analog_pin("PD")
logic_pd = logic_pins["pd"][1]
logic_range = logic_pins["range"][1]
x_pd = logic_pd.center().x
box("met2", 0, y_pd - WIRE / 2, logic_pd.right, y_pd + WIRE / 2)
box("met2", logic_pd.left, logic_pd.bottom, logic_pd.right, y_pd + WIRE / 2)
via2(x_pd, y_pd)
met3_line([(pd.center().x, pd.bottom), (pd.center().x, y_pd), (x_pd, y_pd)])
# the run along y_pd as tall as the via's pad, which leaves no notch between pad and corner
box("met3", min(pd.center().x, x_pd) - WIRE / 2, y_pd - 0.165, max(pd.center().x, x_pd) + 0.165, y_pd + 0.165)
pin("met2", "PD", db.DBox(0, y_pd - WIRE / 2, 0.6, y_pd + WIRE / 2))

# RANGE: from the macro's pin beside PD's to the logic's pin and up to the analog part's
rng = analog_pin("RANGE")
x_range = rng.center().x
if x_range < max(logic_pins["pulse"][1].right, pulse.center().x) + 0.6:
    raise SystemExit("the analog part's RANGE pin would cross PULSE's wire")
box("met2", 0, y_range - WIRE / 2, max(logic_range.right, x_range + 0.185), y_range + WIRE / 2)
box("met2", logic_range.left, logic_range.bottom, logic_range.right, y_range + WIRE / 2)
via2(x_range, y_range)
met3_line([(x_range, rng.bottom), (x_range, y_range)])
pin("met2", "RANGE", db.DBox(0, y_range - WIRE / 2, 0.6, y_range + WIRE / 2))

# IBIAS: down from the bias and left to the macro's edge
ibias = analog_pin("IBIAS")
x = ibias.center().x
met3_line([(x, ibias.bottom), (x, y_ibias), (WIRE / 2, y_ibias)])
pin("met3", "IBIAS", db.DBox(0, y_ibias - WIRE / 2, 0.6, y_ibias + WIRE / 2))

# the analog part's supplies reach the straps through the channel, joined to the logic's only
# at the straps
for net, y in (("VDD", y_vdd), ("VSS", y_vss)):
    b = analog_pin(net)
    x = b.center().x
    box("met3", b.left, y - SUPPLY / 2, b.right, b.bottom)
    strap = straps[net]
    box("met3", b.left, y - SUPPLY / 2, strap.right, y + SUPPLY / 2)
    via_stack(strap.center().x, y)

# the ring to the VSS strap on met1, up through a via stack
y_tie = snap(inner.bottom + 1.0)
x_tie = straps["VSS"].center().x
box("met1", inner.right, y_tie - 0.24, x_tie + 0.3, y_tie + 0.24)
for dx in (-0.2, 0.2):
    via1(x_tie + dx, y_tie)
    via2(x_tie + dx, y_tie)
    via3(x_tie + dx, y_tie)
box("met2", x_tie - 0.4, y_tie - 0.14, x_tie + 0.4, y_tie + 0.14)
box("met3", x_tie - 0.45, y_tie - 0.17, x_tie + 0.45, y_tie + 0.17)

# IPD: the analog part's met4 stub carried out to the macro's edge
pin("met4", "IPD", db.DBox(0, ipd.bottom, ipd.right, ipd.top))

# the logic's digital pins are the macro's, on its bottom edge
for name in LOGIC_PINS:
    metal, b = logic_pins[name]
    if b.bottom > 1e-6:
        raise SystemExit(f"the logic's pin {name} is not on the bottom edge")
    pin(metal, name.upper(), b)

# The logic's taps get a substrate node of their own in extraction, so that LVS must find the
# metal from its ground to VSS.
top.shapes(layout.layer(*SUBSTRATE_CUT)).insert(die)

# Some pairs of the kit's cells, placed side by side, leave their nitride poly cut (NPC) less
# than npc.2's 0.27 um apart, a gap that the rule asks to be merged. Closing the logic's NPC by
# half that spacing fills only its gaps and notches narrower than 0.27 um.
npc = layout.layer(*core.LAYERS["npc"])
npc_logic = db.Region(logic.begin_shapes_rec(npc)).merged()
npc_gaps = npc_logic.sized(NPC_HALF_SPACE).sized(-NPC_HALF_SPACE) - npc_logic
top.shapes(npc).insert(npc_gaps)

core.shapes["boundary"].insert(db.Box(0, 0, round(outline.right * 1000), round(outline.top * 1000)))
core.finish(os.path.join(BUILD, "petlux.gds"))
