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
    "xclamp": ("nfet", 4, 0.5, 2),
    "xinput": ("pfet_lvt", 10, 0.5, 4),
    "xheader": ("pfet", 4, 0.35, 2),
    "xfooter": ("nfet", 3, 1, 3),
    "xclear": ("nfet", 1, 0.15, 1),
    "xhold": ("nfet", 0.42, 0.15, 1),
    "xsqp": ("pfet", 0.42, 0.5, 1),
    "xsqn": ("nfet", 1, 0.15, 1),
    "xnorpc": ("pfet", 2, 0.25, 1),
    "xnorpa": ("pfet", 1.5, 0.25, 1),
    "xnorpb": ("pfet", 1.5, 0.25, 1),
    "xnorna": ("nfet", 0.42, 0.15, 1),
    "xnornb": ("nfet", 0.42, 0.15, 1),
    "xnornc": ("nfet", 0.42, 0.15, 1),
    "xsetpa": ("pfet", 1.5, 0.25, 1),
    "xsetpb": ("pfet", 1.5, 0.25, 1),
    "xsetsnap": ("pfet", 0.42, 0.5, 1),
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
    "xdisgate": ("nfet", 2, 0.15, 1),
    "xdonep": ("pfet", 1.5, 0.25, 1),
    "xdonena": ("nfet", 0.42, 0.15, 1),
    "xdonenb": ("nfet", 0.42, 0.15, 1),
    "xdonef": ("nfet", 0.42, 0.15, 1),
    "xbufap": ("pfet", 1.5, 0.25, 1),
    "xbufan": ("nfet", 0.42, 0.15, 1),
    "xbufbp": ("pfet", 3, 0.25, 1),
    "xbufbn": ("nfet", 1, 0.15, 1),
    "xrstpa": ("pfet", 4.5, 0.25, 2),
    "xrstpb": ("pfet", 4.5, 0.25, 2),
    "xrstpr": ("pfet", 0.42, 0.25, 1),
    "xrstna": ("nfet", 1, 0.15, 2),
    "xrstnb": ("nfet", 1, 0.15, 2),
    "xrstnr": ("nfet", 2, 0.15, 2),
    # low-light range
    "xpacket": ("pfet", 0.42, 0.35, 1),
    "xkdummy": ("pfet", 0.42, 0.15, 1),
    "xprecharge": ("pfet", 0.84, 0.35, 1),
    "xcdummy": ("pfet", 0.42, 0.3, 1),
    "xpkp": ("pfet", 0.42, 0.25, 1),
    "xpkn": ("nfet", 0.42, 0.15, 1),
    "xpcp": ("pfet", 0.42, 0.25, 1),
    "xpcn": ("nfet", 0.42, 0.15, 1),
    "xrngp": ("pfet", 0.42, 0.25, 1),
    "xrngn": ("nfet", 0.42, 0.15, 1),
    "xpdip": ("pfet", 0.42, 0.25, 1),
    "xpdin": ("nfet", 0.42, 0.15, 1),
    "xr1pa": ("pfet", 0.42, 0.25, 1),
    "xr1pb": ("pfet", 0.42, 0.25, 1),
    "xr1na": ("nfet", 0.42, 0.15, 1),
    "xr1nb": ("nfet", 0.42, 0.15, 1),
    "xr1ip": ("pfet", 0.42, 0.25, 1),
    "xr1in": ("nfet", 0.42, 0.15, 1),
    "xqip": ("pfet", 0.42, 0.25, 1),
    "xqin": ("nfet", 0.42, 0.15, 1),
    "xqjp": ("pfet", 0.42, 0.25, 1),
    "xqjn": ("nfet", 0.42, 0.15, 1),
    "xpkbpa": ("pfet", 0.84, 0.25, 1),
    "xpkbpb": ("pfet", 0.84, 0.25, 1),
    "xpkbpc": ("pfet", 0.84, 0.25, 1),
    "xpkbpd": ("pfet", 0.84, 0.25, 1),
    "xpkbna": ("nfet", 1, 0.15, 1),
    "xpkbnb": ("nfet", 1, 0.15, 1),
    "xpkbnc": ("nfet", 1, 0.15, 1),
    "xpkbnd": ("nfet", 1, 0.15, 1),
    "xpcbpa": ("pfet", 1.26, 0.25, 1),
    "xpcbpb": ("pfet", 1.26, 0.25, 1),
    "xpcbpc": ("pfet", 1.26, 0.25, 1),
    "xpcbpd": ("pfet", 1.26, 0.25, 1),
    "xpcbna": ("nfet", 0.42, 0.15, 1),
    "xpcbnb": ("nfet", 1, 0.15, 1),
    "xpcbnc": ("nfet", 1, 0.15, 1),
    "xpcbnd": ("nfet", 1, 0.15, 1),
    **{f"xdl{chain}{n}p": ("pfet", 0.42, 0.25, 1) for chain in "ab" for n in range(1, 7)},
    **{f"xdl{chain}{n}n": ("nfet", 0.42, 0.15, 1) for chain in "ab" for n in range(1, 7)},
    "xdlcp": ("pfet", 0.42, 2, 1),
    "xdlcn": ("nfet", 0.42, 2, 1),
    "xholdpa": ("pfet", 0.84, 0.25, 1),
    "xholdpb": ("pfet", 0.84, 0.25, 1),
    "xholdna": ("nfet", 0.42, 0.15, 1),
    "xholdnb": ("nfet", 0.42, 0.15, 1),
}
MIMS = {"xcint": (3.75, 3.75), "xctime": (4.9, 4.9), "xcpacket": (1.3, 1.3)}  # cap_mim_m3_1 W, L
RESISTORS = {"xrtime": (0.35, 17)}  # res_high_po W, L

GATES = {
    "xswitch": "RSTB", "xdummy": "RSTD", "xdrvp": "RSTB", "xdrvn": "RSTB", "xclamp": "NB",
    "xinput": "IPD", "xheader": "PD", "xfooter": "NB", "xclear": "RST", "xhold": "PD",
    "xsqp": "X", "xsqn": "X", "xnorpa": "XB", "xnorpb": "PD", "xnorpc": "HOLD",
    "xnorna": "XB", "xnornb": "PD", "xnornc": "HOLD",
    "xsetpa": "TRIG", "xsetpb": "Q", "xsetsnap": "SETB", "xsetna": "TRIG", "xsetnb": "Q",
    "xqpc": "PD", "xqpb": "DONE", "xqpa": "SETB", "xqna": "SETB", "xqnb": "DONE", "xqnc": "PD",
    "xrestore": "Q", "xdischarge": "Q", "xdisgate": "PKBD", "xdonep": "D", "xdonena": "D", "xdonenb": "D", "xdonef": "DONE",
    "xbufap": "Q", "xbufan": "Q", "xbufbp": "QB", "xbufbn": "QB",
    "xrstpa": "Q", "xrstpb": "PD", "xrstpr": "RANGEB", "xrstna": "Q", "xrstnb": "PD", "xrstnr": "RANGEB",
    "xpacket": "PKB", "xkdummy": "PK", "xprecharge": "PCB", "xcdummy": "PC",
    "xpkp": "PKB", "xpkn": "PKB", "xpcp": "PCB", "xpcn": "PCB",
    "xrngp": "RANGE", "xrngn": "RANGE", "xpdip": "PD", "xpdin": "PD",
    "xr1pa": "RANGE", "xr1pb": "PDB", "xr1na": "RANGE", "xr1nb": "PDB", "xr1ip": "R1B", "xr1in": "R1B",
    "xqip": "Q", "xqin": "Q", "xqjp": "QN", "xqjn": "QN",
    "xpkbpa": "R1", "xpkbpb": "QN", "xpkbpc": "PCBD", "xpkbpd": "PCB",
    "xpkbna": "PCBD", "xpkbnb": "QN", "xpkbnc": "R1", "xpkbnd": "PCB",
    "xpcbpa": "R1B", "xpcbpb": "QP2", "xpcbpc": "PKBD", "xpcbpd": "PKB",
    "xpcbna": "R1B", "xpcbnb": "QP2", "xpcbnc": "PKBD", "xpcbnd": "PKB",
    **{f"xdl{chain}{n}{kind}": (source if n == 1 else f"{source}I{n - 1}")
       for chain, source in (("a", "PCB"), ("b", "PKB")) for n in range(1, 7) for kind in "pn"},
    "xdlcp": "PKBD", "xdlcn": "PKBD",
    "xholdpa": "PKBE", "xholdpb": "R1B", "xholdna": "PKBE", "xholdnb": "R1B",
}

# placement, left to right: PMOS strips over NMOS strips, written as source, gate, drain, gate, ...
# A '-' is a shared diffusion with no contact. Folded stacks contact their inner node and join
# its copies above the row, so that the fingers merge in LVS. Leading gates of equal net in the first PMOS and
# first NMOS strip of a column share one poly line. A supply on the other row's side (the clamp's
# VDD drain, the snap device's VSS drain) drops straight across the channel, where that row is empty.
COLUMNS = [
    # integration node
    ([], ["VDD xclamp IPD xclamp VDD"]),
    (["VDD xdrvp RSTD"], ["VSS xdrvn RSTD"]),
    (["VDD xswitch IPD xswitch VDD"], []),
    (["IPD xdummy IPD"], []),
    # detector
    (["HEAD xinput X xinput HEAD xinput X xinput HEAD"], ["VSS xfooter X xfooter VSS xfooter X xclear VSS"]),
    (["HEAD xheader VDD xheader HEAD"], ["X xhold VSS"]),
    (["VDD xsqp XB"], ["VSS xsqn XB"]),
    (["VDD xnorpc - xnorpa - xnorpb TRIG"], ["TRIG xnornc VSS xnorna TRIG xnornb VSS"]),
    # one-shot
    ([], ["VSS xdischarge - xdisgate RBOT"]),
    (["VDD xrstpa RSTBP xrstpb RSTB xrstpb RSTBP xrstpa VDD xrstpr RSTBP"],
     ["RSTN xrstna RSTB xrstnb VSS xrstnb RSTB xrstna RSTN xrstnr VSS xrstnr RSTN"]),
    (["VDD xsetpa SETP xsetpb SETB", "SETP xsetsnap VSS"], ["VSS xsetna SETB xsetnb VSS"]),
    (["Q xqpa QP xqpb QPD xqpb QP xqpa Q"], ["VSS xqna Q xqnb VSS xqnb Q xqna VSS"]),
    (["QPD xqpc VDD xqpc QPD"], ["Q xqnc VSS"]),
    (["VDD xbufap QB"], ["VSS xbufan QB"]),
    (["VDD xbufbp RST"], ["VSS xbufbn RST"]),
    (["VDD xrestore D"], []),
    (["VDD xdonep DONE"], ["DONEN xdonena DONE", "VDD xdonef DONEN xdonenb VSS"]),
]

# met2 tracks between the rows, top to bottom; nets on one track must not overlap
# The top track under the reset switch and its dummy is a VSS shield between their IPD drains
# and the RSTB and RSTD tracks.
CHANNEL = [["VSS", "X", "TRIG", "QB", "DONEN"], ["RSTB", "SETP", "DONE"], ["RSTD", "PD"], ["RST"], ["Q"],
           ["NB", "XB", "RSTN", "SETB", "D"], ["HOLD", "RANGEB"], ["PKBD"]]
# met2 tracks above the PMOS row, bottom to top
OUTER = [["IPD", "RSTBP", "QP"], ["HEAD", "QPD"]]
OUTER_GATES = {"IPD"}

# The packet band of the low-light range sits above the rows, drawn upside down so that its
# PMOS share their VDD rail. The packet switch and its dummy have their body on M, in a well of
# their own at the band's left end, and M runs on an outer track, away from every switching
# track of the channel.
PACKET_COLUMNS = [
    (["IPD xpacket M xkdummy M"], []),
    (["M xcdummy M xprecharge VDD"], []),
    (["PK xpkp VDD xpcp PC"], ["PK xpkn VSS xpcn PC"]),
    (["VDD xpkbpc PKB xpkbpd VDD xpkbpb PKB xpkbpa VDD"], ["PKB xpkbna - xpkbnd - xpkbnb - xpkbnc VSS"]),
    (["VDD xpcbpa PCBP xpcbpb PCB xpcbpc PCBP xpcbpd PCB"], ["VSS xpcbna PCB xpcbnb - xpcbnc - xpcbnd VSS"]),
    (["PCBI1 xdla1p VDD xdlb1p PKBI1"], ["PCBI1 xdla1n VSS xdlb1n PKBI1"]),
    (["PCBI2 xdla2p VDD xdlb2p PKBI2"], ["PCBI2 xdla2n VSS xdlb2n PKBI2"]),
    (["PCBI3 xdla3p VDD xdlb3p PKBI3"], ["PCBI3 xdla3n VSS xdlb3n PKBI3"]),
    (["PCBI4 xdla4p VDD xdlb4p PKBI4"], ["PCBI4 xdla4n VSS xdlb4n PKBI4"]),
    (["PCBI5 xdla5p VDD xdlb5p PKBI5"], ["PCBI5 xdla5n VSS xdlb5n PKBI5"]),
    (["PCBD xdla6p VDD xdlb6p PKBD"], ["PCBD xdla6n VSS xdlb6n PKBD"]),
    (["QP2 xqjp VDD xdlcp PKBE"], ["QP2 xqjn VSS xdlcn PKBE"]),
    (["VDD xholdpa - xholdpb HOLD"], ["VSS xholdna HOLD xholdnb VSS"]),
    (["R1 xr1ip VDD xqip QN"], ["R1 xr1in VSS xqin QN"]),
    (["R1B xr1pa VDD xr1pb R1B"], ["R1B xr1na - xr1nb VSS"]),
    (["RANGEB xrngp VDD xpdip PDB"], ["RANGEB xrngn VSS xpdin PDB"]),
]
# The top track over the packet switches is a VSS shield between their M nodes and the gate
# tracks below it.
PACKET_CHANNEL = [["VSS", "PKBI1", "HOLD", "Q"], ["PCBI4", "PC", "RANGEB", "PKBE", "PCBI1", "PKBI5", "PKBI2"],
                  ["PKBI3", "PCB", "PCBI5", "PCBI2", "PDB"], ["QN", "PK", "PD"], ["PKB", "PKBI4", "PCBI3"], ["R1B"],
                  ["PCBD"], ["R1"], ["PKBD"], ["QP2", "RANGE"]]
PACKET_OUTER = [["M", "PCBP"], ["IPD"]]
OWN_WELL = {"xpacket", "xkdummy"}  # body on the strip's last node, in a well of its own

# nets that the two bands share, joined by met3 risers
RISERS = ["PD", "Q", "RANGEB", "HOLD", "PKBD"]
# PKBD rises beside the discharge device that it gates. Its packet-band track has a row of its
# own and may run to it, where a long run on the rows' bottom track would shut HOLD's riser out.
RISE_AT_ROWS = {"PKBD"}

LABELS = {"IPD": "IPD", "NB": "NB", "PD": "PD", "RST": "RST", "RSTB": "RSTB", "TRIG": "TRIG",
          "X": "xdet_x", "Q": "Q"}
PACKET_LABELS = {"M": "M", "PKB": "PKB", "PCB": "PCB", "HOLD": "HOLD", "RANGE": "RANGE"}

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
WELL_SPACE = 1.27  # n-wells on different nets (nwell.2a)
WELL_MARGIN = 0.18  # n-well around its diffusion and taps
TAP_SPACE = 0.27  # diffusion to tap (difftap.3)
RISER_PITCH = 0.65  # met3 risers and landings side by side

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


def track_via(x, y, side):
    """via2 onto a met2 track at y. Its met2 stands 0.01 um out of the 0.26 um track on the given
    side, which must be free of the next track there."""
    square("via2", x, y + side * 0.01, 0.1)
    box("met2", x - 0.185, y - side * 0.13, x + 0.185, y + side * 0.15)
    square("met3", x, y + side * 0.01, 0.165)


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


def band(columns, channel, outer, outer_gates, x_start=0.0):
    """Draw one band of columns in its own frame: PMOS strips from y = 0 up with their outer tracks
    above, the channel below them and NMOS strips under the channel. The met2 tracks themselves
    are left to the caller. Returns where everything went."""
    def track_rows(rows, first, step):
        return {net: snap(first + step * n) for n, nets in enumerate(rows) for net in nets}

    channel_y = track_rows(channel, -0.5, -TRACK_PITCH)
    y_ntop = snap(min(channel_y.values()) - 0.5)
    outer_nets = {net for row in outer for net in row}

    def parse(text, kind):
        tokens = text.split()
        nodes, gates = tokens[0::2], tokens[1::2]
        widths = []
        for name in gates:
            device, w, length, fingers = DEVICES[name]
            assert device.startswith(kind), name
            assert gates.count(name) == fingers, f"{name}: {gates.count(name)} fingers drawn, {fingers} in the table"
            finger = snap(w / fingers)
            assert abs(finger * fingers - w) < 1e-6, f"{name}: W {w} does not split into {fingers} fingers on the grid"
            widths.append(finger)
        return {"nodes": nodes, "gates": gates, "widths": widths, "w": max(widths), "kind": kind,
                "lengths": [DEVICES[name][2] for name in gates], "nets": [GATES[name] for name in gates]}

    def crosses(strip, net):
        """A node whose met1 runs across the whole channel to the far side."""
        kind = strip["kind"]
        return (kind == "p" and net == "VSS") or (kind == "n" and (net == "VDD" or net in outer_nets))

    def runs_into_channel(strip, net):
        if crosses(strip, net):
            return True
        return net not in ("-", "VDD", "VSS", "RBOT") and net not in outer_nets

    def node_span(strip, net):
        """The y range that a node's met1 takes in the channel, if it goes there."""
        if crosses(strip, net):
            return y_ntop, 0.0
        if strip["kind"] == "p":
            return channel_y[net] - 0.16, 0.0
        return y_ntop, channel_y[net] + 0.16

    def pad_half(length):
        return max(0.135, length / 2)

    def clearance(strip, node, gate):
        """Least distance from gate centre to a node's contact, for one strip."""
        net, gate_net, length = strip["nodes"][node], strip["nets"][gate], strip["lengths"][gate]
        need = length / 2 + 0.14
        # A contact between fingers of unequal width takes the wider one's diffusion round it,
        # which must stay clear of the narrower gate (poly.4).
        beside = [strip["widths"][g] for g in (node - 1, node) if 0 <= g < len(strip["gates"])]
        if net != "-" and strip["widths"][gate] < max(beside):
            need = max(need, length / 2 + 0.145 + 0.085)
        if runs_into_channel(strip, net) and gate_net not in outer_gates:
            low, high = node_span(strip, net)
            pad = channel_y[gate_net]
            if pad + 0.17 + 0.14 > low and pad - 0.17 - 0.14 < high:
                need = max(need, 0.4)
        return need

    def cross(strip, node, other, gate):
        """Least distance from a gate of the other strip in the column to a node of this one."""
        net, gate_net = strip["nodes"][node], other["nets"][gate]
        if runs_into_channel(strip, net) and gate_net not in outer_gates:
            low, high = node_span(strip, net)
            pad = channel_y[gate_net]
            if pad + 0.17 + 0.14 > low and pad - 0.17 - 0.14 < high:
                return 0.4
        return 0.0

    def pitch(strip, gate):
        """Least centre distance from gate to gate + 1 in one strip."""
        left, right = strip["lengths"][gate], strip["lengths"][gate + 1]
        between = strip["nodes"][gate + 1]
        if between == "-":
            # a step in width needs 0.25 um of the wider diffusion past its gate (poly.7)
            step = strip["widths"][gate] != strip["widths"][gate + 1]
            need = (left + right) / 2 + (0.33 if step else 0.21)
        else:
            need = clearance(strip, gate + 1, gate) + clearance(strip, gate + 1, gate + 1)
        if strip["nets"][gate] not in outer_gates and strip["nets"][gate + 1] not in outer_gates:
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
        pair = ((top_strip, bottom_strip), (bottom_strip, top_strip))
        gates = [snap(x0 + max(max(clearance(s, 0, 0), cross(s, 0, o, 0)) + 0.145 for s, o in pair))]
        while len(gates) < count:
            g = len(gates) - 1
            need = max(pitch(s, g) for s, _ in pair)
            for s, o in pair:
                if s["nodes"][g + 1] != "-":
                    need = max(need, max(clearance(s, g + 1, g), cross(s, g + 1, o, g))
                               + max(clearance(s, g + 1, g + 1), cross(s, g + 1, o, g + 1)))
            gates.append(snap(gates[-1] + need))
        return gates

    def draw_strip(strip, gates, y_edge, partner=None, shared=0):
        """Diffusion, poly and contacts of one strip; returns its extent and the contacts' met1."""
        kind, w = strip["kind"], strip["w"]
        y1, y2 = (y_edge, y_edge + w) if kind == "p" else (y_edge - w, y_edge)

        def room(node, gate):
            need = clearance(strip, node, gate)
            if partner and gate < shared:
                need = max(need, cross(strip, node, partner, gate))
            if partner and node <= shared and node < len(partner["nodes"]) and gate < len(partner["gates"]) \
                    and partner["nodes"][node] == strip["nodes"][node]:
                need = max(need, clearance(partner, node, gate))
            return need

        def span(width):
            return (y_edge, y_edge + width) if kind == "p" else (y_edge - width, y_edge)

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
        # Fingers of unequal width each take their own diffusion from contact to contact, or to the
        # middle of a shared node, so that the step lies away from both gates.
        widths, lengths = strip["widths"], strip["lengths"]
        for g, width in enumerate(widths):
            ends = []
            for n, side in ((g, -1), (g + 1, 1)):
                if contacts[n] is not None:
                    ends.append(contacts[n] + side * 0.145)
                elif widths[n - 1] == widths[n]:
                    ends.append((gates[n - 1] + gates[n]) / 2)
                elif widths[n - 1] > widths[n]:
                    ends.append(gates[n - 1] + lengths[n - 1] / 2 + 0.255)
                else:
                    ends.append(gates[n] - lengths[n] / 2 - 0.255)
            box("diff", ends[0], *span(width)[:1], ends[1], span(width)[1])
        metal = []
        for n, (x, net) in enumerate(zip(contacts, strip["nodes"])):
            if x is None:
                metal.append(None)
                continue
            width = max(strip["widths"][g] for g in (n - 1, n) if 0 <= g < len(gates))
            metal.append((x, net, node_contacts(x, *span(width))))
        for x, length, width in zip(gates, strip["lengths"], strip["widths"]):
            low, high = span(width)
            box("poly", x - length / 2, low - 0.13, x + length / 2, high + 0.13)
        return left, right, y1, y2, metal

    def land(net, x, y):
        """A met1 vertical meets its track: a via, or a met1 jog to a via of the same net close by."""
        near = [px for px, py in vias.get(net, []) if py == y and abs(px - x) < 0.5]
        if near:
            box("met1", min(x, near[0]) - 0.13, y - 0.16, max(x, near[0]) + 0.13, y + 0.16)
            metal1.append((net, min(x, near[0]) - 0.13, y - 0.16, max(x, near[0]) + 0.13, y + 0.16))
            return
        via1(x, y)
        metal1.append((net, x - 0.13, y - 0.16, x + 0.13, y + 0.16))
        vias.setdefault(net, []).append((x, y))

    # rows
    vias = {}  # net: [(x, y)] where a vertical meets its met2 track
    metal1 = []  # (net, box) of every met1 that the band draws, to check across strips
    pdiff, ndiff, own_pdiff = [], [], []
    lvt_boxes = []
    channel_gates = []  # (x, L, net)
    outer_gate_bars = []
    supply_drops = {"VDD": [], "VSS": []}
    crossings = []  # (x, row that it crosses)
    rbot_via = None
    x = x_start
    column_extent = []
    main_left = None

    plans = []
    for p_texts, n_texts in columns:
        p_strips = [parse(t, "p") for t in p_texts]
        n_strips = [parse(t, "n") for t in n_texts]
        own = any(g in OWN_WELL for s in p_strips + n_strips for g in s["gates"])
        assert not own or not n_strips, "a column in a well of its own holds PMOS only"
        plans.append((p_strips, n_strips, own))

    p_height = max(s["w"] for p, _, _ in plans for s in p)
    n_height = max(s["w"] for _, n, _ in plans for s in n)
    outer_y = track_rows(outer, p_height + 0.5, TRACK_PITCH)
    y_vdd = snap(max(outer_y.values()) + 0.75)
    y_nbottom = y_ntop - n_height
    y_vss = snap(y_nbottom - 0.6)

    previous_lvt = False
    previous_well = None
    for p_strips, n_strips, own in plans:
        has_lvt = any(DEVICES[g][0] == "pfet_lvt" for s in p_strips for g in s["gates"])
        if previous_well is not None:
            x = previous_well + WELL_SPACE + WELL_MARGIN
        elif column_extent:
            x += LVT_GAP if has_lvt or previous_lvt else COLUMN_GAP
        previous_lvt = has_lvt
        previous_well = None
        if not own and main_left is None:
            main_left = x
        rights = []
        cursors = {"p": x - COLUMN_GAP, "n": x - COLUMN_GAP}
        for index in range(max(len(p_strips), len(n_strips))):
            pair = [row[index] if index < len(row) else None for row in (p_strips, n_strips)]
            shared = 0
            if None not in pair:
                for a, b in zip(pair[0]["nets"], pair[1]["nets"]):
                    if a != b:
                        break
                    shared += 1
            start = max(cursors[s["kind"]] for s in pair if s) + COLUMN_GAP
            if index and not shared:
                start = max(cursors.values()) + COLUMN_GAP
            common = place_shared(pair[0], pair[1], shared, start) if shared else []
            for strip, partner in ((pair[0], pair[1]), (pair[1], pair[0])):
                if strip is None:
                    continue
                y_edge = 0.0 if strip["kind"] == "p" else y_ntop
                if shared:
                    gates = place(strip, start, common[:len(strip["gates"])])
                else:
                    gates = place(strip, start if index else cursors[strip["kind"]] + COLUMN_GAP)
                    partner = None
                left, right, y1, y2, metal = draw_strip(strip, gates, y_edge, partner, shared)
                cursors[strip["kind"]] = right
                rights.append(right)
                (own_pdiff if own else pdiff if strip["kind"] == "p" else ndiff).append((left, y1, right, y2))
                if any(DEVICES[g][0] == "pfet_lvt" for g in strip["gates"]):
                    lvt_boxes.append((left, y1, right, y2))
                # sources and drains
                for item in metal:
                    if item is None:
                        continue
                    cx, net, (m_low, m_high) = item
                    metal1.append((net, cx - 0.115, m_low, cx + 0.115, m_high))
                    if crosses(strip, net):
                        crossings.append((cx, "n" if strip["kind"] == "p" else "p"))
                    if net in ("VDD", "VSS"):
                        supply_drops[net].append((cx, m_low, m_high))
                    elif net == "RBOT":
                        rbot_via = (cx, (m_low + m_high) / 2)
                        via1(*rbot_via)
                    elif net in outer_y:
                        vertical_to(cx, m_low, outer_y[net])
                        metal1.append((net, cx - 0.115, m_low, cx + 0.115, outer_y[net]))
                        land(net, cx, outer_y[net])
                    else:
                        y_track = channel_y[net]
                        y_from = m_high if strip["kind"] == "n" else m_low
                        vertical_to(cx, y_from, y_track)
                        metal1.append((net, cx - 0.115, min(y_from, y_track), cx + 0.115, max(y_from, y_track)))
                        land(net, cx, y_track)
                # gates
                for gx, net, length in zip(gates, strip["nets"], strip["lengths"]):
                    if net in outer_gates:
                        outer_gate_bars.append((gx, length, y2, net))
                        continue
                    y_pad = channel_y[net]
                    if strip["kind"] == "p":
                        box("poly", gx - length / 2, y_pad, gx + length / 2, y1)
                    else:
                        box("poly", gx - length / 2, y2, gx + length / 2, y_pad)
                    channel_gates.append((gx, length, net))
                # The well's tap sits past the last node, on the same met1.
                if own:
                    x_contact, tap_net, (m_low, m_high) = metal[-1]
                    tap_left = right + TAP_SPACE
                    tap_right = tap_left + 0.41
                    box("tap", tap_left, y1, tap_right, y2)
                    box("nsdm", right + 0.125, y1 - 0.125, tap_right + 0.125, y2 + 0.125)
                    tap_x = (tap_left + tap_right) / 2
                    node_contacts(tap_x, y1, y2)
                    box("met1", x_contact, m_low, tap_x, m_high)
                    box("nwell", left - WELL_MARGIN, -0.3, tap_right + WELL_MARGIN, max(y2 + WELL_MARGIN, 0.6))
                    previous_well = tap_right + WELL_MARGIN
                    rights.append(tap_right)
        column_extent.append((x, max(rights)))
        x = max(rights)

    # nothing of the far row where a node crosses the channel
    for cx, row in crossings:
        for left, _, right, _ in (pdiff + own_pdiff if row == "p" else ndiff):
            assert not left - 0.4 < cx < right + 0.4, f"a node at x = {cx:.3f} crosses the channel into a strip"

    # gate contacts on the tracks, one per poly line
    done = set()
    for gx, length, net in channel_gates:
        key = (round(gx, 3), net)
        half = max(l / 2 for g, l, n in channel_gates if round(g, 3) == key[0] and n == net)
        if key in done:
            continue
        done.add(key)
        poly_contact(gx, channel_y[net], half)
        metal1.append((net, gx - 0.13, channel_y[net] - 0.16, gx + 0.13, channel_y[net] + 0.16))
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

    # implants and the poly contacts' nitride cut
    for rects, layer in ((pdiff, "psdm"), (own_pdiff, "psdm"), (ndiff, "nsdm")):
        if rects:
            box(layer, min(r[0] for r in rects) - 0.125, min(r[1] for r in rects) - 0.125,
                max(r[2] for r in rects) + 0.125, max(r[3] for r in rects) + 0.125)
    box("npc", rows_left, -0.25, rows_right, y_ntop + 0.25)

    for net, points in vias.items():
        assert len({p[1] for p in points}) == 1, net

    # Strips of one column are placed apart, so a node of one may run past a gate pad or node of
    # another. DRC cannot see two such shapes that touch, because they merge.
    for cx, low, high in supply_drops["VDD"]:
        metal1.append(("VDD", cx - 0.115, low, cx + 0.115, y_vdd))
    for cx, low, high in supply_drops["VSS"]:
        metal1.append(("VSS", cx - 0.115, y_vss, cx + 0.115, high))
    metal1.sort(key=lambda item: item[1])
    clashes = []
    for n, (net, x1, y1, x2, y2) in enumerate(metal1):
        for other, a1, b1, a2, b2 in metal1[n + 1:]:
            if a1 >= x2 + 0.14 - 1e-6:
                break
            if other != net and b1 < y2 + 0.14 - 1e-6 and y1 < b2 + 0.14 - 1e-6:
                clashes.append(f"{net} and {other} near ({x1:.3f}, {max(y1, b1):.3f})")
    assert not clashes, "met1 too close: " + "; ".join(clashes)

    return {"tracks": vias, "channel_y": channel_y, "outer_y": outer_y, "y_vdd": y_vdd, "y_vss": y_vss,
            "y_ntop": y_ntop, "columns": column_extent, "left": rows_left, "right": rows_right,
            "main_left": main_left if main_left is not None else rows_left, "supply_drops": supply_drops,
            "rbot": rbot_via, "lvt": lvt_boxes}


def tracks(vias, rows):
    """met2 tracks through each net's vias, with no two nets of one row overlapping."""
    for net, points in vias.items():
        xs = [p[0] for p in points]
        y = points[0][1]
        box("met2", min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)
    for nets in rows:
        spans = sorted((min(p[0] for p in vias[n]) - 0.2, max(p[0] for p in vias[n]) + 0.2, n) for n in nets if n in vias)
        for a, b in zip(spans, spans[1:]):
            assert b[0] - a[1] >= 0.14, f"tracks of {a[2]} and {b[2]} overlap"


def spans_by_row(*track_sets):
    """{track y: [(left, right, net)]} over every given track set, as the met2 is drawn."""
    rows = {}
    for vias in track_sets:
        for net, points in vias.items():
            xs = [p[0] for p in points]
            rows.setdefault(round(points[0][1], 3), []).append((min(xs) - 0.2, max(xs) + 0.2, net))
    return rows


def draw():
    """Draw the core into the current cell; returns its tracks and rails for the level above."""
    global shapes

    # converter rows
    rows = band(COLUMNS, CHANNEL, OUTER, OUTER_GATES)
    vias, channel_y, outer_y = rows["tracks"], rows["channel_y"], rows["outer_y"]
    y_vdd, y_vss = rows["y_vdd"], rows["y_vss"]
    rows_left, rows_right = rows["left"], rows["right"]
    y_ipd = outer_y["IPD"]

    # The integration capacitor sits over the left end of the rows, where the packet band leaves
    # room, just above the VDD rail and flush with the left edge, so the IPD stub of the level
    # above stays short. Its plate comes down to the IPD track through an island under it, which
    # keeps the 1.2 um that a bottom plate needs from other met3 (capm.2b).
    cint_w, cint_l = MIMS["xcint"]
    cint_x = snap(rows_left - 0.5 - 0.125 + 0.14)
    cint_y = snap(y_vdd + 0.55)
    assert cint_y - 0.14 - (y_ipd + 0.3) >= 1.2, "the integration capacitor sits too close to its island"
    mim(cint_x, cint_y, cint_w, cint_l)
    ipd_island = snap(rows_left + 0.3)
    island(ipd_island, y_ipd)
    box("met4", ipd_island - 0.3, y_ipd - 0.165, ipd_island + 0.3, cint_y + 0.5)
    vias["IPD"].append((ipd_island, y_ipd))

    # packet band, drawn on a canvas of its own and turned over onto the rows' VDD rail
    packet_island = snap(cint_x + cint_w + 0.14 + 1.2 + 0.3 + 0.05)
    d_island = snap(rows_right + 0.7)
    tie_x = snap(d_island + 0.65)
    main_shapes = shapes
    shapes = {layer: db.Region() for layer in LAYERS}
    packet = band(PACKET_COLUMNS, PACKET_CHANNEL, PACKET_OUTER, set(), x_start=snap(packet_island + 0.45 - 0.145))
    for cx, low, high in packet["supply_drops"]["VDD"]:
        vertical_to(cx, low, packet["y_vdd"])
    for cx, low, high in packet["supply_drops"]["VSS"]:
        vertical_to(cx, high, packet["y_vss"])
    packet_right = packet["right"]
    tie_x = max(tie_x, snap(packet_right + 0.45))
    box("nwell", packet["main_left"] - WELL_MARGIN, -0.3, packet_right + 0.2, packet["y_vdd"] + 0.505)
    rail(packet["y_vss"], cint_x - 0.3, tie_x + 0.3, "p")
    flip_y = snap(y_vdd + packet["y_vdd"])
    flip = db.Trans(db.Trans.M0, db.Vector(0, round(flip_y * 1000)))
    for layer, region in shapes.items():
        main_shapes[layer] += region.transformed(flip)
    shapes = main_shapes
    upper = {net: [(x, snap(flip_y - y)) for x, y in points] for net, points in packet["tracks"].items()}
    y_vss_upper = snap(flip_y - packet["y_vss"])

    # packet switch drain to the integration capacitor
    y_ipd_upper = upper["IPD"][0][1]
    island(packet_island, y_ipd_upper)
    box("met4", cint_x + cint_w - 0.5, y_ipd_upper - 0.3, packet_island + 0.165, y_ipd_upper + 0.3)
    upper["IPD"].append((packet_island, y_ipd_upper))

    # Packet capacitor over the gap between the wells, its plate straight down onto the M track.
    # Its bottom plate runs up to the band's VSS rail over the switches' gate tracks.
    packet_w, packet_l = MIMS["xcpacket"]
    own_right = packet["columns"][0][1] + WELL_MARGIN
    y_m = upper["M"][0][1]
    m_island = snap((own_right + packet["main_left"] - WELL_MARGIN) / 2)
    island(m_island, y_m)
    upper["M"].append((m_island, y_m))
    packet_x = snap(m_island - packet_w / 2)
    packet_y = snap(y_m + 0.3 + 1.34 + 0.05)
    mim(packet_x, packet_y, packet_w, packet_l)
    box("met4", m_island - 0.3, y_m - 0.165, m_island + 0.3, packet_y + 0.5)

    # VSS shield over the two switch columns, strapped up to the band's VSS rail past their left end
    y_shield = snap(flip_y - packet["channel_y"]["VSS"])
    shield_strap = snap(packet["columns"][0][0] - 0.4)
    upper["VSS"] = [(shield_strap, y_shield), (snap(packet["columns"][1][1] - 0.2), y_shield)]
    box("met2", shield_strap - 0.13, y_shield, shield_strap + 0.13, y_vss_upper)
    via1(shield_strap, y_vss_upper)

    # bottom plates of both to the band's VSS rail
    for left, right, plate_top in ((cint_x, cint_x + cint_w, cint_y + cint_l), (packet_x, packet_x + packet_w, packet_y + packet_l)):
        box("met3", left - 0.14, plate_top, right + 0.14, y_vss_upper + 0.3)
        for vx in spread(right - left, 0.37, 0.6, 0.0):
            via1(left + vx, y_vss_upper)
            via2(left + vx, y_vss_upper)

    # timing resistor below the VSS rail, from the discharge drain to the D island
    y_d = channel_y["D"]
    island(d_island, y_d)
    vias["D"].append((d_island, y_d))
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
    rx, ry = rows["rbot"]
    box("met2", rx - 0.13, y_res - 0.13, rx + 0.13, ry)
    box("met2", min(rx, ends["RBOT"]) - 0.13, y_res - 0.13, max(rx, ends["RBOT"]) + 0.13, y_res + 0.13)
    box("met2", d_island - 0.13, y_res, d_island + 0.13, y_d)
    box("met2", min(d_island, ends["D"]) - 0.13, y_res - 0.13, max(d_island, ends["D"]) + 0.13, y_res + 0.13)

    # timing capacitor under the resistor, its plate up to the D island on met4 and its bottom
    # plate up over the resistor to the VSS rail
    ctime_w, ctime_l = MIMS["xctime"]
    ctime_x = snap(d_island + 0.5 - ctime_w)
    ctime_y = snap(y_res - 0.8 - ctime_l)
    mim(ctime_x, ctime_y, ctime_w, ctime_l)
    box("met4", d_island - 0.3, ctime_y + ctime_l - 0.5, d_island + 0.3, y_d + 0.165)
    box("met3", ctime_x - 0.14, ctime_y + ctime_l, ctime_x + ctime_w + 0.14, y_vss + 0.3)
    for vx in spread(d_island - 0.8 - ctime_x, 0.37, 0.6, 0.0):
        via1(ctime_x + vx, y_vss)
        via2(ctime_x + vx, y_vss)

    # the band's VSS rail down to the rows' on a met2 strap past the tracks' ends
    box("met2", tie_x - 0.2, y_vss, tie_x + 0.2, y_vss_upper)
    for y in (y_vss, y_vss_upper):
        via1(tie_x, y)

    # VSS shield from a strap at the left end to the end of the integration node's columns
    strap_x = snap(rows_left - 0.35)
    shield_right = next(right for (left, right), (p_texts, _) in zip(rows["columns"], COLUMNS) if "xdummy" in " ".join(p_texts))
    vias["VSS"] = [(strap_x, channel_y["VSS"]), (shield_right - 0.2, channel_y["VSS"])]
    box("met2", strap_x - 0.13, y_vss, strap_x + 0.13, channel_y["VSS"])
    via1(strap_x, y_vss)

    # risers between the bands, each landing where its track has a free side
    risers = []
    for net in RISERS:
        ends_of = (vias[net], upper[net])
        rows_all = spans_by_row(vias, upper)
        low = min(p[0] for points in ends_of for p in points) - 1.5
        high = max(p[0] for points in ends_of for p in points) + 1.5
        near = vias[net] if net in RISE_AT_ROWS else upper[net]
        wanted = sum(p[0] for p in near) / len(near)
        # a riser that passes the D island keeps met3 spacing from it
        span = sorted(points[0][1] for points in ends_of)
        passes_d = span[0] - 0.6 < y_d < span[1] + 0.6
        best = None
        for step in range(int((high - low) / 0.05) + 1):
            x = snap(low + step * 0.05)
            if any(abs(x - r[0]) < RISER_PITCH for r in risers) or (passes_d and abs(x - d_island) < 0.75):
                continue
            sides = [landing_side(rows_all, points, net, x) for points in ends_of]
            if None not in sides and (best is None or abs(x - wanted) < abs(best[0] - wanted)):
                best = (x, sides)
        assert best, f"no riser for {net}"
        x, sides = best
        ys = []
        for points, side in zip(ends_of, sides):
            y = points[0][1]
            track_via(x, y, side)
            points.append((x, y))
            ys.append(y)
        box("met3", x - 0.15, min(ys), x + 0.15, max(ys))
        risers.append((x, min(ys), max(ys)))

    # met2 tracks
    tracks(vias, CHANNEL + OUTER)
    tracks(upper, PACKET_CHANNEL + PACKET_OUTER)

    # supply rails: n-tap under VDD, p-tap under VSS
    vdd_left, vdd_right = rows_left - 0.3, max(rows_right, packet_right) + 0.3
    rail_left, rail_right = rows_left - 0.5, tie_x + 0.3
    rail(y_vdd, vdd_left, vdd_right, "n")
    box("nwell", vdd_left - 0.2, -0.3, vdd_right + 0.2, y_vdd + 0.205 + 0.3)
    rail(y_vss, rail_left, rail_right, "p")
    label("met1", "VDD", (vdd_left + vdd_right) / 2, y_vdd)
    label("met1", "VSS", (rail_left + rail_right) / 2, y_vss)
    for cx, low, high in rows["supply_drops"]["VDD"]:
        vertical_to(cx, low, y_vdd)
    for cx, low, high in rows["supply_drops"]["VSS"]:
        vertical_to(cx, high, y_vss)
    for left, y1, right, y2 in rows["lvt"]:
        box("lvtn", left - 0.18, y1 - 0.18, right + 0.18, y_ipd + 0.3)

    # port and probe labels
    for track_set, names in ((vias, LABELS), (upper, PACKET_LABELS)):
        for net, text in names.items():
            xs = [p[0] for p in track_set[net]]
            label("met2", text, (min(xs) + max(xs)) / 2, track_set[net][0][1])

    merged = dict(vias)
    for net, points in upper.items():
        merged[net if net not in vias else f"{net}@packet"] = points
    return {"tracks": merged, "y_vdd": y_vdd, "y_vss": y_vss, "vdd": (vdd_left, vdd_right), "vss": (rail_left, rail_right),
            "risers": risers, "cint": db.DBox(cint_x, cint_y, cint_x + cint_w, cint_y + cint_l)}


def landing_side(rows, points, net, x):
    """The side on which a via2 at x may stand out of a net's track, or None where it cannot land:
    too close to the net's own vias, a neighbouring track on both sides, or a track of another net
    in the way when this one is stretched to x."""
    y = points[0][1]
    if any(abs(x - p[0]) < 0.45 for p in points):
        return None
    xs = [p[0] for p in points] + [x]
    left, right = min(xs) - 0.2, max(xs) + 0.2
    for other_left, other_right, other in rows.get(round(y, 3), []):
        if other != net and other_left - 0.14 < right and other_right + 0.14 > left:
            return None
    for side in (1, -1):
        row = rows.get(round(y + side * TRACK_PITCH, 3), [])
        if all(x + 0.185 + 0.14 <= a or x - 0.185 - 0.14 >= b for a, b, _ in row):
            return side
    return None


if __name__ == "__main__":
    begin("petlux_core")
    draw()
    finish(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout", "petlux_core.gds"))
