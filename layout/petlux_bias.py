# Petlux bias layout (sky130A), written to build/layout/petlux_bias.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import petlux_core as core
from petlux_core import box, label, poly_contact, snap, square, strip, vertical_to, via1

# device sizes, as in cells/petlux_bias.spice
# name: (type, W, L, fingers) in um, W over all fingers
DEVICES = {
    "xinput": ("pfet", 20, 0.5, 8),
    "xdiode": ("nfet", 1, 1, 1),
    "xhold": ("nfet", 0.42, 0.5, 1),
}
# one finger on each side of the diode, every terminal on VSS
DUMMY = ("nfet", 1, 1)

# rows and met2 tracks, bottom to top
Y_VSS = 0.0
Y_NTOP = 2.1
Y_IBIAS, Y_PD, Y_NB = 2.7, 3.1, 3.5
Y_PBOTTOM = 4.0
PITCH = 0.8  # input gate pitch, so that the IBIAS drops clear the PD contacts
EDGE = 0.38  # from diffusion to the block's side: n-well over the PMOS and the inset rail taps


def finger(name):
    kind, w, length, fingers = DEVICES[name]
    return length, snap(w / fingers), fingers


def draw():
    # input PMOS, first source at x = 0
    length, width, fingers = finger("xinput")
    gates = [snap(PITCH * (n + 0.5)) for n in range(fingers)]
    nodes = ["IBIAS" if n % 2 == 0 else "NB" for n in range(fingers + 1)]
    pmos = strip(nodes, gates, [length] * fingers, [width] * fingers, Y_PBOTTOM, end=PITCH / 2 - length / 2)
    y_ptop = Y_PBOTTOM + width
    drains = {}
    for x, net, (low, high) in pmos:
        y_track = Y_IBIAS if net == "IBIAS" else Y_NB
        vertical_to(x, low, y_track)
        via1(x, y_track)
        if net == "NB":
            drains[round(x, 3)] = low
    for x in gates:
        box("poly", x - length / 2, Y_PD, x + length / 2, Y_PBOTTOM)
        poly_contact(x, Y_PD, length / 2)

    # diode and dummies
    # The diode's drain sits under an NB drain of the input, so one met1 strap joins the two. The
    # right dummy has a diffusion of its own, because the diode's NB side cannot be shared with a
    # finger whose every terminal is on VSS.
    length, width, _ = finger("xdiode")
    _, dummy_width, dummy_length = DUMMY
    x_drain = pmos[3][0]
    x_diode = snap(x_drain - 0.14 - length / 2)
    x_left = snap(x_diode - length / 2 - 0.28 - dummy_length / 2)
    diode = strip(["VSS", "VSS", "NB"], [x_left, x_diode], [dummy_length, length], [dummy_width, width],
                  Y_NTOP, down=True)
    x_right = snap(x_drain + 0.145 + 0.27 + 0.145 + 0.14 + dummy_length / 2)
    dummy = strip(["VSS", "VSS"], [x_right], [dummy_length], [dummy_width], Y_NTOP, down=True)
    y_nbottom = Y_NTOP - max(width, dummy_width)

    # diode gate to its drain on li, under the IBIAS drops
    y_tie = 2.5
    box("poly", x_diode - length / 2, Y_NTOP, x_diode + length / 2, y_tie + 0.165)
    square("licon", x_diode, y_tie, 0.085)
    box("li", x_diode - 0.165, y_tie - 0.085, x_drain + 0.085, y_tie + 0.085)
    box("li", x_drain - 0.085, Y_NTOP - 0.1, x_drain + 0.085, y_tie + 0.085)

    # dummy gates down to the VSS rail on li
    y_tie = 0.55
    for x in (x_left, x_right):
        box("poly", x - dummy_length / 2, y_tie - 0.165, x + dummy_length / 2, Y_NTOP - dummy_width)
        square("licon", x, y_tie, 0.085)
        square("npc", x, y_tie, 0.185)
        box("li", x - 0.085, Y_VSS, x + 0.085, y_tie + 0.165)

    # power-down hold on the poly line of the seventh input finger, drain under the last NB drain
    length, width, _ = finger("xhold")
    x_hold = gates[6]
    hold = strip(["VSS", "NB"], [x_hold], [length], [width], Y_NTOP, down=True, end=PITCH / 2 - length / 2)
    box("poly", x_hold - length / 2, Y_NTOP, x_hold + length / 2, Y_PD)

    sources = []
    for x, net, (low, high) in diode + dummy + hold:
        if net == "VSS":
            sources.append((x, low))
        else:
            vertical_to(x, high, drains[round(x, 3)])

    # met2 tracks
    box("met2", -0.15, Y_PD - 0.13, gates[-1] + 0.2, Y_PD + 0.13)
    box("met2", pmos[0][0] - 0.2, Y_IBIAS - 0.13, pmos[-1][0] + 0.2, Y_IBIAS + 0.13)
    box("met2", pmos[1][0] - 0.16, Y_NB - 0.13, pmos[-2][0] + 0.16, Y_NB + 0.13)

    # rails, n-well and implants
    n_left, n_right = diode[0][0] - 0.145, hold[-1][0] + 0.145
    p_left, p_right = pmos[0][0] - 0.145, pmos[-1][0] + 0.145
    left, right = snap(min(n_left, p_left) - EDGE), snap(max(n_right, p_right) + EDGE)
    y_vdd = snap(y_ptop + 0.6)
    top, bottom = snap(y_vdd + 0.385), Y_VSS - 0.33
    core.rail(y_vdd, left + 0.2, right - 0.2, "n")
    core.rail(Y_VSS, left + 0.2, right - 0.2, "p")
    for y in (y_vdd, Y_VSS):
        box("met1", left, y - 0.24, right, y + 0.24)
    box("nwell", left, Y_PBOTTOM - 0.3, right, top)
    for x, low in sources:
        vertical_to(x, low, Y_VSS)
    box("psdm", p_left - 0.125, Y_PBOTTOM - 0.125, p_right + 0.125, y_ptop + 0.125)
    box("nsdm", n_left - 0.125, y_nbottom - 0.125, n_right + 0.125, Y_NTOP + 0.125)
    box("npc", p_left, Y_NTOP + 0.2, p_right, Y_PBOTTOM - 0.25)

    # port pads: PD and NB over the VDD rail, IBIAS over the VSS rail
    pads = {"PD": (0.0, top - 0.25), "NB": (pmos[-2][0], top - 0.25), "IBIAS": (pmos[-1][0], bottom + 0.25)}
    box("met2", pads["PD"][0] - 0.15, Y_PD, pads["PD"][0] + 0.15, top)
    box("met2", pads["NB"][0] - 0.15, Y_NB, pads["NB"][0] + 0.15, top)
    box("met2", pads["IBIAS"][0] - 0.15, bottom, pads["IBIAS"][0] + 0.15, Y_IBIAS)
    for net, (x, y) in pads.items():
        square("met2", x, y, 0.25)
        label("met2", net, x, y)
    label("met1", "VDD", (left + right) / 2, y_vdd)
    label("met1", "VSS", (left + right) / 2, Y_VSS)

    return {"pads": pads, "y_vdd": y_vdd, "y_vss": Y_VSS, "rails": (left, right)}


if __name__ == "__main__":
    core.begin("petlux_bias")
    draw()
    core.finish(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout", "petlux_bias.gds"))
