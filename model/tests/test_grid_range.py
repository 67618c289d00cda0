"""Short tests of the RANGE = 1 grid: exact at its points, between them, and its calibration."""

import numpy as np
import pytest

import petlux_grid as g
import petlux_grid_range as gr
import petlux_model as m


def point(process, temp, vdd, c_p=9e-15, dv1=0.5):
    """A RANGE = 1 point whose packet and leakage move with temperature and supply."""
    return {
        "process": process,
        "corner": f"{process}_{temp:g}_{vdd:g}",
        "vdd": vdd,
        "temp": temp,
        "c_p_f": c_p,
        "dv1_v": dv1 + 0.1 * (vdd - 1.8) - 2e-4 * (temp - 27),
        "v_trip_v": 0.7 * vdd,
        "i_leak_a": 1e-15 * np.exp(temp / 10),
        "i_dark_a": 50e-15,
        "t_pk_s": 1e-9,
        "currents_a": [1e-11, 1e-9, 1e-7],
        "c_node_f": [100e-15, 100e-15, 98e-15],
        "t_det_s": [0.0, 20e-9, 3e-9],
    }


def grid_data(**c_p):
    points = []
    for process, cap in {"ss": 11e-15, "tt": 9e-15, "ff": 7.5e-15, **c_p}.items():
        for temp, vdd in g.Process.keys():
            points.append(point(process, temp, vdd, c_p=cap))
    return {"generated_by": "test", "points": points}


def test_grid_is_exact_at_its_points():
    data = grid_data(ss=11e-15)
    grid = gr.grid_from_dict(data)
    for entry in data["points"]:
        p = m.params1_from_dict(entry)
        here = grid.params(entry["process"], p.temp, p.vdd)
        for current in (1e-11, 1e-9, 3e-8):
            assert m.rate1(here, current) == pytest.approx(m.rate1(p, current), rel=1e-9)


def test_grid_between_points_lies_between_them():
    grid = gr.grid_from_dict(grid_data())
    # the packet grows with the supply, so the rate falls
    low, mid, high = (grid.rate("tt", 1e-9, 27.0, vdd) for vdd in (1.62, 1.7, 1.8))
    assert low > mid > high


def test_calibration_places_a_part_on_the_process_line():
    grid = gr.grid_from_dict(grid_data())
    f = grid.rate("ss", 1e-9, 27.0, 1.8)
    calibration = grid.calibrate(1e-9, 27.0, 1.8, f)
    assert calibration.position == pytest.approx(0.0, abs=1e-9)
    assert calibration.scale == 1.0
    f_hot = grid.rate("ss", 30e-9, 70.0, 1.8)
    assert calibration.current_from_rate(f_hot, 70.0, 1.8) == pytest.approx(30e-9, rel=1e-6)
    between = grid.calibrate(1e-9, 27.0, 1.8, grid.rate("tt", 1e-9, 27.0, 1.8) * 1.1)
    assert 1.0 < between.position < 2.0


def test_calibration_beyond_an_end_scales_the_packet():
    grid = gr.grid_from_dict(grid_data(big=13.2e-15))
    f = grid.rate("big", 1e-9, 27.0, 1.8)
    calibration = grid.calibrate(1e-9, 27.0, 1.8, f)
    assert calibration.position == 0.0
    assert calibration.scale == pytest.approx(1.2, rel=1e-6)
    # elsewhere the slow process's shape carries the part
    f_hot = grid.rate("big", 30e-9, 70.0, 1.8)
    assert calibration.current_from_rate(f_hot, 70.0, 1.8) == pytest.approx(30e-9, rel=1e-6)


def test_outside_the_grid_raises():
    grid = gr.grid_from_dict(grid_data())
    with pytest.raises(ValueError):
        grid.rate("tt", 1e-9, 85.0, 1.8)
    with pytest.raises(ValueError):
        grid.rate("tt", 1e-6, 27.0, 1.8)
    with pytest.raises(ValueError):
        grid.calibrate(1e-9, 27.0, 1.8, 1.0)


def test_missing_point_is_named():
    data = grid_data()
    data["points"] = [p for p in data["points"] if p["temp"] != 70]
    with pytest.raises(m.ParameterError, match="70 C"):
        gr.grid_from_dict(data)
