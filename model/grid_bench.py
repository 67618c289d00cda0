"""Petlux grid and off-grid benches: the model over temperature, supply and process."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bench  # noqa: E402
import deck  # noqa: E402
import petlux_grid as g  # noqa: E402
import petlux_model as m  # noqa: E402

# block tables of a grid point, and the loop currents of each bench
GRID_CURRENTS = bench.SWEEPS["full"]
GRID_LOOPS = (10e-9, 100e-9, 1e-6, 3e-6, 10e-6)
OFF_GRID_LOOPS = (1e-9, 10e-9, 100e-9, 1e-6, 3e-6, 10e-6)
# the low-light range's block tables and loops at each grid point
GRID_R1_CURRENTS = [10e-12, 100e-12, 1e-9, 10e-9, 100e-9]
GRID_R1_LOOPS = (10e-12, 1e-9, 30e-9)
# the part's calibration at 27 C and 1.8 V: the first current alone, or both
CALIBRATION_CURRENTS = (100e-9, 1e-6)

CORNER = re.compile(r"^(?:grid|off)_(?P<process>.+)_(?P<vdd>\d)v(?P<mv>\d\d)_(?P<temp>\d+)C$")


def process_of(corner):
    """grid_tt_rchigh_1v80_27C -> tt_rchigh."""
    found = CORNER.match(corner)
    if not found:
        raise deck.SimulationError(f"corner {corner} is not named PREFIX_PROCESS_xVxx_xC")
    return found.group("process")


def header_at(names, folder, temp, vdd):
    """A copy of the sign-off header with another temperature and supply, same process."""
    with open(names["SIGNOFF_HEADER"], encoding="utf-8") as handle:
        text = handle.read()
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    text, vdds = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text,
                         flags=re.MULTILINE)
    if temps != 1 or vdds != 1:
        raise deck.SimulationError("the sign-off header has no single .temp and vdd to move")
    path = os.path.join(folder, f"header_{temp:g}C_{vdd:g}V.spice")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    moved = dict(names)
    moved["SIGNOFF_HEADER"] = path
    moved["SIGNOFF_VDD"] = f"{vdd:g}"
    moved["SIGNOFF_TEMP"] = f"{temp:g}"
    return moved


def grid_point(names, folder):
    """Block parameters at this grid point, and the loop against them."""
    p = bench.block_params(names, folder, GRID_CURRENTS)
    rows = []
    for current in GRID_LOOPS:
        f_loop = bench.loop_rate(names, folder, p, current)
        rows.append((current, f_loop, float(m.rate(p, current))))
    with open(os.path.join(folder, "grid_rates.csv"), "w", encoding="utf-8") as handle:
        handle.write("current_a,rate_loop_hz,rate_model_hz\n")
        for row in rows:
            handle.write(",".join(f"{x:.9g}" for x in row) + "\n")

    loop = {current: f_loop for current, f_loop, _ in rows}
    print(f"gain_10n_khz_per_na = {loop[10e-9] / 10 / 1e3:.5f}")
    print(f"rate_100n_khz = {loop[100e-9] / 1e3:.4f}")
    print(f"rate_1u_mhz = {loop[1e-6] / 1e6:.5f}")
    errors = [100 * abs(f_model / f_loop - 1) for _, f_loop, f_model in rows]
    for (current, _, _), error in zip(rows, errors):
        print(f"err_{bench.label(current)}_pct = {error:.4f}")
    print(f"err_max_pct = {max(errors):.4f}")
    print(f"dv_1u_v = {float(m.swing(p, 1e-6)):.5f}")
    print(f"c_node_ff = {1e15 * p.c_node:.3f}")


def grid_point_range(names, folder):
    """The low-light range's block parameters at this grid point, and the loop against them."""
    p = bench.block_params1(names, folder, GRID_R1_CURRENTS)
    rows = []
    for current in GRID_R1_LOOPS:
        f_loop = bench.loop_rate1(names, folder, p, current)
        rows.append((current, f_loop, float(m.rate1(p, current))))
    with open(os.path.join(folder, "grid_rates_r1.csv"), "w", encoding="utf-8") as handle:
        handle.write("current_a,rate_loop_hz,rate_model_hz\n")
        for row in rows:
            handle.write(",".join(f"{x:.9g}" for x in row) + "\n")
    loop = {current: f_loop for current, f_loop, _ in rows}
    print(f"rate_r1_10p_hz = {loop[10e-12]:.2f}")
    print(f"gain_r1_1n_khz_per_na = {loop[1e-9] / 1e3:.4f}")
    errors = [100 * abs(f_model / f_loop - 1) for _, f_loop, f_model in rows]
    for (current, _, _), error in zip(rows, errors):
        print(f"err_r1_{bench.label(current)}_pct = {error:.4f}")
    print(f"err_r1_max_pct = {max(errors):.4f}")
    print(f"packet_fc = {1e15 * m.packet(p):.4f}")


def specified(current):
    return bench.RANGE[0] * (1 - g.EDGE) <= current <= bench.RANGE[1] * (1 + g.EDGE)


def off_grid_point(names, folder, grid_path):
    """The grid's model against the loop here, with the process known and calibrated.

    A process that the grid does not hold has no known-process figures, and its loop runs are
    sized from its calibration.
    """
    grid = g.load_grid(grid_path)
    process = process_of(names["SIGNOFF_CORNER"])
    temp = float(names["SIGNOFF_TEMP"])
    vdd = float(names["SIGNOFF_VDD"])
    known = grid.params(process, temp, vdd) if process in grid.processes else None

    # the part's readings at 27 C and 1.8 V with its own process
    reference = header_at(names, folder, *g.REFERENCE)
    readings = []
    sizing = grid.params(process if known else "tt", *g.REFERENCE)
    for current in CALIBRATION_CURRENTS:
        f = bench.loop_rate(reference, os.path.join(folder, "calibration"), sizing, current)
        readings.append(f)
        if known is None:
            sizing = grid.calibrate(current, *g.REFERENCE, rate=f).params(*g.REFERENCE)
    one = grid.calibrate(CALIBRATION_CURRENTS[0], *g.REFERENCE, rate=readings[0])
    two = grid.calibrate(CALIBRATION_CURRENTS, *g.REFERENCE, rate=readings)
    with open(os.path.join(folder, "calibration_rates.csv"), "w", encoding="utf-8") as handle:
        handle.write("current_a,rate_loop_hz\n")
        for row in zip(CALIBRATION_CURRENTS, readings):
            handle.write(",".join(f"{x:.9g}" for x in row) + "\n")

    # Above the specified range the loop's rate can lie past the tables' last current, where
    # the inverse raises, so the calibrations are read there by their forward rate instead.
    rows = []
    sizing = known if known else two.params(temp, vdd)
    for current in OFF_GRID_LOOPS:
        f_loop = bench.loop_rate(names, folder, sizing, current)
        f_model = float(m.rate(known, current)) if known else math.nan
        if specified(current):
            corrected = [calibration.current_from_rate(f_loop, temp, vdd)
                         for calibration in (one, two)]
        else:
            corrected = [current * f_loop / calibration.rate(current, temp, vdd)
                         for calibration in (one, two)]
        rows.append((current, f_loop, f_model, *corrected))
    with open(os.path.join(folder, "off_grid_rates.csv"), "w", encoding="utf-8") as handle:
        handle.write("current_a,rate_loop_hz,rate_model_hz,current_one_point_a,"
                     "current_calibrated_a\n")
        for row in rows:
            handle.write(",".join(f"{x:.9g}" for x in row) + "\n")

    # the known-process model over the grid's range, the calibrations over the specified one
    model_errors, one_errors, calibrated_errors = [], [], []
    for current, f_loop, f_model, one_point, calibrated in rows:
        tag = bench.label(current)
        if known:
            model_errors.append(100 * abs(f_model / f_loop - 1))
            print(f"err_{tag}_pct = {model_errors[-1]:.4f}")
        one_error = 100 * abs(one_point / current - 1)
        calibrated_error = 100 * abs(calibrated / current - 1)
        print(f"one_err_{tag}_pct = {one_error:.4f}")
        print(f"cal_err_{tag}_pct = {calibrated_error:.4f}")
        if specified(current):
            one_errors.append(one_error)
            calibrated_errors.append(calibrated_error)
    if known:
        print(f"err_max_pct = {max(model_errors):.4f}")
    print(f"one_err_max_pct = {max(one_errors):.4f}")
    print(f"cal_err_max_pct = {max(calibrated_errors):.4f}")
    print(f"cal_rate_100n_khz = {readings[0] / 1e3:.4f}")
    print(f"cal_rate_1u_mhz = {readings[1] / 1e6:.5f}")
    print(f"cal_position = {two.position:.4f}")
    print(f"cal_rc = {two.rc:.4f}")
    print(f"cal_scale = {two.scale:.5f}")
    print(f"cal_dead = {two.dead:.5f}")
    print(f"cal_in_plane = {int(two.placed == 'plane')}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("mode", choices=("grid", "grid-range", "off-grid"))
    parser.add_argument("--grid", default=g.GRID_FILE, help="grid file of the off-grid bench")
    args = parser.parse_args()
    try:
        names = bench.environment()
        folder = names["SIGNOFF_DIR"]
        process_of(names["SIGNOFF_CORNER"])
        if args.mode == "grid":
            grid_point(names, folder)
        elif args.mode == "grid-range":
            grid_point_range(names, folder)
        else:
            off_grid_point(names, folder, args.grid)
    except (deck.SimulationError, m.ParameterError, ValueError) as err:
        print(f"grid bench failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
