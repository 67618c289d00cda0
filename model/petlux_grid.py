"""Petlux model over temperature, supply and process, and its one-point calibration.

Each grid point is one parameter set of petlux_model, taken by the block decks at one process,
temperature and supply. Every process has five points: 0, 27 and 70 C at 1.8 V, and 1.62 and
1.98 V at 27 C. A parameter q between them is the temperature curve at 1.8 V shifted by the
supply's own change at 27 C:

    q(T, V) = q_T(T) + q_V(V) - q(27 C, 1.8 V)

where q_T and q_V are monotone cubic (PCHIP) interpolants through the three points of each
axis, so q is exact at a grid point and stays within its neighbours along either axis.

A part of unknown process is calibrated by one rate or count at a known current, temperature
and supply. The model finds the point on the MOS process line ss - tt - ff (nominal res and
cap) whose rate there matches, blends the parameters of its two neighbours at that position, and
then uses the blend at every other temperature and supply. A part whose rate lies beyond ss or ff
keeps the end process and scales its node capacitance to match.
"""

import json
import math
import os

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

import petlux_model as m

TEMPS = (0.0, 27.0, 70.0)
VDDS = (1.62, 1.8, 1.98)
REFERENCE = (27.0, 1.8)
# the MOS process line of the calibration, slow to fast, at nominal res and cap
PROCESS_LINE = ("ss", "tt", "ff")

# quantities that are interpolated: scalars, then tables against current
SCALARS = ("c_core", "trip_drop", "i_leak", "vn_trip")
TABLES = ("start_rise", "t_det", "t_rst")


def quantities(p):
    """The interpolated quantities of one parameter set: levels are taken against VDD."""
    return {
        "c_core": p.c_core,
        "trip_drop": p.vdd - p.v_trip,
        "i_leak": p.i_leak,
        "vn_trip": p.vn_trip,
        "start_rise": p.v_start - p.vdd,
        "t_det": p.t_det,
        "t_rst": p.t_rst,
    }


def params_from_quantities(q, currents, temp, vdd, corner, c_pd, i_dark):
    return m.Params(
        corner=corner, vdd=vdd, temp=temp, c_core=float(q["c_core"]),
        v_trip=vdd - float(q["trip_drop"]), i_leak=float(q["i_leak"]), currents=currents,
        v_start=vdd + np.asarray(q["start_rise"]), t_det=np.asarray(q["t_det"]),
        t_rst=np.asarray(q["t_rst"]), vn_trip=float(q["vn_trip"]), c_pd=c_pd, i_dark=i_dark,
        source=corner)


def check_conditions(temp, vdd):
    if not TEMPS[0] <= temp <= TEMPS[-1]:
        raise ValueError(f"temperature {temp:g} C lies outside {TEMPS[0]:g} to {TEMPS[-1]:g} C")
    if not VDDS[0] - 1e-9 <= vdd <= VDDS[-1] + 1e-9:
        raise ValueError(f"supply {vdd:g} V lies outside {VDDS[0]:g} to {VDDS[-1]:g} V")


class Process:
    """The five grid points of one process and their interpolation."""

    def __init__(self, name, points):
        self.name = name
        self.points = points
        missing = [key for key in self.keys() if key not in points]
        if missing:
            raise m.ParameterError(
                f"{name}: no grid point at " + ", ".join(f"{t:g} C {v:g} V" for t, v in missing))
        first = points[REFERENCE]
        self.currents = first.currents
        for key, p in points.items():
            if not np.array_equal(p.currents, self.currents):
                raise m.ParameterError(f"{name}: currents differ at {key[0]:g} C {key[1]:g} V")
            if p.c_pd != first.c_pd or p.i_dark != first.i_dark:
                raise m.ParameterError(f"{name}: photodiode differs at {key[0]:g} C {key[1]:g} V")
        self.c_pd = first.c_pd
        self.i_dark = first.i_dark
        along_temp = [quantities(points[(t, REFERENCE[1])]) for t in TEMPS]
        along_vdd = [quantities(points[(REFERENCE[0], v)]) for v in VDDS]
        self.centre = quantities(first)
        self.by_temp = {key: PchipInterpolator(TEMPS, np.array([q[key] for q in along_temp]))
                        for key in SCALARS + TABLES}
        self.by_vdd = {key: PchipInterpolator(VDDS, np.array([q[key] for q in along_vdd]))
                       for key in SCALARS + TABLES}

    @staticmethod
    def keys():
        keys = [(t, REFERENCE[1]) for t in TEMPS]
        keys += [(REFERENCE[0], v) for v in VDDS if v != REFERENCE[1]]
        return keys

    def quantities(self, temp, vdd):
        check_conditions(temp, vdd)
        return {key: self.by_temp[key](temp) + self.by_vdd[key](vdd) - self.centre[key]
                for key in SCALARS + TABLES}

    def params(self, temp, vdd):
        corner = f"{self.name} {temp:g} C {vdd:g} V"
        return params_from_quantities(self.quantities(temp, vdd), self.currents, temp, vdd,
                                      corner, self.c_pd, self.i_dark)


class Grid:
    """The model at every characterised process, with the die temperature and supply."""

    def __init__(self, processes, source=""):
        self.processes = processes
        self.source = source
        for name in PROCESS_LINE:
            if name not in processes:
                raise m.ParameterError(f"the grid has no process {name}")
        currents = processes[PROCESS_LINE[0]].currents
        for process in processes.values():
            if not np.array_equal(process.currents, currents):
                raise m.ParameterError("the processes have different current tables")

    def params(self, process, temp, vdd):
        if process not in self.processes:
            raise ValueError(f"no process {process!r} in the grid")
        return self.processes[process].params(temp, vdd)

    def rate(self, process, current, temp, vdd):
        return m.rate(self.params(process, temp, vdd), current)

    def current_from_rate(self, process, f, temp, vdd):
        return m.current_from_rate(self.params(process, temp, vdd), f)

    def current_from_count(self, process, count, f_clk, wsel, temp, vdd):
        return m.current_from_count(self.params(process, temp, vdd), count, f_clk, wsel)

    def calibrate(self, current, temp, vdd, rate=None, count=None, f_clk=None, wsel=None):
        """A part of unknown process from one rate, or one count, at a known current."""
        if (rate is None) == (count is None):
            raise ValueError("give either a rate or a count")
        if count is not None:
            if f_clk is None or wsel is None:
                raise ValueError("a count needs f_clk and wsel")
            rate = count * f_clk / m.window_cycles(wsel)
        return Calibration(self, current, temp, vdd, float(rate))


def blend(first, second, weight):
    return {key: (1 - weight) * np.asarray(first[key]) + weight * np.asarray(second[key])
            for key in first}


class Calibration:
    """One part: its position on the process line and its node-capacitance scale."""

    def __init__(self, grid, current, temp, vdd, rate):
        if not rate > 0:
            raise ValueError("a calibration rate must be positive")
        check_conditions(temp, vdd)
        self.grid = grid
        self.current = current
        self.temp = temp
        self.vdd = vdd
        self.measured = rate
        self.scale = 1.0
        last = len(PROCESS_LINE) - 1

        def gap(position):
            return math.log(m.rate(self.params(temp, vdd, position), current) / rate)

        if gap(0) >= 0:
            self.position = 0.0
        elif gap(last) <= 0:
            self.position = float(last)
        else:
            self.position = brentq(gap, 0, last, xtol=1e-12)
        if self.position in (0.0, float(last)):
            # beyond the line: the end process with its node capacitance scaled to match
            self.scale = brentq(lambda s: math.log(m.rate(
                self.params(temp, vdd, self.position, s), current) / rate), 0.2, 5, xtol=1e-14)

    def params(self, temp, vdd, position=None, scale=None):
        position = self.position if position is None else position
        scale = self.scale if scale is None else scale
        index = min(int(math.floor(position)), len(PROCESS_LINE) - 2)
        weight = position - index
        slow = self.grid.processes[PROCESS_LINE[index]]
        fast = self.grid.processes[PROCESS_LINE[index + 1]]
        q = blend(slow.quantities(temp, vdd), fast.quantities(temp, vdd), weight)
        q["c_core"] = scale * (q["c_core"] + slow.c_pd) - slow.c_pd
        corner = f"calibrated {position:.4f} on {'-'.join(PROCESS_LINE)}, {temp:g} C {vdd:g} V"
        return params_from_quantities(q, slow.currents, temp, vdd, corner, slow.c_pd,
                                      slow.i_dark)

    def rate(self, current, temp, vdd):
        return m.rate(self.params(temp, vdd), current)

    def current_from_rate(self, f, temp, vdd):
        return m.current_from_rate(self.params(temp, vdd), f)

    def current_from_count(self, count, f_clk, wsel, temp, vdd):
        return m.current_from_count(self.params(temp, vdd), count, f_clk, wsel)


def grid_from_dict(data):
    if not isinstance(data, dict) or not isinstance(data.get("points"), list):
        raise m.ParameterError("a grid needs a list of points")
    points = {}
    for entry in data["points"]:
        if not isinstance(entry, dict) or "process" not in entry:
            raise m.ParameterError("a grid point needs its process")
        p = m.params_from_dict(entry)
        key = (round(p.temp, 6), round(p.vdd, 6))
        points.setdefault(str(entry["process"]), {})[key] = p
    processes = {name: Process(name, found) for name, found in points.items()}
    return Grid(processes, source=str(data.get("generated_by", "")))


def load_grid(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as err:
        raise m.ParameterError(f"cannot read {path}: {err}") from err
    except json.JSONDecodeError as err:
        raise m.ParameterError(f"{path} is not JSON: {err}") from err
    return grid_from_dict(data)


GRID_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "petlux_grid.json")
