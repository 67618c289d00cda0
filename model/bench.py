"""Petlux model bench: block parameters at one corner, then the model against the whole loop."""

import argparse
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import deck  # noqa: E402
import petlux_model as m  # noqa: E402

BENCHES = os.path.join(deck.ROOT, "benches", "model")

SWEEPS = {
    "ci": [1e-9, 3e-9, 10e-9, 30e-9, 100e-9, 300e-9, 1e-6],
    "full": [1e-10, 3e-10, 1e-9, 3e-9, 10e-9, 30e-9, 100e-9, 300e-9, 1e-6, 3e-6, 10e-6],
}
COMPARED = {"err_1n_pct": 1e-9, "err_100n_pct": 100e-9, "err_1u_pct": 1e-6}

# the low-light range (RANGE = 1): its sweeps and the currents where the model meets the loop
SWEEPS_R1 = {
    "ci": [10e-12, 1e-9, 30e-9],
    "full": [10e-12, 30e-12, 100e-12, 300e-12, 1e-9, 3e-9, 10e-9, 30e-9, 100e-9],
}
COMPARED_R1 = {"err_r1_10p_pct": 10e-12, "err_r1_1n_pct": 1e-9, "err_r1_30n_pct": 30e-9}
# packets into a node held this far above the trip; the two levels give C_p
PACKET_ABOVE = (0.005, 0.055)
# The pulse fires 1 us after PD falls. Over the first few hundred ns the bias and the detector
# still settle, and their currents into the held node add up to a fraction of a packet.
PACKET_FIRE = 1e-6
# The delay deck stops its pre-discharge this far above the trip and takes the node's
# capacitance from this level down, about the node's swing in RANGE = 1 (65 mV at tt).
R1_PRE_MARGIN = 0.075
R1_CAP_FROM = 0.065
# the specification's range, where the linearity is judged
RANGE = (1e-9, 1e-6)

# capacitance run: 100 nA over the whole swing, from va = VDD - 20 mV down to the trip
C_CURRENT = 100e-9
C_START_BELOW_VDD = 0.02
# guess for run lengths only, before the capacitance is known
C_GUESS = 120e-15
# fast pre-discharge below this current, stopping this far above the trip
PRE_BELOW = 100e-9
PRE_CURRENT = 2e-6
PRE_MARGIN_DELAY = 0.03
# the reset deck's pre-discharge starts here, after the switch lets go at about 20.2 ns
PRE_START_RESET = 25.1e-9
RELEASE_RESET = 20.2e-9
# From this current up, the reset deck runs the ramp on to the trip and V_start comes from the
# ramp's length. Below it the ramp would take microseconds, and its start is extrapolated.
RAMP_FROM = 100e-9
# Below about 100 nA TRIG creeps for hundreds of ns before it snaps, so its forced edge is held
# to this. The dead time is lost in periods of microseconds there.
EDGE_MAX = 1e-9
# The loop is counted from the first pulse after this time from PD falling, because the
# footer's bias takes some tens of ns to settle and stretches the first periods at 10 uA.
LOOP_SETTLE = 150e-9


def label(current):
    """1e-10 -> 100p, 3e-6 -> 3u."""
    for prefix, scale in (("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if current >= scale * 0.999:
            return f"{current / scale:.3g}{prefix}"
    raise ValueError(f"no label for {current}")


def environment():
    names = {"ROOT": deck.ROOT}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(key)
        if not value:
            raise deck.SimulationError(f"{key} is not set: run through signoff")
        names[key] = value
    return with_blocks(names)


def with_blocks(names):
    """The sign-off netlist, with the bias and buffer schematics where it holds the core alone.

    The core's own configuration lists the core alone, as the full-scale deck does there, so
    its bias and output buffer are their schematics.
    """
    path = names["SIGNOFF_NETLIST"]
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    missing = [cell for cell in ("petlux_bias", "petlux_obuf")
               if not re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE)]
    if not missing:
        return names
    joined = os.path.join(names["SIGNOFF_DIR"], "netlist_with_blocks.spice")
    with open(joined, "w", encoding="utf-8") as handle:
        handle.write(f".include {path}\n")
        for cell in missing:
            handle.write(f".include {os.path.join(deck.ROOT, 'cells', cell + '.spice')}\n")
    return {**names, "SIGNOFF_NETLIST": joined}


def block_params(names, folder, currents):
    vdd = float(names["SIGNOFF_VDD"])

    trip = deck.run(os.path.join(BENCHES, "trip.sp"), folder, "trip", names,
                    params={"range": 0}, need=("vtrip_v", "ileak_a", "vn_trip_v"))
    vtrip = trip["vtrip_v"]

    va = vdd - C_START_BELOW_VDD
    photodiode = {"cpd": m.C_PD, "idark": m.I_DARK}
    tstop = 20e-9 + 1.5 * (C_GUESS + m.C_PD) * (vdd - vtrip) / C_CURRENT + 50e-9
    cap = deck.run(os.path.join(BENCHES, "ramp.sp"), folder, "capacitance", names,
                   params={"range": 0, "iph": C_CURRENT, "ipre": 0.0, "tpre": 30e-9, "va": va,
                           "vtrip": vtrip, "tstep": tstop / 4000, "tstop": tstop,
                           **photodiode},
                   need=("ccore_f",))
    c_core = cap["ccore_f"]
    c_node = c_core + m.C_PD
    i_offset = m.I_DARK - trip["ileak_a"]

    t_det, t_rst, v_start = [], [], []
    for current in currents:
        tag = label(current)
        slow = current < PRE_BELOW

        # detector delay: the node crosses the trip at the slope of this current
        ipre = PRE_CURRENT if slow else 0.0
        tpre = 20.3e-9 + c_node * (vdd - vtrip - PRE_MARGIN_DELAY) / (ipre + current) \
            if slow else 30e-9
        tail = (c_node * PRE_MARGIN_DELAY if slow else c_node * (vdd - vtrip)) / current
        tstop = tpre + 1.5 * tail + 100e-9
        ramp = deck.run(os.path.join(BENCHES, "ramp.sp"), folder, f"delay_{tag}", names,
                        params={"range": 0, "iph": current, "ipre": ipre, "tpre": tpre,
                                "va": va,
                                "vtrip": vtrip, "tstep": min(tail / 500, 1e-9),
                                "tstop": tstop, **photodiode},
                        need=("tdet_s", "tedge_s"))
        t_det.append(ramp["tdet_s"])

        # reset: TRIG fired one detector delay after the node reaches the trip
        charge = c_node * (vdd - vtrip)
        own = current * (PRE_START_RESET - RELEASE_RESET)
        if own >= charge:
            ipre, tpre = 0.0, PRE_START_RESET
            t_trip = RELEASE_RESET + charge / current
        else:
            ipre = PRE_CURRENT
            tpre = t_trip = PRE_START_RESET + (charge - own) / (ipre + current)
        edge = min(ramp["tedge_s"], EDGE_MAX)
        tfire = t_trip + ramp["tdet_s"] - edge / 2
        tstop = tfire + 15e-9
        if current >= RAMP_FROM:
            tstop += 1.5 * charge / current
        reset = deck.run(os.path.join(BENCHES, "reset.sp"), folder, f"reset_{tag}", names,
                         params={"range": 0, "iph": current, "ipre": ipre, "tpre": tpre,
                                 "tfire": tfire,
                                 "tedge": edge, "vtrip": vtrip,
                                 "tstep": 10e-12, "tstop": tstop},
                         need=("trst_s", "vstart_v") + (("tramp_s",) if current >= RAMP_FROM
                                                        else ()))
        t_rst.append(reset["trst_s"])
        if current >= RAMP_FROM:
            # the start of a straight ramp on C_node that reaches the trip in the same time
            v_start.append(vtrip + (current + i_offset) * reset["tramp_s"] / c_node)
        else:
            v_start.append(reset["vstart_v"])

    data = {
        "source": "model/bench.py block decks benches/model/{trip,ramp,reset}.sp",
        "corner": names["SIGNOFF_CORNER"],
        "vdd": vdd,
        "temp": float(names["SIGNOFF_TEMP"]),
        "c_core_f": c_core,
        "v_trip_v": vtrip,
        "i_leak_a": trip["ileak_a"],
        "vn_trip_v": trip["vn_trip_v"],
        "currents_a": list(currents),
        "v_start_v": v_start,
        "t_det_s": t_det,
        "t_rst_s": t_rst,
    }
    path = os.path.join(folder, "model_params.json")
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(data, handle, indent=1)
    # read back through the model's own checks
    return m.load_params(path)


def block_params1(names, folder, currents):
    """The low-light range's parameters at one corner, from its own block decks."""
    vdd = float(names["SIGNOFF_VDD"])
    trip = deck.run(os.path.join(BENCHES, "trip.sp"), folder, "r1_trip", names,
                    params={"range": 1}, need=("vtrip_v", "ileak_trip_a"))
    vtrip = trip["vtrip_v"]

    runs = []
    for above in PACKET_ABOVE:
        run = deck.run(os.path.join(BENCHES, "packet.sp"), folder,
                       f"r1_packet_{round(1000 * above)}m", names,
                       params={"range": 1, "vn": vtrip + above, "tfire": PACKET_FIRE,
                               "tedge": 0.2e-9, "tstop": PACKET_FIRE + 25e-9},
                       need=("qpacket_c", "tpk_s"))
        runs.append(run)
    # Q_p(V) = C_p (V_M - V) + the switches' charge, so two levels give C_p and the effective
    # swing to the trip, where the switch opens in the loop
    c_p = (runs[0]["qpacket_c"] - runs[1]["qpacket_c"]) / (PACKET_ABOVE[1] - PACKET_ABOVE[0])
    dv1 = runs[0]["qpacket_c"] / c_p + PACKET_ABOVE[0]
    t_pk = runs[0]["tpk_s"]

    # the node's capacitance over the whole swing, as in RANGE = 0, to time the pre-discharges
    photodiode = {"cpd": m.C_PD, "idark": m.I_DARK}
    va = vdd - C_START_BELOW_VDD
    tstop = 20e-9 + 1.5 * (C_GUESS + m.C_PD) * (vdd - vtrip) / C_CURRENT + 50e-9
    cap = deck.run(os.path.join(BENCHES, "ramp.sp"), folder, "r1_capacitance", names,
                   params={"range": 1, "iph": C_CURRENT, "ipre": 0.0, "tpre": 30e-9, "va": va,
                           "vtrip": vtrip, "tstep": tstop / 4000, "tstop": tstop,
                           **photodiode},
                   need=("ccore_f",))
    c_swing = cap["ccore_f"] + m.C_PD

    c_node, t_det = [], []
    i_offset = m.I_DARK - trip["ileak_trip_a"]
    for current in currents:
        ipre = PRE_CURRENT
        tpre = 20.3e-9 + c_swing * (vdd - vtrip - R1_PRE_MARGIN) / (ipre + current)
        tail = c_swing * R1_PRE_MARGIN / current
        tstop = tpre + 1.5 * tail + 100e-9
        ramp = deck.run(os.path.join(BENCHES, "ramp.sp"), folder, f"r1_delay_{label(current)}",
                        names,
                        params={"range": 1, "iph": current, "ipre": ipre, "tpre": tpre,
                                "va": vtrip + R1_CAP_FROM, "vtrip": vtrip,
                                "tstep": min(tail / 1000, 20e-9), "tstop": tstop, **photodiode},
                        need=("tdet_s", "ccore_f"))
        # The deck takes the node's charge at the photocurrent and the dark current; the leakage
        # where the node sits slows the ramp too. M is joined to the node in the ramp, so C_p
        # comes off.
        total = (ramp["ccore_f"] + m.C_PD) * (current + i_offset) / (current + m.I_DARK)
        c_node.append(total - c_p)
        # At 10 pA the ramp passes 20 uV, the trip's resolution, in about 0.2 us, and TRIG may
        # cross mid-supply a few ns either side of the DC trip; a delay below zero is held at
        # zero, which moves a period of 0.5 ms by nothing that shows.
        t_det.append(max(ramp["tdet_s"], 0.0))

    data = {
        "source": "model/bench.py --range 1 block decks benches/model/{trip,packet,ramp}.sp",
        "corner": names["SIGNOFF_CORNER"],
        "vdd": vdd,
        "temp": float(names["SIGNOFF_TEMP"]),
        "c_p_f": c_p,
        "dv1_v": dv1,
        "v_trip_v": vtrip,
        "i_leak_a": trip["ileak_trip_a"],
        "t_pk_s": t_pk,
        "currents_a": list(currents),
        "c_node_f": c_node,
        "t_det_s": t_det,
    }
    path = os.path.join(folder, "model_params_r1.json")
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(data, handle, indent=1)
    return m.load_params1(path)


def loop_rate1(names, folder, p, current):
    """The whole loop's rate in RANGE = 1, over two periods from the third pulse."""
    period = 1 / m.rate1(p, current)
    first, periods = 3, 2
    tstop = 250e-9 + period * (first + periods + 1.5)
    run = deck.run(os.path.join(BENCHES, "loop_range.sp"), folder, f"r1_loop_{label(current)}",
                   names,
                   params={"iph": current, "nfirst": first, "nper": periods,
                           "tstep": tstop / 1500, "tstop": tstop},
                   need=("rate_hz",))
    return run["rate_hz"]


def main_range1(names, folder, currents):
    p = block_params1(names, folder, currents)
    rows = []
    for current in currents:
        f_loop = loop_rate1(names, folder, p, current)
        rows.append((current, f_loop, float(m.rate1(p, current))))
    with open(os.path.join(folder, "model_rates_r1.csv"), "w", encoding="utf-8") as handle:
        handle.write("current_a,rate_loop_hz,rate_model_hz\n")
        for row in rows:
            handle.write(",".join(f"{x:.9g}" for x in row) + "\n")
    errors = {current: 100 * abs(f_model - f_loop) / f_loop for current, f_loop, f_model in rows}
    for name, current in COMPARED_R1.items():
        if current in errors:
            print(f"{name} = {errors[current]:.4f}")
    for current, error in errors.items():
        if current not in COMPARED_R1.values():
            print(f"err_r1_{label(current)}_pct = {error:.4f}")
    print(f"err_r1_max_pct = {max(errors.values()):.4f}")
    print(f"c_p_ff = {1e15 * p.c_p:.3f}")
    print(f"dv1_v = {p.dv1:.5f}")
    print(f"packet_fc = {1e15 * m.packet(p):.4f}")
    print(f"ileak_r1_pa = {1e12 * p.i_leak:.4f}")
    print(f"tpk_ns = {1e9 * p.t_pk:.4f}")
    return 0


def loop_rate(names, folder, p, current):
    period = 1 / m.rate(p, current)
    first, periods = max(2, math.ceil(LOOP_SETTLE / period)), 2
    tstop = 50e-9 + period * (first + periods + 1.5)
    tstep = min(max(period / 2000, 10e-12), 20e-9)
    tag = label(current)
    run = deck.run(os.path.join(BENCHES, "loop.sp"), folder, f"loop_{tag}", names,
                   params={"iph": current, "nfirst": first, "nper": periods, "tstep": tstep,
                           "tstop": tstop},
                   need=("rate_hz",))
    return run["rate_hz"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sweep", choices=sorted(SWEEPS), default="ci")
    parser.add_argument("--range", type=int, choices=(0, 1), default=0, dest="range_pin",
                        help="the RANGE pin: 0 for the specification's range, 1 for low light")
    args = parser.parse_args()
    if args.range_pin == 1:
        try:
            names = environment()
            return main_range1(names, names["SIGNOFF_DIR"], SWEEPS_R1[args.sweep])
        except (deck.SimulationError, m.ParameterError, ValueError) as err:
            print(f"model bench failed: {err}", file=sys.stderr)
            return 1
    try:
        names = environment()
        folder = names["SIGNOFF_DIR"]
        currents = SWEEPS[args.sweep]
        p = block_params(names, folder, currents)
        rows = []
        for current in currents:
            f_loop = loop_rate(names, folder, p, current)
            f_model = float(m.rate(p, current))
            corrected = m.current_from_rate(p, f_loop)
            rows.append((current, f_loop, f_model, corrected))
    except (deck.SimulationError, m.ParameterError, ValueError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "model_rates.csv"), "w", encoding="utf-8") as handle:
        handle.write("current_a,rate_loop_hz,rate_model_hz,current_corrected_a\n")
        for row in rows:
            handle.write(",".join(f"{x:.9g}" for x in row) + "\n")

    errors = {current: 100 * abs(f_model - f_loop) / f_loop
              for current, f_loop, f_model, _ in rows}
    for name, current in COMPARED.items():
        print(f"{name} = {errors[current]:.4f}")
    inside = [row for row in rows if RANGE[0] <= row[0] <= RANGE[1]]
    lin = m.linearity_error([row[0] for row in inside], [row[3] for row in inside])
    print(f"lin_err_pct = {lin:.4f}")

    # the same at every current of the sweep, and the worst
    for current, error in errors.items():
        if current not in COMPARED.values():
            print(f"err_{label(current)}_pct = {error:.4f}")
    print(f"err_max_pct = {max(errors.values()):.4f}")
    print(f"c_node_ff = {1e15 * p.c_node:.3f}")
    print(f"vtrip_v = {p.v_trip:.5f}")
    print(f"tdead_1u_ns = {1e9 * float(m.dead_time(p, 1e-6)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
