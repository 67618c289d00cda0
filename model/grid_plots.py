"""Datasheet plots and tables of the gain over temperature, supply and process (make characterise)."""

import argparse
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bench  # noqa: E402
import grid_bench  # noqa: E402
import petlux_grid as g  # noqa: E402
import petlux_model as m  # noqa: E402
from plots import DPI, SIZE, against_current  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROCESSES = ("ss", "tt", "ff", "tt_rchigh", "tt_rclow")
DESCRIBED = {"ss": "ss, nominal res and cap", "tt": "tt, nominal res and cap",
             "ff": "ff, nominal res and cap", "tt_rchigh": "tt, res and cap high",
             "tt_rclow": "tt, res and cap low"}
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red", "tt_rchigh": "tab:purple",
           "tt_rclow": "tab:orange"}
LOCKED = ("tt_1v80_27C", "ss_1v62_0C", "ff_1v98_70C")
GAIN_CURRENT = 10e-9
SUPPLY_CURRENTS = (("1 nA", "ivdd_1n_ua"), ("100 nA", "ivdd_100n_ua"), ("1 uA", "ivdd_1u_ua"))


# name = number, with the padding that ngspice's meas puts before the sign
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


def figures(path):
    """Figures that a deck or command printed."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        found = {}
        for key, value in PRINTED.findall(handle.read()):
            try:
                found[key] = float(value)
            except ValueError:
                continue
        return found


def bench_figures(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return figures(path)
    raise OSError(f"no log in {folder}")


def loop_rates(grid_data):
    """{(process, temp, vdd): {current: loop rate}} from the grid file's own points."""
    rates = {}
    for entry in grid_data["points"]:
        key = (entry["process"], float(entry["temp"]), float(entry["vdd"]))
        rates[key] = dict(zip(entry["loop_currents_a"], entry["loop_rates_hz"]))
    return rates


def coefficients(rates, process):
    """Gain at 10 nA per condition, its temperature coefficient and supply sensitivity."""
    gain = {(t, v): rates[(process, t, v)][GAIN_CURRENT] / GAIN_CURRENT * 1e-12
            for t, v in g.Process.keys()}
    centre = gain[g.REFERENCE]
    change = gain[(70.0, 1.8)] / gain[(0.0, 1.8)] - 1
    ppm = (gain[(70.0, 1.8)] - gain[(0.0, 1.8)]) / 70 / centre * 1e6
    per_volt = (gain[(27.0, 1.98)] - gain[(27.0, 1.62)]) / 0.36 / centre * 100
    return gain, ppm, change * 100, per_volt


def correction_errors(grid, rates, process):
    """Largest current error over the process's grid points in the specified range, in %.

    The columns are the process known, the calibration at both currents, the one-point
    calibration, tt's shape with its gain matched, and no temperature or supply correction.
    """
    readings = [rates[(process, *g.REFERENCE)][current]
                for current in grid_bench.CALIBRATION_CURRENTS]
    calibration = grid.calibrate(grid_bench.CALIBRATION_CURRENTS, *g.REFERENCE, rate=readings)
    one_point = grid.calibrate(grid_bench.CALIBRATION_CURRENTS[0], *g.REFERENCE,
                               rate=readings[0])
    typical = grid.rate("tt", grid_bench.CALIBRATION_CURRENTS[0], *g.REFERENCE) / readings[0]
    known, calibrated, one, shape, raw = [], [], [], [], []
    for temp, vdd in g.Process.keys():
        for current, f in rates[(process, temp, vdd)].items():
            if not grid_bench.specified(current):
                continue
            known.append(grid.current_from_rate(process, f, temp, vdd) / current - 1)
            calibrated.append(calibration.current_from_rate(f, temp, vdd) / current - 1)
            one.append(one_point.current_from_rate(f, temp, vdd) / current - 1)
            shape.append(grid.current_from_rate("tt", f * typical, temp, vdd) / current - 1)
            raw.append(calibration.current_from_rate(f, *g.REFERENCE) / current - 1)
    worst = [100 * max(abs(x) for x in errors) for errors in (known, calibrated, one, shape, raw)]
    return worst, calibration


def model_errors(grid, rates, process):
    """The grid's rate against the loop's at each loop current, worst over the five points."""
    worst = {}
    for temp, vdd in g.Process.keys():
        for current, f in rates[(process, temp, vdd)].items():
            error = 100 * abs(grid.rate(process, current, temp, vdd) / f - 1)
            worst[current] = max(worst.get(current, 0.0), error)
    return worst


def gain_plot(grid, rates, path):
    temps = np.linspace(0, 70, 71)
    fig, ax = plt.subplots(figsize=SIZE)
    for process in PROCESSES:
        model = [grid.rate(process, GAIN_CURRENT, t, 1.8) / GAIN_CURRENT * 1e-12 for t in temps]
        ax.plot(temps, model, color=COLOURS[process], lw=1, label=DESCRIBED[process])
        points = [(t, rates[(process, t, 1.8)][GAIN_CURRENT] / GAIN_CURRENT * 1e-12)
                  for t in g.TEMPS]
        ax.plot(*zip(*points), "o", ms=3.5, color=COLOURS[process], mfc="none")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("gain at 10 nA (kHz/nA)")
    ax.set_title("Gain at 1.8 V: model (lines), extracted macro (circles)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def supply_plot(supply, path):
    colours = {"tt_1v80_27C": "tab:green", "ss_1v62_0C": "tab:blue", "ff_1v98_70C": "tab:red"}

    def draw(ax):
        for corner, values in supply.items():
            ax.semilogx([1e-9, 1e-7, 1e-6], [values[name] for _, name in SUPPLY_CURRENTS],
                        "o-", ms=3.5, color=colours[corner], lw=1, label=corner)
        ax.set_ylim(0, 32)

    against_current(path, 30, "VDD current (uA)",
                    "Supply current, photocurrent included (extracted macro)", draw)


def placement(position, rc, scale, dead):
    return [f"{position:.3f}", f"{rc:.3f}", f"{scale:.4f}", f"{dead:.4f}"]


def amps(current):
    """1e-7 -> 100 nA."""
    text = bench.label(current)
    return f"{text[:-1]} {text[-1]}A"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text):
    return [text, "~" * len(text), ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--grid-run", default=os.path.join(ROOT, "build/signoff/petlux_grid"))
    parser.add_argument("--off-grid-run",
                        default=os.path.join(ROOT, "build/signoff/petlux_off_grid"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build/signoff/petlux_characterise"))
    parser.add_argument("--commit", required=True, help="the commit of the runs it reads")
    args = parser.parse_args()
    doc = os.path.join(ROOT, "doc")

    with open(g.GRID_FILE, encoding="utf-8") as handle:
        grid_data = json.load(handle)
    grid = g.grid_from_dict(grid_data)
    rates = loop_rates(grid_data)
    status = 0

    lines = [".. Generated by model/grid_plots.py; do not edit.",
             f"   Grid: {grid.source}.",
             f"   The runs that it reads: {args.commit}.",
             ""]

    lines += heading("Gain over temperature and supply")
    header = ["Process", "0 C", "27 C", "70 C", "1.62 V", "1.98 V", "ppm/K", "0 to 70 C (%)",
              "%/V", "1 uA, 0 / 27 / 70 C (MHz)"]
    rows = []
    for process in PROCESSES:
        gain, ppm, change, per_volt = coefficients(rates, process)
        full = "/".join(f"{rates[(process, t, 1.8)][1e-6] / 1e6:.2f}" for t in g.TEMPS)
        rows.append([DESCRIBED[process]] + [f"{gain[key]:.3f}" for key in g.Process.keys()]
                    + [f"{ppm:+.0f}", f"{change:+.1f}", f"{per_volt:+.2f}", full])
    lines += table(header, rows)

    lines += heading("The grid against the loop")
    currents = sorted(rates[("tt", *g.REFERENCE)])
    header = ["Process"] + [f"{amps(current)} (%)" for current in currents]
    rows = []
    for process in PROCESSES:
        worst = model_errors(grid, rates, process)
        rows.append([DESCRIBED[process]] + [f"{worst[current]:.3f}" for current in currents])
    lines += table(header, rows)

    lines += heading("Correction with the die temperature and supply")
    header = ["Process", "Process known (%)", "Calibration at 100 nA and 1 uA (%)",
              "One point at 100 nA (%)", "Typical shape only (%)", "No correction (%)",
              "Position on ss-tt-ff", "Position on res-cap low-high", "C scale",
              "Dead-time scale"]
    rows = []
    for process in PROCESSES:
        worst, calibration = correction_errors(grid, rates, process)
        rows.append([DESCRIBED[process]] + [f"{x:.2f}" for x in worst]
                    + placement(calibration.position, calibration.rc, calibration.scale,
                              calibration.dead))
    lines += table(header, rows)

    lines += heading("Off the grid")
    model_currents = grid_bench.OFF_GRID_LOOPS
    calibrated_currents = [x for x in model_currents if grid_bench.specified(x)]
    model_tags = [bench.label(x) for x in model_currents]
    calibrated_tags = [bench.label(x) for x in calibrated_currents]
    header = ["Point", "Model, " + " / ".join(map(amps, model_currents)) + " (%)",
              "Calibrated, " + " / ".join(map(amps, calibrated_currents)) + " (%)",
              "One point, " + " / ".join(map(amps, calibrated_currents)) + " (%)",
              "Position on ss-tt-ff", "Position on res-cap low-high", "C scale",
              "Dead-time scale"]
    rows = []
    base = os.path.join(args.off_grid_run, "spec", "off")
    for corner in sorted(os.listdir(base)) if os.path.isdir(base) else []:
        try:
            found = bench_figures(args.off_grid_run, "off", corner)
            if grid_bench.process_of(corner) in grid.processes:
                model = " / ".join(f"{found[f'err_{tag}_pct']:.2f}" for tag in model_tags)
            else:
                model = "process not in the grid"
            calibrated = " / ".join(f"{found[f'cal_err_{tag}_pct']:.2f}"
                                    for tag in calibrated_tags)
            one = " / ".join(f"{found[f'one_err_{tag}_pct']:.2f}" for tag in calibrated_tags)
            placed = placement(found["cal_position"], found["cal_rc"], found["cal_scale"],
                               found["cal_dead"])
        except (OSError, KeyError) as err:
            print(f"off-grid point {corner} has no usable result: {err}", file=sys.stderr)
            status = 1
            continue
        rows.append([corner, model, calibrated, one] + placed)
    if not rows:
        print("no off-grid results", file=sys.stderr)
        status = 1
    lines += table(header, rows)

    lines += heading("Supply current")
    supply = {}
    for corner in LOCKED:
        try:
            found = bench_figures(args.run, "supply", corner)
            supply[corner] = {name: found[name] for _, name in SUPPLY_CURRENTS}
        except (OSError, KeyError) as err:
            print(f"supply at {corner} has no usable result: {err}", file=sys.stderr)
            status = 1
    header = ["Corner"] + [f"{label} (uA)" for label, _ in SUPPLY_CURRENTS]
    lines += table(header, [[corner] + [f"{values[name]:.2f}" for _, name in SUPPLY_CURRENTS]
                            for corner, values in supply.items()])

    lines += heading("Detector input |Vgs|")
    header = ["Process", "Footer current", "0 C (V)", "27 C (V)", "70 C (V)", "mV/K", "%/K"]
    rows = []
    for process in ("ss", "tt", "ff"):
        corner = f"grid_{process}_1v80_27C"
        try:
            found = bench_figures(args.grid_run, "vgs", corner)
        except OSError as err:
            print(f"vgs at {corner} has no usable result: {err}", file=sys.stderr)
            status = 1
            continue
        for suffix, share in (("_0p1x", "0.1x"), ("_0p3x", "0.3x"), ("", "1x (15 uA)"),
                              ("_3x", "3x"), ("_10x", "10x")):
            try:
                rows.append([process, share] + [f"{found[f'vgs_{t}c_v{suffix}']:.4f}"
                                                for t in (0, 27, 70)]
                            + [f"{found['tc_mv_per_k' + suffix]:.3f}",
                               f"{found['tc_rel_pct_per_k' + suffix]:.3f}"])
            except KeyError as err:
                print(f"vgs at {corner} lacks {err}", file=sys.stderr)
                status = 1
    lines += table(header, rows)

    with open(os.path.join(doc, "temperature.rst"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))
    gain_plot(grid, rates, os.path.join(doc, "petlux_gain_temperature.png"))
    if supply:
        supply_plot(supply, os.path.join(doc, "petlux_supply.png"))
    return status


if __name__ == "__main__":
    sys.exit(main())
