"""Petlux behavioural model: pulse rate, noise, window count and the inverse.

The photocurrent I and the photodiode's dark current discharge the integration node, which the
reset switch's leakage I_leak charges back. Each period the node ramps from V_start, where the
reset left it, down to the detector's trip V_trip, and then the detector delay and the reset
pulse add a dead time in which the current is lost to the reset:

    I_net(I)  = I + I_dark - I_leak
    dV(I)     = V_start(I) - V_trip
    t_dead(I) = t_det(I) + t_rst(I)
    C_node    = C_core + C_pd
    f(I)      = I_net / (C_node dV(I) + I_net t_dead(I))

V_start, t_det and t_rst depend on the current (the switch's IR drop, the ramp's slope at the
trip), so they are tables against I, read in log(I) between the characterised currents and held
at the ends beyond them. All parameters come from block benches at one corner (model/bench.py).
From 100 nA up, V_start is where a straight ramp on C_node would start to reach the trip in the
ramp time that the reset bench measures. The node's capacitance grows towards the trip, and
less so at a fast slope, so the charge of a fast ramp is not C_node times the real swing.

Noise, per period, as a fraction of the period (the ramp's share of it):

    kT/C reset noise      sqrt(kT / C_node) / dV
    threshold noise       vn_trip / dV            (an estimate from .noise)
    photocurrent shot     1 / sqrt(C_node dV / q)

In the low-light range (RANGE = 1) the reset switch stays off and a packet capacitor C_p on a
node M sets the charge of each period. Between pulses a packet switch joins M to the
integration node, so the two ramp down together. Each pulse opens the switch, precharges M
towards VDD and closes the switch again, and M shares its charge into the node. The charge that
the precharge adds per period is C_p times M's swing from the level where the switch opened to
the precharge's. The switch opens t_det + t_pk after the node passes the trip, while the node
and M fall at I_net / (C_p + C_node), so

    dV1       = Q_p / C_p                   (Q_p: a packet into a node held at the trip)
    f1(I)     = I_net1 / (C_p dV1 + I_net1 (t_det(I) + t_pk) C_p / (C_p + C_node(I)))

This is the plan's transfer with the packet C_p dV1 in place of C_s dV1 and the switch's
opening in place of the reset width, because the drawn core joins M between pulses instead
of within them (doc/failures.rst, "The packet did not settle inside the pulse at ss"). I_net1
takes the leakage where the node sits, just above the trip. Q_p includes the switches' own
charge, so dV1 is an effective swing. C_node(I) is the node's capacitance without M over the
last tens of millivolts above the trip at the slope of I, and t_pk runs from the detector's
edge to the packet switch opening.

The window count is the pulses in 64, 512, 4096 or 32768 CLK cycles (WSEL 0 to 3), saturated at
65535 with OVF. The inverse gives the photocurrent for a measured rate or count, which is the
correction of the dead-time compression and the leakage.
"""

import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# the bench photodiode of the specification: 30 fF junction and 50 fA dark current
C_PD = 30e-15
I_DARK = 50e-15

WINDOW_CYCLES = (64, 512, 4096, 32768)
COUNT_MAX = 65535

# the widest current that the inverse searches, in amperes
I_SEARCH = (1e-15, 1e-2)

REQUIRED_R1 = ("corner", "vdd", "temp", "c_p_f", "dv1_v", "v_trip_v", "i_leak_a", "t_pk_s",
               "currents_a", "c_node_f", "t_det_s")
TABLES_R1 = ("c_node_f", "t_det_s")

REQUIRED = ("corner", "vdd", "temp", "c_core_f", "v_trip_v", "i_leak_a",
            "currents_a", "v_start_v", "t_det_s", "t_rst_s")
TABLES = ("v_start_v", "t_det_s", "t_rst_s")


class ParameterError(ValueError):
    """A parameter file or set that the model cannot use."""


@dataclass(frozen=True)
class Params:
    """Block figures at one corner. Units are SI."""

    corner: str
    vdd: float
    temp: float
    c_core: float
    v_trip: float
    i_leak: float
    currents: np.ndarray
    v_start: np.ndarray
    t_det: np.ndarray
    t_rst: np.ndarray
    vn_trip: float = float("nan")
    c_pd: float = C_PD
    i_dark: float = I_DARK
    source: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def c_node(self):
        return self.c_core + self.c_pd


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return value


def _currents_and_tables(data, required, table_keys):
    """The checked current list and the tables against it, from a parameter dictionary."""
    missing = [key for key in required if key not in data]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    currents = data["currents_a"]
    if not isinstance(currents, list) or len(currents) < 2:
        raise ParameterError("currents_a needs two or more currents")
    currents = np.array([_number(x, "currents_a") for x in currents])
    if np.any(currents <= 0) or np.any(np.diff(currents) <= 0):
        raise ParameterError("currents_a must be positive and rising")
    tables = {}
    for key in table_keys:
        values = data[key]
        if not isinstance(values, list) or len(values) != len(currents):
            raise ParameterError(f"{key} needs one value for each current")
        tables[key] = np.array([_number(x, key) for x in values])
    return currents, tables


def read_json(path):
    """A JSON file's data; a missing or garbled file raises ParameterError."""
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as err:
        raise ParameterError(f"cannot read {path}: {err}") from err
    except json.JSONDecodeError as err:
        raise ParameterError(f"{path} is not JSON: {err}") from err


def params_from_dict(data):
    """Checked parameters from a dictionary as written by model/bench.py."""
    if not isinstance(data, dict):
        raise ParameterError("parameters are not a table")
    currents, tables = _currents_and_tables(data, REQUIRED, TABLES)
    p = Params(
        corner=str(data["corner"]),
        vdd=_number(data["vdd"], "vdd"),
        temp=_number(data["temp"], "temp"),
        c_core=_number(data["c_core_f"], "c_core_f"),
        v_trip=_number(data["v_trip_v"], "v_trip_v"),
        i_leak=_number(data["i_leak_a"], "i_leak_a"),
        currents=currents,
        v_start=tables["v_start_v"],
        t_det=tables["t_det_s"],
        t_rst=tables["t_rst_s"],
        vn_trip=_number(data["vn_trip_v"], "vn_trip_v") if data.get("vn_trip_v") is not None
        else float("nan"),
        c_pd=_number(data.get("c_pd_f", C_PD), "c_pd_f"),
        i_dark=_number(data.get("i_dark_a", I_DARK), "i_dark_a"),
        source=str(data.get("source", "")),
    )
    if p.c_core <= 0:
        raise ParameterError("c_core_f must be positive")
    if not 0 < p.v_trip < p.vdd:
        raise ParameterError("v_trip_v must lie between 0 and vdd")
    if np.any(p.v_start <= p.v_trip):
        raise ParameterError("v_start_v must lie above v_trip_v")
    if np.any(p.t_rst <= 0) or np.any(p.t_det + p.t_rst <= 0):
        raise ParameterError("t_rst_s and the dead time must be positive")
    return p


def params_to_dict(p):
    data = {
        "source": p.source,
        "corner": p.corner,
        "vdd": p.vdd,
        "temp": p.temp,
        "c_core_f": p.c_core,
        "c_pd_f": p.c_pd,
        "i_dark_a": p.i_dark,
        "v_trip_v": p.v_trip,
        "i_leak_a": p.i_leak,
        "vn_trip_v": None if math.isnan(p.vn_trip) else p.vn_trip,
        "currents_a": [float(x) for x in p.currents],
        "v_start_v": [float(x) for x in p.v_start],
        "t_det_s": [float(x) for x in p.t_det],
        "t_rst_s": [float(x) for x in p.t_rst],
    }
    data.update(p.extra)
    return data


def load_params(path):
    """Parameters from a JSON file; a missing or garbled file raises ParameterError."""
    return params_from_dict(read_json(path))


def save_params(p, path):
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(params_to_dict(p), handle, indent=1)
        handle.write("\n")


def _table(p, values, current):
    """A table against current, linear in log(I), held at its ends."""
    x = np.log(np.clip(current, p.currents[0], p.currents[-1]))
    return np.interp(x, np.log(p.currents), values)


def net_current(p, current):
    return np.asarray(current, dtype=float) + p.i_dark - p.i_leak


def swing(p, current):
    """dV(I) = V_start(I) - V_trip."""
    return _table(p, p.v_start, current) - p.v_trip


def dead_time(p, current):
    """t_dead(I) = t_det(I) + t_rst(I)."""
    return _table(p, p.t_det, current) + _table(p, p.t_rst, current)


def rate(p, current):
    """Pulse rate f(I) in Hz for a photocurrent I in A."""
    i_net = net_current(p, current)
    if np.any(i_net <= 0):
        raise ValueError("the leakage exceeds the photocurrent: no pulses")
    return i_net / (p.c_node * swing(p, current) + i_net * dead_time(p, current))


def compression(p, current):
    """Fraction of the ideal rate lost to the dead time, f t_dead."""
    return rate(p, current) * dead_time(p, current)


def current_from_rate(p, f, bounds=I_SEARCH):
    """The photocurrent that gives the rate f: the model's correction.

    The search stays within bounds, in amperes, and a rate that no current there gives raises
    ValueError.
    """
    f = float(f)
    if not f > 0:
        raise ValueError("a rate must be positive")

    def gap(log_i):
        return math.log(rate(p, math.exp(log_i))) - math.log(f)

    # below the current that the leakage cancels there are no pulses
    lo, hi = (math.log(x) for x in bounds)
    if p.i_leak > p.i_dark:
        lo = max(lo, math.log((p.i_leak - p.i_dark) * (1 + 1e-6)))
    if gap(lo) > 0 or gap(hi) < 0:
        raise ValueError(f"rate {f:g} Hz lies outside the model's range")
    return math.exp(brentq(gap, lo, hi, xtol=1e-12, rtol=1e-12))


@dataclass(frozen=True)
class Params1:
    """Block figures of the low-light range at one corner. Units are SI."""

    corner: str
    vdd: float
    temp: float
    c_p: float
    dv1: float
    v_trip: float
    i_leak: float
    t_pk: float
    currents: np.ndarray
    c_node: np.ndarray
    t_det: np.ndarray
    i_dark: float = I_DARK
    source: str = ""


def params1_from_dict(data):
    """Checked RANGE = 1 parameters from a dictionary as written by model/bench.py."""
    if not isinstance(data, dict):
        raise ParameterError("parameters are not a table")
    currents, tables = _currents_and_tables(data, REQUIRED_R1, TABLES_R1)
    p = Params1(
        corner=str(data["corner"]),
        vdd=_number(data["vdd"], "vdd"),
        temp=_number(data["temp"], "temp"),
        c_p=_number(data["c_p_f"], "c_p_f"),
        dv1=_number(data["dv1_v"], "dv1_v"),
        v_trip=_number(data["v_trip_v"], "v_trip_v"),
        i_leak=_number(data["i_leak_a"], "i_leak_a"),
        t_pk=_number(data["t_pk_s"], "t_pk_s"),
        currents=currents,
        c_node=tables["c_node_f"],
        t_det=tables["t_det_s"],
        i_dark=_number(data.get("i_dark_a", I_DARK), "i_dark_a"),
        source=str(data.get("source", "")),
    )
    if p.c_p <= 0 or np.any(p.c_node <= 0):
        raise ParameterError("c_p_f and c_node_f must be positive")
    if not 0 < p.dv1 < p.vdd:
        raise ParameterError("dv1_v must lie between 0 and vdd")
    if not 0 < p.v_trip < p.vdd:
        raise ParameterError("v_trip_v must lie between 0 and vdd")
    if p.t_pk <= 0 or np.any(p.t_det + p.t_pk <= 0):
        raise ParameterError("t_pk_s and the dead time must be positive")
    return p


def params1_to_dict(p):
    return {
        "source": p.source,
        "corner": p.corner,
        "vdd": p.vdd,
        "temp": p.temp,
        "c_p_f": p.c_p,
        "dv1_v": p.dv1,
        "v_trip_v": p.v_trip,
        "i_leak_a": p.i_leak,
        "i_dark_a": p.i_dark,
        "t_pk_s": p.t_pk,
        "currents_a": [float(x) for x in p.currents],
        "c_node_f": [float(x) for x in p.c_node],
        "t_det_s": [float(x) for x in p.t_det],
    }


def load_params1(path):
    """RANGE = 1 parameters from a JSON file; a missing or garbled file raises ParameterError."""
    return params1_from_dict(read_json(path))


def packet(p):
    """C_p dV1: the charge that the precharge adds to M and the node each period."""
    return p.c_p * p.dv1


def rate1(p, current):
    """Pulse rate f1(I) in Hz in the low-light range for a photocurrent I in A."""
    i_net = np.asarray(current, dtype=float) + p.i_dark - p.i_leak
    if np.any(i_net <= 0):
        raise ValueError("the leakage exceeds the photocurrent: no pulses")
    c_node = _table(p, p.c_node, current)
    share = p.c_p / (p.c_p + c_node)
    dead = _table(p, p.t_det, current) + p.t_pk
    return i_net / (packet(p) + i_net * dead * share)


def current_from_rate1(p, f, bounds=I_SEARCH):
    """The photocurrent that gives the rate f in the low-light range: its correction."""
    f = float(f)
    if not f > 0:
        raise ValueError("a rate must be positive")

    def gap(log_i):
        return math.log(rate1(p, math.exp(log_i))) - math.log(f)

    lo, hi = (math.log(x) for x in bounds)
    if p.i_leak > p.i_dark:
        lo = max(lo, math.log((p.i_leak - p.i_dark) * (1 + 1e-6)))
    if gap(lo) > 0 or gap(hi) < 0:
        raise ValueError(f"rate {f:g} Hz lies outside the model's range")
    return math.exp(brentq(gap, lo, hi, xtol=1e-15, rtol=1e-12))


def window_cycles(wsel):
    if wsel not in range(4):
        raise ValueError("WSEL is 0 to 3")
    return WINDOW_CYCLES[wsel]


def window_count(f, f_clk, wsel):
    """COUNT and OVF for a rate f: the pulses in one window, to the LSB.

    Returns (count, ovf, lsb_fraction): the count rounded down (a window holds either it or one
    more, by phase), the overflow flag, and one LSB as a fraction of the count.
    """
    pulses = f * window_cycles(wsel) / f_clk
    count = int(math.floor(pulses))
    if count > COUNT_MAX:
        return COUNT_MAX, True, 1 / COUNT_MAX
    return count, False, (1 / count if count else math.inf)


def current_from_count(p, count, f_clk, wsel):
    """The photocurrent that a window's COUNT stands for, with the model's correction."""
    if count <= 0 or count >= COUNT_MAX:
        raise ValueError("COUNT must lie between 1 and 65534 to give a current")
    return current_from_rate(p, count * f_clk / window_cycles(wsel))


def ramp_fraction(p, current):
    i_net = net_current(p, current)
    ramp = p.c_node * swing(p, current)
    return ramp / (ramp + i_net * dead_time(p, current))


def ktc_jitter(p, current):
    """Period jitter from the reset's kT/C noise, as a fraction of the period."""
    kt = BOLTZMANN * (p.temp + 273.15)
    return math.sqrt(kt / p.c_node) / swing(p, current) * ramp_fraction(p, current)


def threshold_jitter(p, current):
    """Period jitter from the detector's noise at the trip: an estimate from .noise."""
    return p.vn_trip / swing(p, current) * ramp_fraction(p, current)


def shot_jitter(p, current):
    """The photocurrent's own shot noise per period, 1/sqrt(N) of the packet's electrons."""
    electrons = p.c_node * swing(p, current) / ELECTRON
    return 1 / np.sqrt(electrons) * ramp_fraction(p, current)


def linearity_error(true_currents, corrected_currents):
    """Largest error of the corrected currents against the straight line, in percent.

    The straight line passes through the origin. Its gain is the mean of the ratios of corrected
    to true current, which fits them best in least squares, so a gain error is not a linearity
    error (the model rows hold the gain).
    """
    true_currents = np.asarray(true_currents, dtype=float)
    corrected_currents = np.asarray(corrected_currents, dtype=float)
    if true_currents.shape != corrected_currents.shape or true_currents.size < 2:
        raise ValueError("linearity needs two or more matched currents")
    ratio = corrected_currents / true_currents
    gain = float(np.mean(ratio))
    return float(np.max(np.abs(ratio / gain - 1)) * 100)
