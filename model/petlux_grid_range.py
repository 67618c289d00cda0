"""Petlux low-light range (RANGE = 1) over temperature, supply and process, and its calibration.

The grid points are those of the RANGE = 0 grid (petlux_grid): at each of the five processes,
0, 27 and 70 C at 1.8 V, and 1.62 and 1.98 V at 27 C. Each holds one parameter set of the
RANGE = 1 model (petlux_model.Params1) from the block decks there, and the loop's rates at
10 pA, 1 nA and 30 nA. A parameter q between the points is interpolated as in RANGE = 0,

    q(T, V) = q_T(T) + q_V(V) - q(27 C, 1.8 V)

with monotone cubic (PCHIP) curves through the three points of each axis. The leakage is
interpolated in its logarithm, because it changes by orders of magnitude over temperature.

A part is calibrated by one rate at a known current, temperature and supply, as in RANGE = 0 with
one reading: it is placed on the MOS process line ss - tt - ff by that rate and takes the blend
of its two neighbours everywhere else. A rate beyond ss or ff keeps the end process and scales
its packet capacitance.
"""

import os

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

import petlux_grid as g
import petlux_model as m

SCALARS = ("c_p", "dv1", "v_trip", "log_leak", "t_pk")
TABLES = ("c_node", "t_det")
# a leakage that reads zero or below is held at this floor before its logarithm
LEAK_FLOOR = 1e-18

GRID_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "petlux_grid_r1.json")


def quantities(p):
    return {
        "c_p": p.c_p,
        "dv1": p.dv1,
        "v_trip": p.v_trip,
        "log_leak": np.log(max(p.i_leak, LEAK_FLOOR)),
        "t_pk": p.t_pk,
        "c_node": p.c_node,
        "t_det": p.t_det,
    }


class Process1:
    """The five RANGE = 1 grid points of one process and their interpolation."""

    def __init__(self, name, points):
        self.name = name
        self.points = points
        missing = [key for key in g.Process.keys() if key not in points]
        if missing:
            raise m.ParameterError(
                f"{name}: no grid point at " + ", ".join(f"{t:g} C {v:g} V" for t, v in missing))
        first = points[g.REFERENCE]
        self.currents = first.currents
        for key, p in points.items():
            if not np.array_equal(p.currents, self.currents):
                raise m.ParameterError(f"{name}: currents differ at {key[0]:g} C {key[1]:g} V")
        self.i_dark = first.i_dark
        along_temp = [quantities(points[(t, g.REFERENCE[1])]) for t in g.TEMPS]
        along_vdd = [quantities(points[(g.REFERENCE[0], v)]) for v in g.VDDS]
        self.centre = quantities(first)
        self.by_temp = {key: PchipInterpolator(g.TEMPS, np.array([q[key] for q in along_temp]))
                        for key in SCALARS + TABLES}
        self.by_vdd = {key: PchipInterpolator(g.VDDS, np.array([q[key] for q in along_vdd]))
                       for key in SCALARS + TABLES}

    def quantities(self, temp, vdd):
        g.check_conditions(temp, vdd)
        return {key: self.by_temp[key](temp) + self.by_vdd[key](vdd) - self.centre[key]
                for key in SCALARS + TABLES}

    def params(self, temp, vdd):
        return params_from_quantities(self.quantities(temp, vdd), self.currents, temp, vdd,
                                      self.i_dark, f"RANGE = 1 grid, {self.name}")


def params_from_quantities(q, currents, temp, vdd, i_dark, source, c_p_scale=1.0):
    return m.Params1(
        corner=f"{source} {temp:g} C {vdd:g} V", vdd=vdd, temp=temp,
        c_p=float(q["c_p"]) * c_p_scale, dv1=float(q["dv1"]), v_trip=float(q["v_trip"]),
        i_leak=float(np.exp(q["log_leak"])), t_pk=float(q["t_pk"]), currents=currents,
        c_node=np.asarray(q["c_node"]), t_det=np.asarray(q["t_det"]), i_dark=i_dark,
        source=source)


class Grid1:
    """The RANGE = 1 model at every characterised process, with temperature and supply."""

    def __init__(self, processes, source=""):
        self.processes = processes
        self.source = source
        for name in g.PROCESS_LINE:
            if name not in processes:
                raise m.ParameterError(f"the grid has no process {name}")
        self.currents = processes["tt"].currents

    def params(self, process, temp, vdd):
        if process not in self.processes:
            raise ValueError(f"no process {process!r} in the grid")
        return self.processes[process].params(temp, vdd)

    def rate(self, process, current, temp, vdd):
        g.check_current(self.currents, current)
        return m.rate1(self.params(process, temp, vdd), current)

    def calibrate(self, current, temp, vdd, rate):
        """A part of unknown process from one rate at a known current, temperature and supply.

        The part is placed on the MOS process line ss - tt - ff by its rate there, and takes the
        blend of its two neighbours at every other temperature and supply. A rate beyond ss or
        ff keeps the end process and scales its packet capacitance to match.
        """
        g.check_current(self.currents, current)
        line = [self.processes[name] for name in g.PROCESS_LINE]

        def rate_at(position, scale=1.0):
            return float(m.rate1(Calibration1(line, position, scale).params(temp, vdd), current))

        ends = (0.0, float(len(line) - 1))
        # the rate rises from ss to ff: a slower reading lies below ss, a faster one above ff
        if rate < rate_at(ends[0]) or rate > rate_at(ends[1]):
            end = ends[0] if rate < rate_at(ends[0]) else ends[1]
            scale = brentq(lambda k: rate_at(end, k) / rate - 1, 0.25, 4.0, xtol=1e-12)
            return Calibration1(line, end, scale)
        position = brentq(lambda x: rate_at(x) / rate - 1, *ends, xtol=1e-12)
        return Calibration1(line, position, 1.0)


class Calibration1:
    """A part between two processes of the MOS line, or beyond an end with its C_p scaled."""

    def __init__(self, line, position, scale):
        self.line = line
        self.position = position
        self.scale = scale

    def params(self, temp, vdd):
        low = min(int(self.position), len(self.line) - 2)
        weight = self.position - low
        first, second = (self.line[i].quantities(temp, vdd) for i in (low, low + 1))
        q = {key: (1 - weight) * np.asarray(first[key]) + weight * np.asarray(second[key])
             for key in first}
        return params_from_quantities(q, self.line[0].currents, temp, vdd, self.line[0].i_dark,
                                      "RANGE = 1 calibration", self.scale)

    def rate(self, current, temp, vdd):
        return m.rate1(self.params(temp, vdd), current)

    def current_from_rate(self, f, temp, vdd):
        return m.current_from_rate1(self.params(temp, vdd), f)


def grid_from_dict(data):
    points = g.points_by_process(data, m.params1_from_dict)
    processes = {name: Process1(name, found) for name, found in points.items()}
    return Grid1(processes, source=str(data.get("generated_by", "")))


def load_grid(path=GRID_FILE):
    return grid_from_dict(m.read_json(path))
