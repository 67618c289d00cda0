"""Short tests of the behavioural model: known answers, order of picks, bad parameter files."""

import json
import math

import numpy as np
import pytest

import petlux_model as m


def table(**changes):
    """A parameter table near the tt corner, in the form model/bench.py writes."""
    data = {
        "source": "test table",
        "corner": "tt_1v80_27C",
        "vdd": 1.8,
        "temp": 27.0,
        "c_core_f": 50e-15,
        "v_trip_v": 1.2,
        "i_leak_a": 0.5e-12,
        "vn_trip_v": 0.3e-3,
        "currents_a": [1e-9, 1e-7, 1e-6],
        "v_start_v": [1.8, 1.799, 1.797],
        "t_det_s": [40e-9, 3e-9, 2.5e-9],
        "t_rst_s": [2e-9, 2e-9, 2e-9],
    }
    data.update(changes)
    return data


def ideal(c_core=50e-15, v_start=1.8, v_trip=1.2):
    """No dead time, leakage or dark current: f = I / (C dV)."""
    return m.Params(corner="ideal", vdd=1.8, temp=27.0, c_core=c_core, v_trip=v_trip,
                    i_leak=0.0, currents=np.array([1e-9, 1e-6]),
                    v_start=np.array([v_start, v_start]), t_det=np.zeros(2),
                    t_rst=np.zeros(2), c_pd=30e-15, i_dark=0.0)


def test_zero_dead_time_gives_current_over_packet_charge():
    p = ideal()
    charge = 80e-15 * 0.6
    for current in (1e-9, 3.3e-8, 1e-6):
        assert m.rate(p, current) == pytest.approx(current / charge, rel=1e-12)


def test_known_rate_with_dead_time():
    # 1 uA into 80 fF over 0.6 V (48 fC) with 5 ns dead time: 1e-6 / 53e-15 = 18.868 MHz
    p = m.params_from_dict(table(c_core_f=50e-15, i_leak_a=0.0, v_start_v=[1.8] * 3,
                                 t_det_s=[3e-9] * 3, t_rst_s=[2e-9] * 3))
    p = m.Params(**{**p.__dict__, "i_dark": 0.0})
    assert m.rate(p, 1e-6) == pytest.approx(1e-6 / 53e-15, rel=1e-9)
    assert m.compression(p, 1e-6) == pytest.approx(5e-9 * 1e-6 / 53e-15, rel=1e-9)


def test_leakage_lowers_and_dark_current_raises_the_rate():
    base = m.params_from_dict(table(i_leak_a=0.0))
    leaky = m.params_from_dict(table(i_leak_a=100e-12))
    dark = m.params_from_dict(table(i_leak_a=0.0, i_dark_a=100e-12))
    assert m.rate(leaky, 1e-9) < m.rate(base, 1e-9)
    assert m.rate(dark, 1e-9) > m.rate(base, 1e-9)
    # 100 pA of 1 nA is 10 % of the rate, nearly all of it at 1 nA
    assert m.rate(leaky, 1e-9) / m.rate(base, 1e-9) == pytest.approx(0.9, abs=2e-3)


@pytest.mark.parametrize("current", [1e-10, 1e-9, 4.7e-8, 1e-6, 1e-5])
def test_inverse_undoes_forward(current):
    p = m.params_from_dict(table())
    assert m.current_from_rate(p, m.rate(p, current)) == pytest.approx(current, rel=1e-9)


def test_inverse_of_count():
    p = m.params_from_dict(table())
    f_clk = 50e6
    count, ovf, _ = m.window_count(m.rate(p, 1e-7), f_clk, 3)
    assert not ovf
    # one LSB of this count is well under 1 %, so the current comes back within it
    assert m.current_from_count(p, count, f_clk, 3) == pytest.approx(1e-7, rel=2 / count)


def test_window_count_and_overflow():
    # 10 MHz against a 50 MHz CLK: 64 cycles hold 12.8 pulses
    assert m.window_count(10e6, 50e6, 0)[:2] == (12, False)
    assert m.window_count(10e6, 50e6, 2)[:2] == (819, False)
    # 32768 cycles at 20 MHz / 1 MHz CLK would hold 655360 pulses
    assert m.window_count(20e6, 1e6, 3)[:2] == (65535, True)
    with pytest.raises(ValueError):
        m.window_cycles(4)


def test_tables_are_read_between_and_held_beyond_the_currents():
    p = m.params_from_dict(table(t_det_s=[10e-9, 6e-9, 2e-9]))
    # half-way between 1e-7 and 1e-6 in log(I)
    mid = math.sqrt(1e-7 * 1e-6)
    assert m.dead_time(p, mid) == pytest.approx(4e-9 + 2e-9, rel=1e-9)
    assert m.dead_time(p, 1e-12) == pytest.approx(12e-9, rel=1e-9)
    assert m.dead_time(p, 1e-3) == pytest.approx(4e-9, rel=1e-9)
    # the same with the table falling the other way
    q = m.params_from_dict(table(t_det_s=[2e-9, 6e-9, 10e-9]))
    assert m.dead_time(q, mid) == pytest.approx(8e-9 + 2e-9, rel=1e-9)
    assert m.dead_time(q, 1e-12) == pytest.approx(4e-9, rel=1e-9)


@pytest.mark.parametrize("ratios, worst", [
    ([1.00, 1.00, 1.00, 1.06], 100 * (1.06 / 1.015 - 1)),
    ([1.06, 1.00, 1.00, 1.00], 100 * (1.06 / 1.015 - 1)),
    ([0.98, 1.02, 1.00, 1.00], 2.0),
    ([1.00, 1.00, 1.02, 0.98], 2.0),
])
def test_linearity_picks_the_largest_error_in_either_order(ratios, worst):
    true = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    assert m.linearity_error(true, true * np.array(ratios)) == pytest.approx(worst, abs=0.01)


def test_gain_alone_is_no_linearity_error():
    true = np.geomspace(1e-9, 1e-6, 7)
    assert m.linearity_error(true, 1.03 * true) == pytest.approx(0.0, abs=1e-9)


def test_noise_terms():
    p = m.params_from_dict(table())
    # kT/C of 80 fF at 300.15 K is 227 uV; over 0.6 V and most of the period at 1 nA
    assert m.ktc_jitter(p, 1e-9) == pytest.approx(227.5e-6 / 0.6, rel=0.01)
    assert m.threshold_jitter(p, 1e-9) == pytest.approx(0.3e-3 / 0.6, rel=0.01)
    # 48 fC is 299,600 electrons
    assert m.shot_jitter(p, 1e-9) == pytest.approx(1 / math.sqrt(299_600), rel=0.01)


def test_round_trip_through_a_file(tmp_path):
    p = m.params_from_dict(table())
    path = tmp_path / "tt.json"
    m.save_params(p, path)
    q = m.load_params(path)
    assert m.rate(q, 2e-8) == m.rate(p, 2e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(m.ParameterError):
        m.load_params(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(m.ParameterError):
        m.load_params(path)


@pytest.mark.parametrize("key", m.REQUIRED)
def test_missing_parameter_fails(tmp_path, key):
    data = table()
    del data[key]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(m.ParameterError):
        m.load_params(path)


@pytest.mark.parametrize("changes", [
    {"c_core_f": "50f"},
    {"c_core_f": -50e-15},
    {"v_trip_v": None},
    {"t_det_s": [40e-9, 3e-9]},
    {"currents_a": [1e-7, 1e-9, 1e-6]},
    {"v_start_v": [1.8, 1.1, 1.797]},
    {"t_rst_s": [2e-9, float("nan"), 2e-9]},
])
def test_bad_parameter_fails(changes):
    with pytest.raises(m.ParameterError):
        m.params_from_dict(table(**changes))


def table1(**changes):
    """RANGE = 1 parameters near the tt corner, in the form model/bench.py --range 1 writes."""
    data = {
        "source": "test table",
        "corner": "tt_1v80_27C",
        "vdd": 1.8,
        "temp": 27.0,
        "c_p_f": 10e-15,
        "dv1_v": 0.5,
        "v_trip_v": 1.2,
        "i_leak_a": 0.0,
        "i_dark_a": 0.0,
        "t_pk_s": 2e-9,
        "currents_a": [1e-11, 1e-9, 1e-7],
        "c_node_f": [90e-15, 90e-15, 90e-15],
        "t_det_s": [0.0, 0.0, 0.0],
    }
    data.update(changes)
    return data


def test_range1_packet_is_the_packet_capacitance_times_the_swing():
    # 10 fF times 0.5 V is 5 fC
    p = m.params1_from_dict(table1(t_pk_s=1e-30))
    assert m.packet(p) == pytest.approx(5e-15, rel=1e-12)
    assert m.rate1(p, 1e-9) == pytest.approx(1e-9 / 5e-15, rel=1e-9)


def test_range1_dead_time_counts_by_the_packet_capacitors_share():
    # 100 nA, 3 ns of detector delay and 2 ns to the switch's opening, a tenth of the fall on
    # C_p: 0.5 ns a period
    p = m.params1_from_dict(table1(t_det_s=[3e-9] * 3))
    expected = 1e-7 / (5e-15 + 1e-7 * 5e-9 * 0.1)
    assert m.rate1(p, 1e-7) == pytest.approx(expected, rel=1e-9)


def test_range1_leakage_and_the_inverse():
    p = m.params1_from_dict(table1(i_leak_a=2e-12, t_det_s=[3e-6, 5e-9, 3e-9]))
    assert m.rate1(p, 10e-12) == pytest.approx(8e-12 / (5e-15 + 8e-12 * 3.002e-6 * 0.1),
                                               rel=1e-9)
    for current in (10e-12, 1e-9, 30e-9):
        f = m.rate1(p, current)
        assert m.current_from_rate1(p, f) == pytest.approx(current, rel=1e-9)
    with pytest.raises(ValueError):
        m.rate1(p, 1e-12)


@pytest.mark.parametrize("changes", [
    {"c_p_f": -1e-15},
    {"dv1_v": 2.0},
    {"t_pk_s": 0.0},
    {"c_node_f": [90e-15, 90e-15]},
    {"currents_a": [1e-9, 1e-11, 1e-7]},
])
def test_range1_rejects_bad_parameters(changes):
    with pytest.raises(m.ParameterError):
        m.params1_from_dict(table1(**changes))


def test_range1_missing_parameter_is_named():
    data = table1()
    del data["dv1_v"]
    with pytest.raises(m.ParameterError, match="dv1_v"):
        m.params1_from_dict(data)
