"""Short tests of the model's grid: interpolation, calibration and the conditions it covers."""

import json
import math

import numpy as np
import pytest

import petlux_grid as g
import petlux_model as m

# swing and node capacitance of each process at 27 C and 1.8 V, and the swing's change per K
PROCESSES = {"ss": (0.63, 52e-15), "tt": (0.54, 50e-15), "ff": (0.45, 48e-15),
             "tt_rchigh": (0.54, 54e-15)}
SWING_PER_K = -1.65e-3
SWING_PER_V = 0.02


# the plane of MOS and res-cap processes: swing, node capacitance and reset width's factor
PLANE = {"ss": (0.63, 52e-15, 1.0), "tt": (0.54, 50e-15, 1.0), "ff": (0.45, 48e-15, 1.0),
         "tt_rclow": (0.54, 46e-15, 0.85), "tt_rchigh": (0.54, 54e-15, 1.15)}


def point(process, temp, vdd, dead_scale=1.0, shape=None):
    swing, c_core, reset = shape or (*PROCESSES[process], 1.0)
    swing += SWING_PER_K * (temp - 27) + SWING_PER_V * (vdd - 1.8)
    # a curved dead time, so that a straight line between points would be wrong
    dead = dead_scale * (1 + 0.3 * ((temp - 27) / 43) ** 2)
    return {
        "process": process, "source": "test grid", "corner": f"{process} {temp} {vdd}",
        "vdd": vdd, "temp": temp, "c_core_f": c_core, "v_trip_v": vdd - swing - 0.002,
        "i_leak_a": 1e-12 * (1 + temp / 10), "vn_trip_v": 0.3e-3,
        "currents_a": [1e-9, 1e-7, 1e-6],
        "v_start_v": [vdd + 0.002, vdd + 0.0015, vdd],
        "t_det_s": [40e-9 * dead, 3e-9 * dead, 2.5e-9 * dead],
        "t_rst_s": [2e-9 * dead * reset] * 3,
    }


def grid_data(processes=PROCESSES):
    points = [point(name, temp, vdd) for name in processes for temp, vdd in g.Process.keys()]
    return {"generated_by": "test", "points": points}


@pytest.fixture(name="grid")
def fixture_grid():
    return g.grid_from_dict(grid_data())


@pytest.mark.parametrize("process", sorted(PROCESSES))
@pytest.mark.parametrize("temp, vdd", g.Process.keys())
def test_grid_point_is_exact(grid, process, temp, vdd):
    alone = m.params_from_dict(point(process, temp, vdd))
    here = grid.params(process, temp, vdd)
    for current in (1e-9, 3e-8, 1e-6):
        assert grid.rate(process, current, temp, vdd) == pytest.approx(
            float(m.rate(alone, current)), rel=1e-12)
    assert here.v_trip == pytest.approx(alone.v_trip, abs=1e-12)
    assert np.allclose(here.t_det, alone.t_det, rtol=1e-12)


@pytest.mark.parametrize("temp", [5.0, 13.5, 26.0, 40.0, 55.5, 69.0])
def test_between_temperatures_stays_within_neighbours(grid, temp):
    lower = max(t for t in g.TEMPS if t <= temp)
    upper = min(t for t in g.TEMPS if t >= temp)
    for current in (1e-9, 1e-7, 1e-6):
        ends = [grid.rate("tt", current, t, 1.8) for t in (lower, upper)]
        assert min(ends) <= grid.rate("tt", current, temp, 1.8) <= max(ends)
    # the dead time's curvature is followed, not a straight line between 27 and 70 C
    dead = [float(m.dead_time(grid.params("tt", t, 1.8), 1e-6)) for t in (lower, temp, upper)]
    assert min(dead[0], dead[2]) <= dead[1] <= max(dead[0], dead[2])


@pytest.mark.parametrize("vdd", [1.65, 1.7, 1.85, 1.97])
def test_between_supplies_stays_within_neighbours(grid, vdd):
    lower = max(v for v in g.VDDS if v <= vdd)
    upper = min(v for v in g.VDDS if v >= vdd)
    ends = [grid.rate("ss", 1e-7, 27.0, v) for v in (lower, upper)]
    assert min(ends) <= grid.rate("ss", 1e-7, 27.0, vdd) <= max(ends)


def test_gain_rises_with_temperature(grid):
    gains = [grid.rate("tt", 1e-8, t, 1.8) for t in (0.0, 27.0, 45.0, 70.0)]
    assert gains == sorted(gains)
    # the swing falls by 1.65 mV/K: 0.5846 V at 0 C, 0.4691 V at 70 C
    swings = [0.54 - SWING_PER_K * 27, 0.54 + SWING_PER_K * 43]
    assert gains[-1] / gains[0] == pytest.approx(swings[0] / swings[1], rel=0.01)


@pytest.mark.parametrize("temp, vdd", [(-0.1, 1.8), (70.1, 1.8), (85.0, 1.8), (27.0, 1.5),
                                       (27.0, 2.0)])
def test_conditions_outside_the_grid_raise(grid, temp, vdd):
    with pytest.raises(ValueError):
        grid.rate("tt", 1e-7, temp, vdd)
    calibration = grid.calibrate(1e-7, 27.0, 1.8, rate=grid.rate("tt", 1e-7, 27.0, 1.8))
    with pytest.raises(ValueError):
        calibration.current_from_rate(1e5, temp, vdd)
    with pytest.raises(ValueError):
        grid.calibrate(1e-7, temp, vdd, rate=2e6)


@pytest.mark.parametrize("process", sorted(PROCESSES))
def test_calibration_returns_its_own_point(grid, process):
    f = grid.rate(process, 1e-7, 27.0, 1.8)
    calibration = grid.calibrate(1e-7, 27.0, 1.8, rate=f)
    assert calibration.current_from_rate(f, 27.0, 1.8) == pytest.approx(1e-7, rel=1e-9)


def test_calibration_by_count_returns_its_own_point(grid):
    f = grid.rate("ff", 3e-7, 40.0, 1.7)
    count = int(f * 32768 / 50e6)
    calibration = grid.calibrate(3e-7, 40.0, 1.7, count=count, f_clk=50e6, wsel=3)
    current = calibration.current_from_count(count, 50e6, 3, 40.0, 1.7)
    assert current == pytest.approx(calibration.current, rel=1e-9)


@pytest.mark.parametrize("process, position", [("ss", 0.0), ("tt", 1.0), ("ff", 2.0)])
def test_calibration_finds_a_process_of_the_line(grid, process, position):
    calibration = grid.calibrate(1e-7, 27.0, 1.8, rate=grid.rate(process, 1e-7, 27.0, 1.8))
    assert calibration.position == pytest.approx(position, abs=1e-6)
    assert calibration.scale == pytest.approx(1.0, abs=1e-6)
    # then its temperature shape is that process's own
    for temp in (0.0, 70.0):
        f = grid.rate(process, 1e-8, temp, 1.8)
        assert calibration.current_from_rate(f, temp, 1.8) == pytest.approx(1e-8, rel=1e-6)


@pytest.mark.parametrize("factor, position", [(0.8, 0.0), (1.25, 2.0)])
def test_calibration_beyond_the_line_scales_the_node(grid, factor, position):
    end = "ss" if position == 0 else "ff"
    f = factor * grid.rate(end, 1e-7, 27.0, 1.8)
    calibration = grid.calibrate(1e-7, 27.0, 1.8, rate=f)
    assert calibration.position == position
    # a lower rate needs a larger node, a higher rate a smaller one
    assert (calibration.scale > 1) == (factor < 1)
    assert calibration.current_from_rate(f, 27.0, 1.8) == pytest.approx(1e-7, rel=1e-9)


@pytest.mark.parametrize("current", [0.99e-9, 1e-10, 1.01e-6, 1e-5])
def test_currents_outside_the_tables_raise(grid, current):
    with pytest.raises(ValueError, match="tables"):
        grid.rate("tt", current, 27.0, 1.8)
    calibration = grid.calibrate(1e-7, 27.0, 1.8, rate=grid.rate("tt", 1e-7, 27.0, 1.8))
    with pytest.raises(ValueError, match="tables"):
        calibration.rate(current, 27.0, 1.8)
    with pytest.raises(ValueError, match="tables"):
        grid.calibrate(current, 27.0, 1.8, rate=1e6)


def test_table_ends_are_inside(grid):
    for current in (1e-9, 1e-6):
        f = grid.rate("ss", current, 27.0, 1.8)
        assert grid.current_from_rate("ss", f, 27.0, 1.8) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("factor", [0.98, 1.02])
def test_rates_beyond_the_tables_reach_raise(grid, factor):
    # just below the 1 nA rate, or just above the 1 uA rate
    current = 1e-9 if factor < 1 else 1e-6
    f = factor * grid.rate("tt", current, 45.0, 1.7)
    with pytest.raises(ValueError, match="tables"):
        grid.current_from_rate("tt", f, 45.0, 1.7)
    calibration = grid.calibrate(1e-7, 27.0, 1.8, rate=grid.rate("tt", 1e-7, 27.0, 1.8))
    with pytest.raises(ValueError, match="tables"):
        calibration.current_from_rate(f, 45.0, 1.7)
    window = f * 32768 / 50e6
    count = math.floor(window) if factor < 1 else math.ceil(window)
    with pytest.raises(ValueError, match="tables"):
        grid.current_from_count("tt", count, 50e6, 3, 45.0, 1.7)


def grid_with_slow_dead_time(scale):
    """The test grid with one more process: tt whose dead time is scaled at every point."""
    data = grid_data()
    data["points"] += [dict(point("tt", temp, vdd, scale), process="tt_slow")
                       for temp, vdd in g.Process.keys()]
    return g.grid_from_dict(data)


def plane_grid(dead_scale=1.0, **parts):
    """The grid's five processes, and parts of other processes named by their shape."""
    points = [point(name, temp, vdd, shape=shape) for name, shape in PLANE.items()
              for temp, vdd in g.Process.keys()]
    points += [point(name, temp, vdd, dead_scale, shape) for name, shape in parts.items()
               for temp, vdd in g.Process.keys()]
    return g.grid_from_dict({"generated_by": "test", "points": points})


def test_second_reading_places_res_and_cap():
    # ss with res and cap high: ss's swing, rchigh's node and reset, which add exactly
    grid = plane_grid(ss_rchigh=(0.63, 56e-15, 1.15))
    readings = [grid.rate("ss_rchigh", current, 27.0, 1.8) for current in (1e-7, 1e-6)]
    two = grid.calibrate([1e-7, 1e-6], 27.0, 1.8, rate=readings)
    one = grid.calibrate(1e-7, 27.0, 1.8, rate=readings[0])
    assert two.placed == "plane"
    assert (two.position, two.rc) == (pytest.approx(0.0, abs=1e-6), pytest.approx(2.0, abs=1e-6))
    for temp, vdd in ((0.0, 1.62), (45.0, 1.7), (70.0, 1.98)):
        for current in (1e-9, 1e-7, 1e-6):
            f = grid.rate("ss_rchigh", current, temp, vdd)
            assert two.current_from_rate(f, temp, vdd) == pytest.approx(current, rel=1e-6)
    # one reading takes the larger node for a slower MOS process, with its temperature shape
    assert one.position == 0.0 and one.scale > 1
    f = grid.rate("ss_rchigh", 1e-6, 70.0, 1.8)
    assert abs(one.current_from_rate(f, 70.0, 1.8) / 1e-6 - 1) > 1e-3


@pytest.mark.parametrize("process, position, rc", [("tt", 1, 1), ("ff", 2, 1),
                                                   ("tt_rclow", 1, 0), ("tt_rchigh", 1, 2)])
def test_second_reading_finds_the_grids_processes(process, position, rc):
    grid = plane_grid()
    readings = [grid.rate(process, current, 27.0, 1.8) for current in (1e-7, 1e-6)]
    two = grid.calibrate([1e-7, 1e-6], 27.0, 1.8, rate=readings)
    assert two.placed == "plane"
    assert two.position == pytest.approx(position, abs=1e-6)
    assert two.rc == pytest.approx(rc, abs=1e-6)
    assert two.dead == 1.0


def test_a_skew_outside_the_plane_scales_the_dead_time():
    # ff's swing and node with half as much dead time again: no mix of the grid's processes
    grid = plane_grid(1.5, skew=(0.45, 48e-15, 1.0))
    readings = [grid.rate("skew", current, 27.0, 1.8) for current in (1e-7, 1e-6)]
    two = grid.calibrate([1e-7, 1e-6], 27.0, 1.8, rate=readings)
    assert two.placed == "line, dead time scaled"
    assert two.rc == 1.0
    assert two.dead == pytest.approx(1.5, rel=1e-6)
    f = grid.rate("skew", 1e-6, 70.0, 1.98)
    assert two.current_from_rate(f, 70.0, 1.98) == pytest.approx(1e-6, rel=1e-6)


def test_second_reading_sets_the_dead_time():
    # the test grid has no res-cap line, so two readings scale the dead time on the MOS line
    grid = grid_with_slow_dead_time(1.2)
    readings = [grid.rate("tt_slow", current, 27.0, 1.8) for current in (1e-7, 1e-6)]
    one = grid.calibrate(1e-7, 27.0, 1.8, rate=readings[0])
    two = grid.calibrate([1e-7, 1e-6], 27.0, 1.8, rate=readings)
    assert one.dead == 1.0
    assert two.dead == pytest.approx(1.2, rel=1e-6)
    assert two.position == pytest.approx(1.0, abs=1e-6)
    for temp, vdd in ((0.0, 1.8), (45.0, 1.7), (70.0, 1.98)):
        f = grid.rate("tt_slow", 1e-6, temp, vdd)
        assert two.current_from_rate(f, temp, vdd) == pytest.approx(1e-6, rel=1e-6)
        # one reading takes the dead time's share at 1 uA for gain
        assert abs(one.current_from_rate(f, temp, vdd) / 1e-6 - 1) > 1e-3


def test_second_reading_in_either_order_and_by_count(grid):
    f = [grid.rate("ff", current, 27.0, 1.8) for current in (1e-7, 1e-6)]
    forward = grid.calibrate([1e-7, 1e-6], 27.0, 1.8, rate=f)
    backward = grid.calibrate([1e-6, 1e-7], 27.0, 1.8, rate=f[::-1])
    assert (backward.position, backward.dead) == (forward.position, forward.dead)
    # the counts' quantisation moves the dead time by a few tenths of a percent
    counts = [int(x * 32768 / 50e6) for x in f]
    by_count = grid.calibrate([1e-7, 1e-6], 27.0, 1.8, count=counts, f_clk=50e6, wsel=3)
    assert by_count.dead == pytest.approx(1.0, abs=0.01)
    for count, current in zip(counts, (1e-7, 1e-6)):
        assert by_count.current_from_count(count, 50e6, 3, 27.0, 1.8) == pytest.approx(
            current, rel=1e-9)


def test_calibration_readings_must_pair_with_currents(grid):
    with pytest.raises(ValueError):
        grid.calibrate([1e-7, 1e-6], 27.0, 1.8, rate=2e6)
    with pytest.raises(ValueError):
        grid.calibrate([1e-7, 1e-7], 27.0, 1.8, rate=[2e6, 2e6])
    with pytest.raises(ValueError):
        grid.calibrate([1e-8, 1e-7, 1e-6], 27.0, 1.8, rate=[2e5, 2e6, 2e7])
    # a dead time that no scale can give
    with pytest.raises(ValueError, match="beyond"):
        grid.calibrate([1e-7, 1e-6], 27.0, 1.8, rate=[2e6, 1e8])


def test_calibration_needs_one_reading(grid):
    with pytest.raises(ValueError):
        grid.calibrate(1e-7, 27.0, 1.8)
    with pytest.raises(ValueError):
        grid.calibrate(1e-7, 27.0, 1.8, rate=2e6, count=100, f_clk=50e6, wsel=0)
    with pytest.raises(ValueError):
        grid.calibrate(1e-7, 27.0, 1.8, count=100)


def test_unknown_process_raises(grid):
    with pytest.raises(ValueError):
        grid.rate("nokit", 1e-7, 27.0, 1.8)


def test_missing_grid_point_fails():
    data = grid_data()
    data["points"] = [p for p in data["points"] if not (p["process"] == "ss" and p["temp"] == 70)]
    with pytest.raises(m.ParameterError, match="70 C"):
        g.grid_from_dict(data)


def test_grid_without_the_process_line_fails():
    with pytest.raises(m.ParameterError, match="ff"):
        g.grid_from_dict(grid_data({"ss": PROCESSES["ss"], "tt": PROCESSES["tt"]}))


def test_missing_and_garbled_grid_files_fail(tmp_path):
    with pytest.raises(m.ParameterError):
        g.load_grid(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"points": [')
    with pytest.raises(m.ParameterError):
        g.load_grid(garbled)
    no_points = tmp_path / "no_points.json"
    no_points.write_text(json.dumps({"generated_by": "test"}))
    with pytest.raises(m.ParameterError):
        g.load_grid(no_points)


def test_shipped_grid_calibrates_each_of_its_processes():
    grid = g.load_grid(g.GRID_FILE)
    assert set(grid.processes) == {"ss", "tt", "ff", "tt_rchigh", "tt_rclow"}
    for process in grid.processes:
        f = grid.rate(process, 1e-7, 27.0, 1.8)
        calibration = grid.calibrate(1e-7, 27.0, 1.8, rate=f)
        assert calibration.current_from_rate(f, 27.0, 1.8) == pytest.approx(1e-7, rel=1e-9)
        # the gain rises with temperature at every process
        gains = [grid.rate(process, 1e-8, t, 1.8) for t in g.TEMPS]
        assert gains == sorted(gains)


# The loop's rates on the extracted analog part above the specified range: tt's grid point from
# the grid run of make grid on e90b84a, and the far corners of the range at ff and ss from the
# off-grid run on 422c366. They must be taken again whenever the grid is made again.
LOOP_ABOVE_RANGE = [
    # process, temperature, supply, current, loop rate (Hz), tolerance
    ("tt", 27.0, 1.8, 3e-6, 48.0916e6, 0.002),
    ("tt", 27.0, 1.8, 10e-6, 116.450e6, 0.002),
    ("ff", 70.0, 1.98, 3e-6, 65.1334e6, 0.01),
    ("ff", 70.0, 1.98, 10e-6, 150.156e6, 0.01),
    ("ss", 0.0, 1.62, 3e-6, 38.3739e6, 0.01),
    ("ss", 0.0, 1.62, 10e-6, 93.0769e6, 0.01),
]


@pytest.mark.parametrize("process, temp, vdd, current, loop, tolerance", LOOP_ABOVE_RANGE)
def test_shipped_grid_follows_the_loop_above_the_range(process, temp, vdd, current, loop,
                                                        tolerance):
    grid = g.load_grid(g.GRID_FILE)
    assert grid.rate(process, current, temp, vdd) == pytest.approx(loop, rel=tolerance)
    # at the tables' last current a loop a little faster than the model lies beyond its reach
    if current < grid.currents[-1]:
        assert grid.current_from_rate(process, loop, temp, vdd) == pytest.approx(
            current, rel=tolerance)


def test_shipped_grid_raises_beyond_its_tables():
    grid = g.load_grid(g.GRID_FILE)
    assert grid.currents[0] == pytest.approx(100e-12)
    assert grid.currents[-1] == pytest.approx(10e-6)
    for current in (90e-12, 11e-6, 1e-3):
        with pytest.raises(ValueError, match="tables"):
            grid.rate("tt", current, 27.0, 1.8)
    top = grid.rate("tt", 10e-6, 27.0, 1.8)
    with pytest.raises(ValueError, match="tables"):
        grid.current_from_rate("tt", 1.01 * top, 27.0, 1.8)
    part = grid.calibrate([100e-9, 1e-6], 27.0, 1.8,
                          rate=[grid.rate("tt", x, 27.0, 1.8) for x in (100e-9, 1e-6)])
    with pytest.raises(ValueError, match="tables"):
        part.current_from_rate(1.01 * part.rate(10e-6, 70.0, 1.98), 70.0, 1.98)
