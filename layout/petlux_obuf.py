# Petlux output buffer layout (sky130A), written to build/layout/petlux_obuf.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import petlux_core as core
from petlux_core import box, label, poly_contact, snap, spread, square, strip, vertical_to, via1

# device sizes, as in cells/petlux_obuf.spice
# name: (type, W, L, fingers) in um, W over all fingers
DEVICES = {
    "xpdp": ("pfet", 0.42, 0.3, 1),
    "xpdn": ("nfet", 0.42, 0.3, 1),
    "xnandpa": ("pfet", 1, 0.15, 1),
    "xnandpb": ("pfet", 0.42, 0.15, 1),
    "xnandna": ("nfet", 1, 0.15, 1),
    "xnandnb": ("nfet", 1, 0.15, 1),
    "xoutp": ("pfet", 12, 0.25, 4),
    "xoutn": ("nfet", 3, 0.15, 2),
}

# rows and channel slots, bottom to top
Y_VSS = 0.0
Y_NTOP = 2.1
Y_OUTB, Y_PDB, Y_IN = 2.6, 3.05, 3.5
Y_PBOTTOM = 4.0

# gate columns: PD inverter, NAND (PDB, IN), output stage
X_PD = 0.0
X_NAND = (1.2, 2.0)
X_OUTPUT = 2.8  # first VDD contact of the output PMOS
OUTPUT_PITCH = 0.7
STRAP = 0.4  # met1 width of the output stage's drains and supply drops, for about 1 mA at the PULSE edges
EDGE = 0.38  # from diffusion to the block's side: n-well over the PMOS and the inset rail taps


def finger(name):
    kind, w, length, fingers = DEVICES[name]
    return length, snap(w / fingers), fingers


def draw():
    supply = []  # (x, met1 start, rail, width)
    p_edges, n_edges = [], []

    def drop(contacts, kind, width=0.23):
        for item in contacts:
            if item and item[1] in ("VDD", "VSS"):
                x, net, (low, high) = item
                supply.append((x, low if kind == "p" else high, net, width))

    # PD inverter: one poly line for both gates, PDB strapped straight down
    length, width, _ = finger("xpdp")
    assert finger("xpdn")[:2] == (length, width)
    end = 0.4 - length / 2
    pmos = strip(["VDD", "PDB"], [X_PD], [length], [width], Y_PBOTTOM, end=end)
    nmos = strip(["VSS", "PDB"], [X_PD], [length], [width], Y_NTOP, down=True, end=end)
    p_edges.append(pmos[0][0] - 0.145)
    n_edges.append(nmos[0][0] - 0.145)
    drop(pmos, "p")
    drop(nmos, "n")
    box("poly", X_PD - length / 2, Y_NTOP, X_PD + length / 2, Y_PBOTTOM)
    poly_contact(X_PD, Y_IN, length / 2)
    x_pdb = pmos[1][0]
    vertical_to(x_pdb, nmos[1][2][1], pmos[1][2][0])
    box("met1", x_pdb - 0.115, Y_PDB - 0.115, X_NAND[0], Y_PDB + 0.115)

    # NAND: PDB gates on the left line, IN on the right, the NMOS middle node uncontacted
    pb, pa = finger("xnandpb"), finger("xnandpa")
    pmos = strip(["VDD", "OUTB", "VDD"], list(X_NAND), [pb[0], pa[0]], [pb[1], pa[1]], Y_PBOTTOM)
    nb, na = finger("xnandnb"), finger("xnandna")
    nmos = strip(["VSS", "-", "OUTB"], list(X_NAND), [nb[0], na[0]], [nb[1], na[1]], Y_NTOP, down=True)
    drop(pmos, "p")
    drop(nmos, "n")
    for x, y, length in zip(X_NAND, (Y_PDB, Y_IN), (pb[0], pa[0])):
        box("poly", x - length / 2, Y_NTOP, x + length / 2, Y_PBOTTOM)
        poly_contact(x, y, length / 2)
    x_nand = pmos[1][0]
    vertical_to(x_nand, pmos[1][2][0], Y_OUTB)
    vertical_to(nmos[2][0], nmos[2][2][1], Y_OUTB)

    # output stage: gates joined by a poly bar under the PMOS, contacted left of the first strap
    length, width, fingers = finger("xoutp")
    gates = [snap(X_OUTPUT + OUTPUT_PITCH * (n + 0.5)) for n in range(fingers)]
    nodes = ["VDD" if n % 2 == 0 else "OUT" for n in range(fingers + 1)]
    pmos = strip(nodes, gates, [length] * fingers, [width] * fingers, Y_PBOTTOM, end=OUTPUT_PITCH / 2 - length / 2)
    y_ptop = Y_PBOTTOM + width
    for x in gates:
        box("poly", x - length / 2, Y_OUTB, x + length / 2, Y_PBOTTOM)
    n_length, n_width, n_fingers = finger("xoutn")
    n_gates = gates[1:1 + n_fingers]
    nmos = strip(["OUT", "VSS", "OUT"], n_gates, [n_length] * n_fingers, [n_width] * n_fingers, Y_NTOP, down=True,
                 end=OUTPUT_PITCH / 2 - n_length / 2)
    y_nbottom = Y_NTOP - n_width
    for x in n_gates:
        box("poly", x - n_length / 2, Y_NTOP, x + n_length / 2, Y_OUTB)
    drop(pmos, "p", STRAP)
    drop(nmos, "n", STRAP)
    x_outb = snap(X_OUTPUT - 0.15)
    box("poly", x_outb - 0.135, Y_OUTB - 0.165, gates[-1] + length / 2, Y_OUTB + 0.165)
    poly_contact(x_outb, Y_OUTB, 0.135)
    box("met1", x_nand - 0.115, Y_OUTB - 0.115, x_outb, Y_OUTB + 0.115)

    # OUT straps from the PMOS drains through the channel to the NMOS drains, with vias all the way
    p_out = {round(x, 3): span for x, net, span in filter(None, pmos) if net == "OUT"}
    straps = []
    for x, net, (low, high) in filter(None, nmos):
        if net != "OUT":
            continue
        box("met1", x - STRAP / 2, low, x + STRAP / 2, p_out[round(x, 3)][1])
        vias = [low + y for y in spread(Y_PBOTTOM - low, 0.32, 0.4, 0.1)]
        for y in vias:
            via1(x, y)
        straps.append((x, vias[-1] + 0.13))
    p_edges.append(pmos[-1][0] + 0.145)
    n_edges.append(nmos[-1][0] + 0.145)

    # rails, n-well and implants
    p_left, p_right = min(p_edges), max(p_edges)
    n_left, n_right = min(n_edges), max(n_edges)
    left, right = snap(min(p_left, n_left) - EDGE), snap(max(p_right, n_right) + EDGE)
    y_vdd = snap(y_ptop + 0.6)
    top, bottom = snap(y_vdd + 0.385), Y_VSS - 0.33
    core.rail(y_vdd, left + 0.2, right - 0.2, "n")
    core.rail(Y_VSS, left + 0.2, right - 0.2, "p")
    for y in (y_vdd, Y_VSS):
        box("met1", left, y - 0.24, right, y + 0.24)
    box("nwell", left, Y_PBOTTOM - 0.3, right, top)
    for x, y, net, width in supply:
        vertical_to(x, y, y_vdd if net == "VDD" else Y_VSS, width)
    box("psdm", p_left - 0.125, Y_PBOTTOM - 0.125, p_right + 0.125, y_ptop + 0.125)
    box("nsdm", n_left - 0.125, y_nbottom - 0.125, n_right + 0.125, Y_NTOP + 0.125)
    box("npc", p_left, Y_NTOP + 0.25, p_right, Y_PBOTTOM - 0.25)

    # port pads: PD and IN over the VDD rail, OUT over the VSS rail across both straps
    x_first, x_last = straps[0][0], straps[-1][0]
    pads = {"PD": (X_PD, top - 0.25), "IN": (X_NAND[1], top - 0.25), "OUT": ((x_first + x_last) / 2, bottom + 0.25)}
    for net in ("PD", "IN"):
        x, y = pads[net]
        box("met2", x - 0.15, Y_IN, x + 0.15, top)
        square("met2", x, y, 0.25)
    for x, y in straps:
        box("met2", x - STRAP / 2, bottom, x + STRAP / 2, y)
    box("met2", x_first - STRAP / 2, bottom, x_last + STRAP / 2, bottom + 0.5)
    for net, (x, y) in pads.items():
        label("met2", net, x, y)
    label("met1", "VDD", (left + right) / 2, y_vdd)
    label("met1", "VSS", (left + right) / 2, Y_VSS)

    return {"pads": pads, "y_vdd": y_vdd, "y_vss": Y_VSS, "rails": (left, right)}


if __name__ == "__main__":
    core.begin("petlux_obuf")
    draw()
    core.finish(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout", "petlux_obuf.gds"))
