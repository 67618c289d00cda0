# Petlux analog top level (sky130A): the core, bias and output buffer as cells, joined, into build/layout/petlux_analog.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import petlux_core as core  # noqa: E402
from petlux_core import box, snap, square, via1, via2  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
BLOCKS = ("petlux_core", "petlux_bias", "petlux_obuf")

PINS = {"met3": (70, 16), "met4": (71, 16)}
PIN_TEXT = {"met3": (70, 5), "met4": (71, 5)}

GAP = 1.0  # core to the strip of bias and buffer
WELL_GAP = 1.4  # bias to buffer, for their n-wells (nwell.2a)
WIRE = 0.3  # met3 signal width
STRAP = 0.8  # met3 supply straps
CLEAR = 0.45  # least distance from a landing via to another via on the same track

# core geometry, from the core's own script
core.begin("petlux_core")
core_geometry = core.draw()
tracks = core_geometry["tracks"]

top = core.begin("petlux_analog")
layout = core.layout
cells = {}
for name in BLOCKS:
    layout.read(os.path.join(BUILD, f"{name}.gds"))
    cells[name] = layout.cell(name)


def extent(cell):
    return cell.dbbox()


def pad(cell, text):
    """Where a block's met2 label sits; the block puts it on the pad's centre."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(69, 20)))
    for shape in cell.shapes(layout.layer(69, 5)).each():
        if shape.is_text() and shape.text.string == text:
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            if (spot - metal).is_empty():
                return shape.text.x / 1000, shape.text.y / 1000
            raise SystemExit(f"{cell.name}: label {text} is not on met2")
    raise SystemExit(f"{cell.name} has no met2 label {text}")


def rail_y(cell, text):
    for shape in cell.shapes(layout.layer(68, 5)).each():
        if shape.is_text() and shape.text.string == text:
            return shape.text.y / 1000
    raise SystemExit(f"{cell.name} has no met1 label {text}")


def place(name, x, y):
    top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(round(x * 1000), round(y * 1000))))
    return x, y


# met3 that goes down from a core track keeps clear of the core's risers and of each other
taken = [riser[0] for riser in core_geometry["risers"]]


def landing(net, wanted, low, high):
    """A via2 spot on a core track, near wanted: (x, side). Its met2 must stand 0.01 um out of the
    0.26 um track on one side, so that side's neighbouring track must be absent there."""
    y = tracks[net][0][1]
    on_track = [px for px, _ in tracks[net]]
    spans = {}
    for other, points in tracks.items():
        spans.setdefault(round(points[0][1], 3), []).append((min(p[0] for p in points) - 0.2, max(p[0] for p in points) + 0.2))

    def free(x, side):
        row = spans.get(round(y + side * core.TRACK_PITCH, 3), [])
        return all(x + 0.185 + 0.14 <= left or x - 0.185 - 0.14 >= right for left, right in row)

    lo, hi = min(on_track), max(on_track)
    best = None
    for step in range(int((hi - lo) / 0.05) + 1):
        x = snap(lo + step * 0.05)
        if not low <= x <= high or any(abs(x - t) < CLEAR for t in on_track) \
                or any(abs(x - t) < core.RISER_PITCH for t in taken):
            continue
        for side in (1, -1):
            if free(x, side) and (best is None or abs(x - wanted) < abs(best[0] - wanted)):
                best = (x, side)
    if best is None:
        raise SystemExit(f"no free landing on the {net} track between {low} and {high}")
    taken.append(best[0])
    return best


def track_via(net, x, side):
    """via2 onto a core track, its met2 flush with the track on the side away from side."""
    y = tracks[net][0][1]
    square("via2", x, y + side * 0.01, 0.1)
    box("met2", x - 0.185, y - side * 0.13, x + 0.185, y + side * 0.15)
    square("met3", x, y + side * 0.01, 0.165)
    return y


def met3_line(points):
    """A met3 wire through the given corners, WIRE wide."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box("met3", min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2, max(x1, x2) + WIRE / 2, max(y1, y2) + WIRE / 2)


def pin(layer, name, x1, y1, x2, y2):
    """A port: metal, its pin shape and its label, all in the top cell."""
    box(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(*PINS[layer])).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(*PIN_TEXT[layer])).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# placement
core_box = extent(cells["petlux_core"])
bias_box = extent(cells["petlux_bias"])
obuf_box = extent(cells["petlux_obuf"])
place("petlux_core", 0, 0)
# The timing capacitor hangs below the core's right end, so the strip goes under the rows beside it.
ctime = [polygon.bbox().to_dtype(0.001) for polygon in db.Region(
    cells["petlux_core"].begin_shapes_rec(layout.layer(*core.LAYERS["capm"]))).each()
    if polygon.bbox().top < core_geometry["y_vss"] * 1000]
assert len(ctime) == 1, "the timing capacitor is not under the core's VSS rail"
ctime = ctime[0]
beside = db.Region()
for layer in set(core.LAYERS) - {"boundary"}:
    beside += db.Region(cells["petlux_core"].begin_shapes_rec(layout.layer(*core.LAYERS[layer])))
beside &= db.Region(db.DBox(core_box.left, core_box.bottom, ctime.left - 1.0, core_box.top).to_itype(0.001))
strip_top = snap(beside.bbox().bottom / 1000 - GAP)

# The bias sits under the footer, so NB drops straight from its track to the bias.
nb_pad = pad(cells["petlux_bias"], "NB")
x_nb, nb_side = landing("NB", (min(p[0] for p in tracks["NB"]) + max(p[0] for p in tracks["NB"])) / 2, -1e9, 1e9)
bias_at = place("petlux_bias", snap(x_nb - nb_pad[0]), snap(strip_top - bias_box.top))
obuf_at = place("petlux_obuf", snap(bias_at[0] + bias_box.right + WELL_GAP - obuf_box.left), snap(strip_top - obuf_box.top))


def at(origin, point):
    return snap(origin[0] + point[0]), snap(origin[1] + point[1])


bias_nb = at(bias_at, nb_pad)
bias_pd = at(bias_at, pad(cells["petlux_bias"], "PD"))
bias_ibias = at(bias_at, pad(cells["petlux_bias"], "IBIAS"))
obuf_in = at(obuf_at, pad(cells["petlux_obuf"], "IN"))
obuf_pd = at(obuf_at, pad(cells["petlux_obuf"], "PD"))
obuf_out = at(obuf_at, pad(cells["petlux_obuf"], "OUT"))
strip_bottom = min(bias_at[1] + bias_box.bottom, obuf_at[1] + obuf_box.bottom)
strip_right = obuf_at[0] + obuf_box.right

# The timing resistor runs under the core's right half. RST comes down left of it, so no
# switching wire crosses the one-shot's RC node.
resistor_left = core_box.right
for polygon in db.Region(cells["petlux_core"].begin_shapes_rec(layout.layer(*core.LAYERS["polyres"]))).each():
    resistor_left = min(resistor_left, polygon.bbox().left / 1000 - 2.5)

# NB, bias to footer
nb_track_y = track_via("NB", x_nb, nb_side)
via2(*bias_nb)
met3_line([(x_nb, nb_track_y), bias_nb])

# RST, core to buffer, down left of the timing resistor and jogging over to the buffer's input
y_jog = snap(strip_top + GAP / 2)
x_rst, side = landing("RST", obuf_in[0], bias_nb[0] + 1.0, resistor_left)
rst_track_y = track_via("RST", x_rst, side)
via2(*obuf_in)
met3_line([(x_rst, rst_track_y), (x_rst, y_jog), (obuf_in[0], y_jog), obuf_in])

# PD, from its pin up to the core's track, with a met2 bus across the strip to the bias and
# buffer. The PD track has a free side only where the track above it is broken, which puts the
# wire over the timing resistor; PD is static there.
y_bus = snap(strip_top + GAP / 2)
jog = (min(x_rst, obuf_in[0]) - 0.6, max(x_rst, obuf_in[0]) + 0.6)
x_pd, side = landing("PD", strip_right + 1.0, -1e9, 1e9)
assert not jog[0] < x_pd < jog[1], "PD would cross RST's jog"
pd_track_y = track_via("PD", x_pd, side)
via2(x_pd, y_bus)
for x, y in (bias_pd, obuf_pd):
    box("met2", x - 0.15, y, x + 0.15, y_bus)
box("met2", min(bias_pd[0], x_pd) - 0.15, y_bus - 0.15, max(obuf_pd[0], x_pd) + 0.15, y_bus + 0.15)

# RANGE, from its track in the packet band straight down through the rows to its pin beside
# PD's. The track may be stretched to reach a spot where a neighbouring track leaves room.
ctime_left = ctime.left - 0.14 - core.RISER_PITCH
track_rows = core.spans_by_row(tracks)
x_range = None
for step in range(int((ctime_left - x_pd) / 0.05) + 1):
    x = snap(x_pd + core.RISER_PITCH + step * 0.05)
    if x > ctime_left or jog[0] < x < jog[1] or any(abs(x - t) < core.RISER_PITCH for t in taken):
        continue
    range_side = core.landing_side(track_rows, tracks["RANGE"], "RANGE", x)
    if range_side is not None:
        x_range = x
        break
if x_range is None:
    raise SystemExit("no free landing on the RANGE track right of PD")
taken.append(x_range)
range_track_y = track_via("RANGE", x_range, range_side)
range_xs = [p[0] for p in tracks["RANGE"]]
box("met2", min(range_xs + [x_range]) - 0.2, range_track_y - 0.13, max(range_xs + [x_range]) + 0.2, range_track_y + 0.13)

# supply straps right of everything, rails extended to them
right = max(core_box.right, strip_right)
x_vdd = snap(right + 1.0 + STRAP / 2)
x_vss = snap(x_vdd + STRAP + 0.6)
y_macro_bottom = snap(strip_bottom - 2.2)
y_spine = snap(strip_bottom - 0.8)
y_vdd_core = core_geometry["y_vdd"]
y_vss_core = core_geometry["y_vss"]
box("met3", x_vdd - STRAP / 2, y_macro_bottom, x_vdd + STRAP / 2, y_vdd_core + 0.3)
box("met3", x_vss - STRAP / 2, y_macro_bottom, x_vss + STRAP / 2, y_vss_core + 0.3)


def stack(x, y, count=2):
    """via1 and via2 side by side from a met1 rail up to a strap."""
    for n in range(count):
        dx = (n - (count - 1) / 2) * 0.4
        via1(x + dx, y)
        via2(x + dx, y)
    box("met2", x - 0.2 * count, y - 0.14, x + 0.2 * count, y + 0.14)


box("met1", core_geometry["vdd"][1] - 0.5, y_vdd_core - 0.24, x_vdd + STRAP / 2, y_vdd_core + 0.24)
stack(x_vdd, y_vdd_core)
box("met1", core_geometry["vss"][1] - 0.5, y_vss_core - 0.24, x_vss + STRAP / 2, y_vss_core + 0.24)
stack(x_vss, y_vss_core)

# strip rails: VDD along the blocks' tops on met1, VSS down to a met2 spine under the strip
strip_vdd = [snap(origin[1] + rail_y(cells[name], "VDD")) for name, origin in (("petlux_bias", bias_at), ("petlux_obuf", obuf_at))]
assert abs(strip_vdd[0] - strip_vdd[1]) < 1e-6, "the blocks' VDD rails are not level"
box("met1", bias_at[0] + bias_box.left, strip_vdd[0] - 0.24, x_vdd + STRAP / 2, strip_vdd[0] + 0.24)
stack(x_vdd, strip_vdd[0])
box("met2", bias_at[0] + bias_box.left, y_spine - 0.2, x_vss + STRAP / 2, y_spine + 0.2)
via2(x_vss, y_spine)
pins_x = (bias_ibias[0], obuf_out[0], x_pd, x_range)
for name, origin, cell_box in (("petlux_bias", bias_at, bias_box), ("petlux_obuf", obuf_at, obuf_box)):
    y_rail = snap(origin[1] + rail_y(cells[name], "VSS"))
    left, width = origin[0] + cell_box.left, cell_box.width()
    for x in core.spread(width, 0.3, 2.0, 0.5):
        x = snap(left + x)
        if all(abs(x - p) > 1.0 for p in pins_x):
            via1(x, y_rail)
            box("met2", x - 0.15, y_spine, x + 0.15, y_rail)

# pins on the bottom edge
for name, (x, y) in (("IBIAS", bias_ibias), ("PULSE", obuf_out)):
    via2(x, y)
    met3_line([(x, y), (x, y_macro_bottom + WIRE / 2)])
    pin("met3", name, x - WIRE / 2, y_macro_bottom, x + WIRE / 2, y_macro_bottom + 0.6)
met3_line([(x_pd, pd_track_y), (x_pd, y_macro_bottom + WIRE / 2)])
pin("met3", "PD", x_pd - WIRE / 2, y_macro_bottom, x_pd + WIRE / 2, y_macro_bottom + 0.6)
met3_line([(x_range, range_track_y), (x_range, y_macro_bottom + WIRE / 2)])
pin("met3", "RANGE", x_range - WIRE / 2, y_macro_bottom, x_range + WIRE / 2, y_macro_bottom + 0.6)
pin("met3", "VDD", x_vdd - STRAP / 2, y_macro_bottom, x_vdd + STRAP / 2, y_macro_bottom + STRAP)
pin("met3", "VSS", x_vss - STRAP / 2, y_macro_bottom, x_vss + STRAP / 2, y_macro_bottom + STRAP)

# IPD on met4 at the left edge, straight onto the integration capacitor's top plate, so the top
# level adds almost nothing to the integration node
plate = core_geometry["cint"]
x_edge = snap(min(core_box.left, bias_at[0] + bias_box.left) - 0.3)
y_ipd = snap(plate.center().y)
pin("met4", "IPD", x_edge, y_ipd - 0.5, snap(plate.left + 0.5), y_ipd + 0.5)

# Everything moves so that the macro's lower-left corner is the origin, as its LEF has it.
everything = db.Region()
for region in core.shapes.values():
    everything += region
everything += db.Region(top.begin_shapes_rec(layout.layer(*core.LAYERS["boundary"])))
frame = everything.bbox()
shift = db.Trans(-frame.left, -frame.bottom)
for name in core.shapes:
    core.shapes[name].transform(shift)
for instance in top.each_inst():
    instance.transform(shift)
for layer in (PINS["met3"], PINS["met4"], PIN_TEXT["met3"], PIN_TEXT["met4"]):
    top.shapes(layout.layer(*layer)).transform(shift)
core.shapes["boundary"].insert(frame.transformed(shift))

core.finish(os.path.join(BUILD, "petlux_analog.gds"))
