# Petlux converter core layout (sky130A), drawn from the device table below into build/layout/petlux_core.gds
import os

import klayout.db as db

# device sizes, as in cells/petlux_integ.spice, petlux_det.spice and petlux_oneshot.spice
# name: (type, W, L, fingers) in um, W over all fingers
DEVICES = {
    "xswitch": ("pfet", 4, 0.25, 2),
    "xdummy": ("pfet", 1.7, 0.25, 1),
    "xdrvp": ("pfet", 1.26, 0.25, 1),
    "xdrvn": ("nfet", 0.42, 0.15, 1),
    "xinput": ("pfet_lvt", 10, 0.5, 4),
    "xheader": ("pfet", 4, 0.35, 2),
    "xfooter": ("nfet", 3, 1, 3),
    "xclear": ("nfet", 1, 0.15, 1),
    "xhold": ("nfet", 0.42, 0.15, 1),
    "xsqp": ("pfet", 0.42, 0.5, 1),
    "xsqn": ("nfet", 1, 0.15, 1),
    "xnorpa": ("pfet", 1.5, 0.25, 1),
    "xnorpb": ("pfet", 1.5, 0.25, 1),
    "xnorna": ("nfet", 0.42, 0.15, 1),
    "xnornb": ("nfet", 0.42, 0.15, 1),
    "xsetpa": ("pfet", 1.5, 0.25, 1),
    "xsetpb": ("pfet", 1.5, 0.25, 1),
    "xsetna": ("nfet", 1, 0.15, 1),
    "xsetnb": ("nfet", 1, 0.15, 1),
    "xqpc": ("pfet", 6, 0.25, 2),
    "xqpb": ("pfet", 4, 0.25, 2),
    "xqpa": ("pfet", 4, 0.25, 2),
    "xqna": ("nfet", 0.84, 0.15, 2),
    "xqnb": ("nfet", 0.84, 0.15, 2),
    "xqnc": ("nfet", 0.42, 0.15, 1),
    "xrestore": ("pfet", 2, 0.25, 1),
    "xdischarge": ("nfet", 2, 0.15, 1),
    "xdonep": ("pfet", 1.5, 0.25, 1),
    "xdonen": ("nfet", 0.42, 0.15, 1),
    "xbufap": ("pfet", 1.5, 0.25, 1),
    "xbufan": ("nfet", 0.42, 0.15, 1),
    "xbufbp": ("pfet", 3, 0.25, 1),
    "xbufbn": ("nfet", 1, 0.15, 1),
    "xrstpa": ("pfet", 4.5, 0.25, 2),
    "xrstpb": ("pfet", 4.5, 0.25, 2),
    "xrstna": ("nfet", 1, 0.15, 2),
    "xrstnb": ("nfet", 1, 0.15, 2),
}
MIMS = {"xcint": (3.75, 3.75), "xctime": (4.9, 4.9)}  # cap_mim_m3_1 W, L
RESISTORS = {"xrtime": (0.35, 17)}  # res_high_po W, L

GATES = {
    "xswitch": "RSTB", "xdummy": "RSTD", "xdrvp": "RSTB", "xdrvn": "RSTB",
    "xinput": "IPD", "xheader": "PD", "xfooter": "NB", "xclear": "RST", "xhold": "PD",
    "xsqp": "X", "xsqn": "X", "xnorpa": "XB", "xnorpb": "PD", "xnorna": "XB", "xnornb": "PD",
    "xsetpa": "TRIG", "xsetpb": "Q", "xsetna": "TRIG", "xsetnb": "Q",
    "xqpc": "PD", "xqpb": "DONE", "xqpa": "SETB", "xqna": "SETB", "xqnb": "DONE", "xqnc": "PD",
    "xrestore": "Q", "xdischarge": "Q", "xdonep": "D", "xdonen": "D",
    "xbufap": "Q", "xbufan": "Q", "xbufbp": "QB", "xbufbn": "QB",
    "xrstpa": "Q", "xrstpb": "PD", "xrstna": "Q", "xrstnb": "PD",
}

# placement, left to right: PMOS strips over NMOS strips, written as source, gate, drain, gate, ...
# A '-' is a shared diffusion with no contact. Folded stacks contact their inner node and join
# its copies above the row, so that the fingers merge in LVS. Leading gates of equal net in the first PMOS and
# first NMOS strip of a column share one poly line.
COLUMNS = [
    # integration node
    (["VDD xdrvp RSTD"], ["VSS xdrvn RSTD"]),
    (["VDD xswitch IPD xswitch VDD"], []),
    (["IPD xdummy IPD"], []),
    # detector
    (["HEAD xinput X xinput HEAD xinput X xinput HEAD"], ["VSS xfooter X xfooter VSS xfooter X xclear VSS"]),
    (["HEAD xheader VDD xheader HEAD"], ["X xhold VSS"]),
    (["VDD xsqp XB"], ["VSS xsqn XB"]),
    (["VDD xnorpa - xnorpb TRIG"], ["VSS xnorna TRIG xnornb VSS"]),
    # one-shot
    ([], ["VSS xdischarge RBOT"]),
    (["VDD xrstpa RSTBP xrstpb RSTB xrstpb RSTBP xrstpa VDD"], ["VSS xrstna RSTB xrstnb VSS xrstnb RSTB xrstna VSS"]),
    (["VDD xsetpa - xsetpb SETB"], ["VSS xsetna SETB xsetnb VSS"]),
    (["Q xqpa QP xqpb QPD xqpb QP xqpa Q"], ["VSS xqna Q xqnb VSS xqnb Q xqna VSS"]),
    (["QPD xqpc VDD xqpc QPD"], ["Q xqnc VSS"]),
    (["VDD xbufap QB"], ["VSS xbufan QB"]),
    (["VDD xbufbp RST"], ["VSS xbufbn RST"]),
    (["VDD xrestore D"], []),
    (["VDD xdonep DONE"], ["VSS xdonen DONE"]),
]

# met2 tracks between the rows, top to bottom; nets on one track must not overlap
# The top track under the reset switch and its dummy is a VSS shield between their IPD drains
# and the RSTB and RSTD tracks.
CHANNEL = [["VSS", "X", "TRIG", "QB"], ["RSTB", "DONE"], ["RSTD", "PD"], ["RST"], ["Q"], ["NB", "XB", "SETB", "D"]]
# met2 tracks above the PMOS row, bottom to top
OUTER = [["IPD", "RSTBP", "QP"], ["HEAD", "QPD"]]
OUTER_GATES = {"IPD"}

LABELS = {"IPD": "IPD", "NB": "NB", "PD": "PD", "RST": "RST", "RSTB": "RSTB", "TRIG": "TRIG",
          "X": "xdet_x", "Q": "Q"}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

GRID = 0.005
TRACK_PITCH = 0.4
COLUMN_GAP = 0.45
LVT_GAP = 0.65  # lvtn keeps 0.415 um from the gates of other transistors (lvtn.3b)

# drawing canvas: the cell that the primitives below draw into
layout = None
top = None
shapes = {}


def begin(name):
    """Start a new layout whose top cell is name; the primitives draw into it."""
    global layout, top, shapes
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    shapes = {layer: db.Region() for layer in LAYERS}
    return top


def finish(path):
    """Merge each layer, draw the boundary around everything and write the GDS."""
    everything = db.Region()
    for region in shapes.values():
        everything += region
    frame = everything.bbox()
    shapes["boundary"].insert(frame)
    for name, region in shapes.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}: {frame.width() / 1000:.2f} x {frame.height() / 1000:.2f} um")
    return frame


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(*(round(v * 1000) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))))


def square(layer, x, y, half_x, half_y=None):
    box(layer, x - half_x, y - (half_x if half_y is None else half_y), x + half_x, y + (half_x if half_y is None else half_y))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, round(x * 1000), round(y * 1000)))


def spread(length, size, pitch, margin):
    """Centres of as many cuts as fit in length, measured from its start."""
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
    first = snap((length - (count - 1) * pitch) / 2)
    return [first + n * pitch for n in range(count)]


# contacts and vias
def via1(x, y):
    square("via1", x, y, 0.075)
    square("met1", x, y, 0.13, 0.16)
    square("met2", x, y, 0.16, 0.13)


def via2(x, y):
    square("via2", x, y, 0.1)
    square("met2", x, y, 0.185, 0.14)
    square("met3", x, y, 0.165)


def via3(x, y):
    square("via3", x, y, 0.1)
    square("met3", x, y, 0.19, 0.16)
    square("met4", x, y, 0.165)


def poly_contact(x, y, half_width):
    square("poly", x, y, max(0.135, half_width), 0.165)
    square("licon", x, y, 0.085)
    square("li", x, y, 0.085, 0.17)
    square("mcon", x, y, 0.085)
    via1(x, y)


def node_contacts(x, y1, y2):
    """Contacts down a source or drain between y1 and y2: licon, li, mcon and met1."""
    ys = [y1 + c for c in spread(y2 - y1, 0.17, 0.34, 0.06)]
    for y in ys:
        square("licon", x, y, 0.085)
    box("li", x - 0.085, ys[0] - 0.17, x + 0.085, ys[-1] + 0.17)
    mys = [ys[0] - 0.085 + c for c in spread(ys[-1] - ys[0] + 0.17, 0.17, 0.36, 0.0)]
    for y in mys:
        square("mcon", x, y, 0.085)
    box("met1", x - 0.115, mys[0] - 0.145, x + 0.115, mys[-1] + 0.145)
    return mys[0] - 0.145, mys[-1] + 0.145


def vertical_to(x, y_from, y_to, width=0.23):
    box("met1", x - width / 2, min(y_from, y_to), x + width / 2, max(y_from, y_to))


def mim(x0, y0, w, l, extend_down=0.0):
    """cap_mim_m3_1 with capm at (x0, y0); the bottom plate reaches extend_down below it."""
    box("capm", x0, y0, x0 + w, y0 + l)
    box("met3", x0 - 0.14, y0 - 0.14 - extend_down, x0 + w + 0.14, y0 + l + 0.14)
    box("met4", x0, y0, x0 + w, y0 + l)
    for vx in spread(w, 0.2, 0.4, 0.14):
        for vy in spread(l, 0.2, 0.4, 0.14):
            square("via3", x0 + vx, y0 + vy, 0.1)


def island(x0, y0):
    """met4 down to met2 clear of a bottom plate."""
    square("met3", x0, y0, 0.3)
    via3(x0, y0)
    via2(x0, y0)


def rail(y, x1, x2, kind):
    box("tap", x1, y - 0.205, x2, y + 0.205)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    for cx in spread(x2 - x1, 0.17, 0.34, 0.12):
        square("licon", x1 + cx, y, 0.085)
    box("li", x1 + 0.04, y - 0.085 - 0.08, x2 - 0.04, y + 0.085 + 0.08)
    for cx in spread(x2 - x1 - 0.08, 0.17, 0.38, 0.0):
        square("mcon", x1 + 0.04 + cx, y, 0.085)
    box("met1", x1, y - 0.24, x2, y + 0.24)


def strip(nodes, gates, lengths, widths, y_edge, down=False, end=0.14):
    """Fingers on one diffusion at the given gate centres. nodes[i] lies left of gates[i] ('-' is
    shared diffusion with no contact), inner contacts sit midway between their gates and the end
    contacts end um beyond the outer gate edges. Each finger's width runs up from y_edge, or down.
    Returns each node as (x, net, met1 y range), or None where it has no contact."""
    assert len(nodes) == len(gates) + 1
    sign = -1 if down else 1
    edges = [(g - l / 2, g + l / 2) for g, l in zip(gates, lengths)]
    xs = [snap(edges[0][0] - end)]
    for (_, right), (left, _), net in zip(edges, edges[1:], nodes[1:]):
        assert left - right >= (0.21 if net == "-" else 0.28) - 1e-6, f"gates too close at {net}"
        xs.append(snap((right + left) / 2))
    xs.append(snap(edges[-1][1] + end))

    for g, ((left, right), width) in enumerate(zip(edges, widths)):
        x1 = xs[g] - (0 if nodes[g] == "-" else 0.145)
        x2 = xs[g + 1] + (0 if nodes[g + 1] == "-" else 0.145)
        box("diff", x1, y_edge, x2, y_edge + sign * width)
        box("poly", left, y_edge - sign * 0.13, right, y_edge + sign * (width + 0.13))

    contacts = []
    for n, (x, net) in enumerate(zip(xs, nodes)):
        if net == "-":
            contacts.append(None)
            continue
        width = max(widths[g] for g in (n - 1, n) if 0 <= g < len(gates))
        y1, y2 = sorted((y_edge, y_edge + sign * width))
        contacts.append((x, net, node_contacts(x, y1, y2)))
    return contacts


def draw():
    """Draw the core into the current cell; returns its tracks and rails for the level above."""
    # tracks
    def track_rows(rows, first, step):
        return {net: snap(first + step * n) for n, nets in enumerate(rows) for net in nets}

    channel_y = track_rows(CHANNEL, -0.5, -TRACK_PITCH)
    y_ntop = snap(min(channel_y.values()) - 0.5)

    def parse(text, kind):
        tokens = text.split()
        nodes, gates = tokens[0::2], tokens[1::2]
        width = None
        for name in gates:
            device, w, length, fingers = DEVICES[name]
            assert device.startswith(kind), name
            assert gates.count(name) == fingers, f"{name}: {gates.count(name)} fingers drawn, {fingers} in the table"
            finger = snap(w / fingers)
            assert abs(finger * fingers - w) < 1e-6, f"{name}: W {w} does not split into {fingers} fingers on the grid"
            assert width in (None, finger), f"{text}: fingers of unequal width"
            width = finger
        return {"nodes": nodes, "gates": gates, "w": width, "kind": kind,
                "lengths": [DEVICES[name][2] for name in gates], "nets": [GATES[name] for name in gates]}

    def runs_into_channel(net):
        return net not in ("-", "VDD", "VSS", "RBOT") and net not in {n for row in OUTER for n in row}

    def node_span(strip, net):
        """The y range that a node's met1 takes in the channel, if it goes there."""
        if strip["kind"] == "p":
            return channel_y[net] - 0.16, 0.0
        return y_ntop, channel_y[net] + 0.16

    def pad_half(length):
        return max(0.135, length / 2)

    def clearance(strip, node, gate):
        """Least distance from gate centre to a node's contact, for one strip."""
        net, gate_net, length = strip["nodes"][node], strip["nets"][gate], strip["lengths"][gate]
        need = length / 2 + 0.14
        if runs_into_channel(net) and gate_net not in OUTER_GATES:
            low, high = node_span(strip, net)
            pad = channel_y[gate_net]
            if pad + 0.17 + 0.14 > low and pad - 0.17 - 0.14 < high:
                need = max(need, 0.4)
        return need

    def pitch(strip, gate):
        """Least centre distance from gate to gate + 1 in one strip."""
        left, right = strip["lengths"][gate], strip["lengths"][gate + 1]
        between = strip["nodes"][gate + 1]
        if between == "-":
            need = (left + right) / 2 + 0.21
        else:
            need = clearance(strip, gate + 1, gate) + clearance(strip, gate + 1, gate + 1)
        if strip["nets"][gate] not in OUTER_GATES and strip["nets"][gate + 1] not in OUTER_GATES:
            need = max(need, pad_half(left) + pad_half(right) + 0.21)
        return need

    def place(strip, x0, fixed=()):
        """Gate centres of a strip whose diffusion starts at x0, keeping the first ones given."""
        gates = list(fixed) or [snap(x0 + clearance(strip, 0, 0) + 0.145)]
        while len(gates) < len(strip["gates"]):
            gates.append(snap(gates[-1] + pitch(strip, len(gates) - 1)))
        return gates

    def place_shared(top_strip, bottom_strip, count, x0):
        """Common centres of the leading gates that a PMOS and an NMOS strip share."""
        gates = [snap(x0 + max(clearance(s, 0, 0) + 0.145 for s in (top_strip, bottom_strip)))]
        while len(gates) < count:
            gates.append(snap(gates[-1] + max(pitch(s, len(gates) - 1) for s in (top_strip, bottom_strip))))
        return gates

    def draw_strip(strip, gates, y_edge, partner=None, shared=0):
        """Diffusion, poly and contacts of one strip; returns its extent and the contacts' met1."""
        kind, w = strip["kind"], strip["w"]
        y1, y2 = (y_edge, y_edge + w) if kind == "p" else (y_edge - w, y_edge)

        def room(node, gate):
            need = clearance(strip, node, gate)
            if partner and node <= shared and node < len(partner["nodes"]) and gate < len(partner["gates"]) \
                    and partner["nodes"][node] == strip["nodes"][node]:
                need = max(need, clearance(partner, node, gate))
            return need

        contacts = []
        for n, net in enumerate(strip["nodes"]):
            if net == "-":
                contacts.append(None)
            elif n == 0:
                contacts.append(snap(gates[0] - room(0, 0)))
            elif n == len(gates):
                contacts.append(snap(gates[-1] + room(n, n - 1)))
            else:
                contacts.append(snap((gates[n - 1] + room(n, n - 1) + gates[n] - room(n, n)) / 2))
        left = contacts[0] - 0.145
        right = contacts[-1] + 0.145
        box("diff", left, y1, right, y2)
        metal = [None if x is None else (x, net, node_contacts(x, y1, y2)) for x, net in zip(contacts, strip["nodes"])]
        for x, length in zip(gates, strip["lengths"]):
            box("poly", x - length / 2, y1 - 0.13, x + length / 2, y2 + 0.13)
        return left, right, y1, y2, metal

    def land(net, x, y):
        """A met1 vertical meets its track: a via, or a met1 jog to a via of the same net close by."""
        near = [px for px, py in vias.get(net, []) if py == y and abs(px - x) < 0.5]
        if near:
            box("met1", min(x, near[0]) - 0.13, y - 0.16, max(x, near[0]) + 0.13, y + 0.16)
            return
        via1(x, y)
        vias.setdefault(net, []).append((x, y))

    # rows
    vias = {}  # net: [(x, y)] where a vertical meets its met2 track
    pdiff, ndiff = [], []
    lvt_boxes = []
    channel_gates = []  # (x, L, net)
    outer_gate_bars = []
    supply_drops = {"VDD": [], "VSS": []}
    rbot_via = None
    x = 0.0
    column_extent = []

    plans = []
    for p_texts, n_texts in COLUMNS:
        p_strips = [parse(t, "p") for t in p_texts]
        n_strips = [parse(t, "n") for t in n_texts]
        shared = 0
        if p_strips and n_strips:
            for a, b in zip(p_strips[0]["nets"], n_strips[0]["nets"]):
                if a != b:
                    break
                shared += 1
        plans.append((p_strips, n_strips, shared))

    p_height = max(s["w"] for p, _, _ in plans for s in p)
    n_height = max(s["w"] for _, n, _ in plans for s in n)
    outer_y = track_rows(OUTER, p_height + 0.5, TRACK_PITCH)
    y_vdd = snap(max(outer_y.values()) + 0.75)
    y_nbottom = y_ntop - n_height
    y_vss = snap(y_nbottom - 0.6)

    previous_lvt = False
    for p_strips, n_strips, shared in plans:
        has_lvt = any(DEVICES[g][0] == "pfet_lvt" for s in p_strips for g in s["gates"])
        x += (LVT_GAP if has_lvt or previous_lvt else COLUMN_GAP) if column_extent else 0.0
        previous_lvt = has_lvt
        rights = []
        common = place_shared(p_strips[0], n_strips[0], shared, x) if shared else []
        for row, y_edge in ((p_strips, 0.0), (n_strips, y_ntop)):
            cursor = x - COLUMN_GAP
            for index, strip in enumerate(row):
                partner = None
                if index == 0 and shared:
                    partner = n_strips[0] if row is p_strips else p_strips[0]
                    gates = place(strip, x, common[:len(strip["gates"])])
                else:
                    gates = place(strip, cursor + COLUMN_GAP)
                left, right, y1, y2, metal = draw_strip(strip, gates, y_edge, partner, shared)
                cursor = right
                rights.append(right)
                (pdiff if strip["kind"] == "p" else ndiff).append((left, y1, right, y2))
                if any(DEVICES[g][0] == "pfet_lvt" for g in strip["gates"]):
                    lvt_boxes.append((left, y1, right, y2))
                # sources and drains
                for item in metal:
                    if item is None:
                        continue
                    cx, net, (m_low, m_high) = item
                    if net in ("VDD", "VSS"):
                        supply_drops[net].append((cx, m_low, m_high))
                    elif net == "RBOT":
                        rbot_via = (cx, (m_low + m_high) / 2)
                        via1(*rbot_via)
                    elif net in outer_y:
                        vertical_to(cx, m_low, outer_y[net])
                        land(net, cx, outer_y[net])
                    else:
                        y_track = channel_y[net]
                        vertical_to(cx, m_high if strip["kind"] == "n" else m_low, y_track)
                        land(net, cx, y_track)
                # gates
                for gx, net, length in zip(gates, strip["nets"], strip["lengths"]):
                    if net in OUTER_GATES:
                        outer_gate_bars.append((gx, length, y2, net))
                        continue
                    y_pad = channel_y[net]
                    if strip["kind"] == "p":
                        box("poly", gx - length / 2, y_pad, gx + length / 2, y1)
                    else:
                        box("poly", gx - length / 2, y2, gx + length / 2, y_pad)
                    channel_gates.append((gx, length, net))
        column_extent.append((x, max(rights)))
        x = max(rights)

    # gate contacts on the tracks, one per poly line
    done = set()
    for gx, length, net in channel_gates:
        key = (round(gx, 3), net)
        half = max(l / 2 for g, l, n in channel_gates if round(g, 3) == key[0] and n == net)
        if key in done:
            continue
        done.add(key)
        poly_contact(gx, channel_y[net], half)
        vias.setdefault(net, []).append((gx, channel_y[net]))

    # input gates: poly fingers joined above the strip, contacted over a drain that runs down
    bars = {}
    for gx, length, y_top, net in outer_gate_bars:
        bars.setdefault(net, []).append((gx, length, y_top))
    for net, fingers in bars.items():
        y_bar = outer_y[net]
        for gx, length, y_top in fingers:
            box("poly", gx - length / 2, y_top, gx + length / 2, y_bar)
        xs = [f[0] for f in fingers]
        box("poly", min(xs) - fingers[0][1] / 2, y_bar - 0.165, max(xs) + fingers[0][1] / 2, y_bar + 0.165)
        x_pad = snap((xs[0] + xs[1]) / 2)
        poly_contact(x_pad, y_bar, 0.135)
        square("npc", x_pad, y_bar, 0.19)
        vias.setdefault(net, []).append((x_pad, y_bar))

    rows_left = min(e[0] for e in column_extent)
    rows_right = max(e[1] for e in column_extent)

    # integration capacitor left of the rows, its top plate brought out at the IPD track
    cint_w, cint_l = MIMS["xcint"]
    ctime_w, ctime_l = MIMS["xctime"]

    y_ipd = outer_y["IPD"]
    cint_x = snap(rows_left - 0.8 - cint_w)
    cint_y = snap(y_ipd + 1.3 - cint_l)
    mim(cint_x, cint_y, cint_w, cint_l, extend_down=0.8)
    ipd_island = snap(cint_x + cint_w + 0.14 + 1.25 + 0.3)
    island(ipd_island, y_ipd)
    box("met4", cint_x + cint_w - 0.5, y_ipd - 0.3, ipd_island + 0.165, y_ipd + 0.3)
    vias["IPD"].append((ipd_island, y_ipd))

    # timing capacitor right of the rows, its top plate brought out at the D track
    y_d = channel_y["D"]
    d_island = snap(rows_right + 0.7)
    island(d_island, y_d)
    ctime_x = snap(d_island + 0.3 + 1.25 + 0.14)
    ctime_y = snap(y_vss + 0.5)
    mim(ctime_x, ctime_y, ctime_w, ctime_l, extend_down=0.85)
    box("met4", d_island - 0.165, y_d - 0.3, ctime_x + 0.5, y_d + 0.3)
    vias["D"].append((d_island, y_d))

    # VSS shield from the bottom plate strap to the end of the integration node's columns
    strap_x = cint_x + 1.0
    shield_right = next(right for (left, right), (p_texts, _) in zip(column_extent, COLUMNS) if "xdummy" in " ".join(p_texts))
    vias["VSS"] = [(strap_x, channel_y["VSS"]), (shield_right - 0.2, channel_y["VSS"])]

    # met2 tracks
    for net, points in vias.items():
        xs = [p[0] for p in points]
        ys = {p[1] for p in points}
        assert len(ys) == 1, net
        y = ys.pop()
        box("met2", min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)
    for rows in (CHANNEL, OUTER):
        for nets in rows:
            spans = sorted((min(p[0] for p in vias[n]) - 0.2, max(p[0] for p in vias[n]) + 0.2, n) for n in nets if n in vias)
            for a, b in zip(spans, spans[1:]):
                assert b[0] - a[1] >= 0.14, f"tracks of {a[2]} and {b[2]} overlap"

    # supply rails: n-tap under VDD, p-tap under VSS
    rail_left = cint_x - 0.5
    rail_right = ctime_x + ctime_w + 0.5

    vdd_left, vdd_right = rows_left - 0.3, rows_right + 0.3
    rail(y_vdd, vdd_left, vdd_right, "n")
    box("nwell", vdd_left - 0.2, -0.3, vdd_right + 0.2, y_vdd + 0.205 + 0.3)
    rail(y_vss, rail_left, rail_right, "p")
    label("met1", "VDD", (vdd_left + vdd_right) / 2, y_vdd)
    label("met1", "VSS", (rail_left + rail_right) / 2, y_vss)
    for cx, low, high in supply_drops["VDD"]:
        vertical_to(cx, low, y_vdd)
    for cx, low, high in supply_drops["VSS"]:
        vertical_to(cx, high, y_vss)

    # bottom plates to VSS
    box("met2", strap_x - 0.4, y_vss - 0.2, strap_x + 0.4, cint_y - 0.3)
    for vx in (strap_x - 0.21, strap_x + 0.21):
        via1(vx, y_vss)
        via2(vx, cint_y - 0.55)
    for vx in spread(ctime_w, 0.2, 0.6, 0.4):
        via1(ctime_x + vx, y_vss)
        via2(ctime_x + vx, y_vss)

    # implants and wells over the rows
    for rects, layer in ((pdiff, "psdm"), (ndiff, "nsdm")):
        box(layer, min(r[0] for r in rects) - 0.125, min(r[1] for r in rects) - 0.125,
            max(r[2] for r in rects) + 0.125, max(r[3] for r in rects) + 0.125)
    for left, y1, right, y2 in lvt_boxes:
        box("lvtn", left - 0.18, y1 - 0.18, right + 0.18, outer_y["IPD"] + 0.3)
    box("npc", rows_left, -0.25, rows_right, y_ntop + 0.25)

    # timing resistor below the VSS rail, from the discharge drain to the D plate
    res_w, res_l = RESISTORS["xrtime"]
    head = 2.16
    body = res_l - 0.16
    y_res = snap(y_vss - 1.35)
    res_right = d_island + head / 2
    res_left = snap(res_right - 2 * head - body)
    box("poly", res_left, y_res - res_w / 2, res_right, y_res + res_w / 2)
    box("polyres", res_left + head - 0.08, y_res - res_w / 2, res_right - head + 0.08, y_res + res_w / 2)
    box("rpm", res_left - 0.2, y_res - 0.635, res_right + 0.2, y_res + 0.635)
    box("psdm", res_left - 0.11, y_res - res_w / 2 - 0.11, res_right + 0.11, y_res + res_w / 2 + 0.11)
    box("npc", res_left - 0.095, y_res - res_w / 2 - 0.095, res_right + 0.095, y_res + res_w / 2 + 0.095)
    ends = {}
    for name, h0 in (("RBOT", res_left), ("D", res_right - head)):
        box("licon", h0 + 0.08, y_res - 0.095, h0 + head - 0.08, y_res + 0.095)
        box("li", h0, y_res - res_w / 2, h0 + head, y_res + res_w / 2)
        for cx in spread(head, 0.17, 0.36, 0.1):
            square("mcon", h0 + cx, y_res, 0.085)
        box("met1", h0 + 0.05, y_res - res_w / 2, h0 + head - 0.05, y_res + res_w / 2)
        ends[name] = snap(h0 + head / 2)
        via1(ends[name], y_res)

    # RBOT and D down to the resistor on met2
    rx, ry = rbot_via
    box("met2", rx - 0.13, y_res - 0.13, rx + 0.13, ry)
    box("met2", min(rx, ends["RBOT"]) - 0.13, y_res - 0.13, max(rx, ends["RBOT"]) + 0.13, y_res + 0.13)
    box("met2", d_island - 0.13, y_res, d_island + 0.13, y_d)
    box("met2", min(d_island, ends["D"]) - 0.13, y_res - 0.13, max(d_island, ends["D"]) + 0.13, y_res + 0.13)

    # port and probe labels
    for net, text in LABELS.items():
        xs = [p[0] for p in vias[net]]
        label("met2", text, (min(xs) + max(xs)) / 2, vias[net][0][1])

    return {"tracks": vias, "y_vdd": y_vdd, "y_vss": y_vss,
            "vdd": (vdd_left, vdd_right), "vss": (rail_left, rail_right)}


if __name__ == "__main__":
    begin("petlux_core")
    draw()
    finish(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout", "petlux_core.gds"))
