"""Petlux model over temperature, supply and process, and its one-point calibration.

Each grid point is one parameter set of petlux_model, taken by the block decks at one process,
temperature and supply. Every process has five points: 0, 27 and 70 C at 1.8 V, and 1.62 and
1.98 V at 27 C. A parameter q between them is the temperature curve at 1.8 V shifted by the
supply's own change at 27 C:

    q(T, V) = q_T(T) + q_V(V) - q(27 C, 1.8 V)

where q_T and q_V are monotone cubic (PCHIP) interpolants through the three points of each
axis, so q is exact at a grid point and stays within its neighbours along either axis.

The tables against current cover the characterised sweep, and a current outside them, or a rate
that no current inside them gives, raises ValueError rather than holding the end values.

A part of unknown process is calibrated by one rate or count at a known current, temperature
and supply. The model finds the point on the MOS process line ss - tt - ff (nominal res and
cap) whose rate there matches, blends the parameters of its two neighbours at that position, and
then uses the blend at every other temperature and supply. A part whose rate lies beyond ss or ff
keeps the end process and scales its node capacitance to match.

A second reading at a higher current, where the dead time takes a larger share of the period,
tells a res-cap shift from a MOS shift of the same gain, because res and cap move the one-shot's
reset width with the node. The two readings place the part in the plane of the MOS line and the
res-cap line (tt_rclow - tt - tt_rchigh), whose shifts from tt add. A part that the plane places
outside the grid's square is put on the MOS line by its first reading, with the dead time
(t_det and t_rst together) scaled to match the second.
"""

import json
import math
import os

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, root

import petlux_model as m

TEMPS = (0.0, 27.0, 70.0)
VDDS = (1.62, 1.8, 1.98)
REFERENCE = (27.0, 1.8)
# the MOS process line of the calibration, slow to fast, at nominal res and cap, and the res-cap
# line at typical MOS, low to high
PROCESS_LINE = ("ss", "tt", "ff")
RC_LINE = ("tt_rclow", "tt", "tt_rchigh")
# Two readings that the plane of both lines places further than this outside its square, in
# steps of one corner, are not a mix of the grid's processes (a MOS skew such as sf or fs does
# this). Such a part goes on the MOS line with its dead time scaled instead.
PLANE_MARGIN = 0.25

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


# a current or rate at a table's end, read back from JSON or solved for, still counts as inside
EDGE = 1e-9


def check_current(currents, current):
    current = np.asarray(current, dtype=float)
    if np.any(current < currents[0] * (1 - EDGE)) or np.any(current > currents[-1] * (1 + EDGE)):
        raise ValueError(f"photocurrent lies outside the grid's tables, "
                         f"{currents[0]:g} to {currents[-1]:g} A")


def reach(p, f):
    """The photocurrent for the rate f, searched within the tables of p."""
    lowest, highest = (float(m.rate(p, x)) for x in (p.currents[0], p.currents[-1]))
    if highest < f <= highest * (1 + EDGE):
        return float(p.currents[-1])
    if lowest * (1 - EDGE) <= f < lowest:
        return float(p.currents[0])
    if not lowest <= f <= highest:
        raise ValueError(f"rate {f:g} Hz lies outside the grid's tables at {p.corner}, "
                         f"{lowest:g} to {highest:g} Hz")
    return m.current_from_rate(p, f, bounds=(p.currents[0] * (1 - EDGE),
                                             p.currents[-1] * (1 + EDGE)))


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
        self.currents = processes[PROCESS_LINE[0]].currents
        for process in processes.values():
            if not np.array_equal(process.currents, self.currents):
                raise m.ParameterError("the processes have different current tables")

    def params(self, process, temp, vdd):
        if process not in self.processes:
            raise ValueError(f"no process {process!r} in the grid")
        return self.processes[process].params(temp, vdd)

    def rate(self, process, current, temp, vdd):
        check_current(self.currents, current)
        return m.rate(self.params(process, temp, vdd), current)

    def current_from_rate(self, process, f, temp, vdd):
        return reach(self.params(process, temp, vdd), float(f))

    def current_from_count(self, process, count, f_clk, wsel, temp, vdd):
        return self.current_from_rate(process, rate_from_count(count, f_clk, wsel), temp, vdd)

    def calibrate(self, current, temp, vdd, rate=None, count=None, f_clk=None, wsel=None):
        """A part of unknown process from readings at known currents.

        current, and either rate or count, are one value or a pair. One reading places the part
        on the MOS line. A pair places it in the plane of the MOS and res-cap lines, or on the
        MOS line with its dead time scaled where the plane cannot hold it.
        """
        if (rate is None) == (count is None):
            raise ValueError("give either a rate or a count")
        currents = np.atleast_1d(np.asarray(current, dtype=float))
        if count is not None:
            if f_clk is None or wsel is None:
                raise ValueError("a count needs f_clk and wsel")
            rates = np.array([rate_from_count(c, f_clk, wsel) for c in np.atleast_1d(count)])
        else:
            rates = np.atleast_1d(np.asarray(rate, dtype=float))
        if currents.ndim != 1 or currents.size not in (1, 2) or rates.shape != currents.shape:
            raise ValueError("give one or two currents, and one reading for each")
        if currents.size == 2 and currents[0] == currents[1]:
            raise ValueError("the two calibration currents must differ")
        order = np.argsort(currents)
        return Calibration(self, currents[order], temp, vdd, rates[order])


def rate_from_count(count, f_clk, wsel):
    if not 0 < count < m.COUNT_MAX:
        raise ValueError("COUNT must lie between 1 and 65534 to give a current")
    return count * f_clk / m.window_cycles(wsel)


def blend(first, second, weight):
    return {key: (1 - weight) * np.asarray(first[key]) + weight * np.asarray(second[key])
            for key in first}


def along(grid, line, position, temp, vdd):
    """Quantities at a position on a line of processes, straight on beyond its ends."""
    index = min(max(int(math.floor(position)), 0), len(line) - 2)
    slow = grid.processes[line[index]].quantities(temp, vdd)
    fast = grid.processes[line[index + 1]].quantities(temp, vdd)
    return blend(slow, fast, position - index)


class Calibration:
    """One part: where its readings place it among the grid's processes.

    position lies on the MOS line (0 ss, 1 tt, 2 ff) and rc on the res-cap line (0 low, 1
    nominal, 2 high). scale multiplies the node capacitance and dead the dead time. placed says
    how the part was placed: "line", "plane" or "line, dead time scaled".
    """

    def __init__(self, grid, currents, temp, vdd, rates):
        if not np.all(rates > 0):
            raise ValueError("a calibration rate must be positive")
        check_conditions(temp, vdd)
        check_current(grid.currents, currents)
        self.grid = grid
        self.currents = tuple(float(x) for x in currents)
        self.rates = tuple(float(x) for x in rates)
        self.current = self.currents[0]
        self.measured = self.rates[0]
        self.temp = temp
        self.vdd = vdd
        self.rc, self.scale, self.dead = 1.0, 1.0, 1.0
        self.placed = "line"
        if len(self.currents) == 2:
            found = self.in_plane() if all(name in grid.processes for name in RC_LINE) else None
            if found is not None:
                self.position, self.rc = found
                self.placed = "plane"
                return
            self.dead = self.solve(lambda dead: self.gap(1, *self.on_line(dead), dead=dead),
                                   0.05, 20)
            self.placed = "line, dead time scaled"
        self.position, self.scale = self.on_line(self.dead)

    def gap(self, index, position, scale=1.0, rc=1.0, dead=1.0):
        p = self.params(self.temp, self.vdd, position, scale, rc, dead)
        return math.log(float(m.rate(p, self.currents[index])) / self.rates[index])

    @staticmethod
    def solve(gap, lo, hi):
        try:
            return brentq(gap, lo, hi, xtol=1e-14)
        except ValueError as err:
            raise ValueError("the calibration readings lie beyond what the grid can match") \
                from err

    def on_line(self, dead):
        """Position on the MOS line, and the node's scale beyond its ends, for the first reading."""
        last = float(len(PROCESS_LINE) - 1)
        if self.gap(0, 0.0, dead=dead) >= 0:
            position = 0.0
        elif self.gap(0, last, dead=dead) <= 0:
            position = last
        else:
            return brentq(lambda x: self.gap(0, x, dead=dead), 0, last, xtol=1e-12), 1.0
        return position, self.solve(lambda s: self.gap(0, position, s, dead=dead), 0.2, 5)

    def in_plane(self):
        """The MOS and res-cap positions that match both readings, or None outside the square."""
        found = root(lambda x: [self.gap(0, x[0], rc=x[1]), self.gap(1, x[0], rc=x[1])],
                     [1.0, 1.0], method="hybr", options={"xtol": 1e-12})
        position, rc = found.x
        ends = (-PLANE_MARGIN, len(PROCESS_LINE) - 1 + PLANE_MARGIN)
        if not found.success or max(abs(x) for x in found.fun) > 1e-9:
            return None
        if not all(ends[0] <= x <= ends[1] for x in (position, rc)):
            return None
        return float(position), float(rc)

    def params(self, temp, vdd, position=None, scale=None, rc=None, dead=None):
        position = self.position if position is None else position
        scale = self.scale if scale is None else scale
        rc = self.rc if rc is None else rc
        dead = self.dead if dead is None else dead
        q = along(self.grid, PROCESS_LINE, position, temp, vdd)
        if rc != 1.0:
            shifted = along(self.grid, RC_LINE, rc, temp, vdd)
            typical = self.grid.processes["tt"].quantities(temp, vdd)
            q = {key: q[key] + shifted[key] - np.asarray(typical[key]) for key in q}
        typical = self.grid.processes["tt"]
        q["c_core"] = scale * (q["c_core"] + typical.c_pd) - typical.c_pd
        q["t_det"] = dead * q["t_det"]
        q["t_rst"] = dead * q["t_rst"]
        corner = (f"calibrated {position:.4f} on {'-'.join(PROCESS_LINE)}, {rc:.4f} on res and "
                  f"cap low-nominal-high, dead time x{dead:.4f}, {temp:g} C {vdd:g} V")
        return params_from_quantities(q, typical.currents, temp, vdd, corner, typical.c_pd,
                                      typical.i_dark)

    def rate(self, current, temp, vdd):
        check_current(self.grid.currents, current)
        return m.rate(self.params(temp, vdd), current)

    def current_from_rate(self, f, temp, vdd):
        return reach(self.params(temp, vdd), float(f))

    def current_from_count(self, count, f_clk, wsel, temp, vdd):
        return self.current_from_rate(rate_from_count(count, f_clk, wsel), temp, vdd)


def points_by_process(data, parse):
    """{process: {(temp, vdd): parameters}} from a grid file's data, each point read by parse."""
    if not isinstance(data, dict) or not isinstance(data.get("points"), list):
        raise m.ParameterError("a grid needs a list of points")
    points = {}
    for entry in data["points"]:
        if not isinstance(entry, dict) or "process" not in entry:
            raise m.ParameterError("a grid point needs its process")
        p = parse(entry)
        key = (round(p.temp, 6), round(p.vdd, 6))
        points.setdefault(str(entry["process"]), {})[key] = p
    return points


def grid_from_dict(data):
    points = points_by_process(data, m.params_from_dict)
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
