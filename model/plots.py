"""Datasheet plots and tables from a characterisation run (make characterise)."""

import argparse
import csv
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import petlux_model as m  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt_1v80_27C", "ss_1v62_0C", "ff_1v98_70C")
COLOURS = {"tt_1v80_27C": "tab:green", "ss_1v62_0C": "tab:blue", "ff_1v98_70C": "tab:red"}
SIZE = (5.2, 3.4)
DPI = 110


def read_corner(run, corner, bench="sweep", load=m.load_params, params="model_params.json",
                rates="model_rates.csv"):
    """One corner's model parameters and the rates of the model bench's loop runs."""
    folder = os.path.join(run, "spec", bench, corner)
    params = load(os.path.join(folder, params))
    with open(os.path.join(folder, rates), encoding="utf-8") as handle:
        rows = [{key: float(value) for key, value in row.items()}
                for row in csv.DictReader(handle)]
    if not rows:
        raise ValueError(f"no rates in {folder}")
    return params, rows


def read_trace(run, corner):
    path = os.path.join(run, "spec", "wake", corner, "wake_trace.txt")
    data = np.loadtxt(path)
    # wrdata gives each vector beside its own time column
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def against_current(path, limit, ylabel, title, draw):
    """One curve a corner against photocurrent, with the specified range shaded."""
    fig, ax = plt.subplots(figsize=SIZE)
    draw(ax)
    ax.axvspan(1e-9, 1e-6, color="0.93", zorder=0)
    ax.axhline(limit, color="0.4", lw=0.8, ls="--")
    ax.set_xlabel("photocurrent (A)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, which="major", lw=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def rate_plot(results, path):
    grid = np.geomspace(1e-10, 1e-5, 200)

    def draw(ax):
        for corner, (p, rows) in results.items():
            ax.loglog(grid, m.rate(p, grid), color=COLOURS[corner], lw=1,
                      label=f"{corner} model")
            ax.loglog([r["current_a"] for r in rows], [r["rate_loop_hz"] for r in rows], "o",
                      ms=3.5, color=COLOURS[corner], mfc="none")

    against_current(path, 12e6, "pulse rate (Hz)",
                    "Rate: model (lines), extracted core (circles)", draw)


def compression_plot(results, path):
    grid = np.geomspace(1e-10, 1e-5, 200)

    def draw(ax):
        for corner, (p, rows) in results.items():
            ax.semilogx(grid, 100 * m.compression(p, grid), color=COLOURS[corner], lw=1,
                        label=f"{corner} model")
            current = np.array([r["current_a"] for r in rows])
            ideal = m.net_current(p, current) / (p.c_node * m.swing(p, current))
            loop = np.array([r["rate_loop_hz"] for r in rows])
            ax.semilogx(current, 100 * (1 - loop / ideal), "o", ms=3.5,
                        color=COLOURS[corner], mfc="none")

    against_current(path, 15, "compression (%)",
                    "Dead-time compression: model (lines), extracted core (circles)", draw)


def wake_plot(traces, path):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.0), sharex=True)
    for corner, (time, pd, ipd, pulse) in traces.items():
        ns = (time - 200e-9) * 1e9
        top.plot(ns, ipd, color=COLOURS[corner], lw=0.8, label=corner)
        bottom.plot(ns, pulse, color=COLOURS[corner], lw=0.8)
        if corner == "tt_1v80_27C":
            bottom.plot(ns, pd, color="0.5", lw=0.8, ls="--", label="PD (tt)")
    top.set_ylabel("IPD (V)")
    top.legend(fontsize=7, loc="lower right")
    top.set_title("Wake-up at 1 uA, PD falling at 0 ns (extracted core)", fontsize=9)
    bottom.set_ylabel("PULSE (V)")
    bottom.set_xlabel("time after PD falls (ns)")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_xlim(-20, 250)
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def comparison(title, results):
    """A table of the loop's rate and the model's error at each current and corner."""
    lines = ["", title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Photocurrent"]
    lines += [f"     - {corner} loop (Hz)\n     - error (%)" for corner in results]
    currents = sorted({r["current_a"] for _, rows in results.values() for r in rows})
    for current in currents:
        lines.append(f"   * - {current:.0e} A".replace("e-0", "e-"))
        for rows in (rows for _, rows in results.values()):
            row = next((r for r in rows if r["current_a"] == current), None)
            if row is None:
                lines += ["     - no run", "     - no run"]
                continue
            error = 100 * (row["rate_model_hz"] - row["rate_loop_hz"]) / row["rate_loop_hz"]
            lines += [f"     - {row['rate_loop_hz']:.5g}", f"     - {error:+.3f}"]
    lines.append("")
    return lines


def tables(results, run, commit, path):
    lines = [
        ".. Generated by model/plots.py from the characterisation run in",
        f"   {os.path.relpath(run, ROOT)} (make characterise, commit {commit}); do not edit.",
        "",
        "Model parameters",
        "~~~~~~~~~~~~~~~~",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - C_node (fF)",
        "     - V_trip (V)",
        "     - dV at 1 nA (V)",
        "     - dV at 1 uA (V)",
        "     - t_det at 1 nA (ns)",
        "     - t_det at 1 uA (ns)",
        "     - t_rst (ns)",
        "     - I_leak (pA)",
        "     - trip noise (uV, estimate)",
    ]
    for corner, (p, _) in results.items():
        t_det = np.interp([1e-9, 1e-6], p.currents, p.t_det)
        cells = [corner, f"{p.c_node * 1e15:.1f}", f"{p.v_trip:.4f}",
                 f"{float(m.swing(p, 1e-9)):.4f}", f"{float(m.swing(p, 1e-6)):.4f}",
                 f"{t_det[0] * 1e9:.2f}", f"{t_det[1] * 1e9:.2f}",
                 f"{float(np.mean(p.t_rst)) * 1e9:.2f}", f"{p.i_leak * 1e12:.2f}",
                 f"{p.vn_trip * 1e6:.0f}"]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines += comparison("Model against the extracted core", results)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder, build/signoff/petlux_characterise")
    parser.add_argument("--commit", default="unknown")
    args = parser.parse_args()
    doc = os.path.join(ROOT, "doc")
    status = 0
    results, traces = {}, {}
    for corner in CORNERS:
        try:
            results[corner] = read_corner(args.run, corner)
        except (OSError, ValueError, KeyError, m.ParameterError) as err:
            print(f"sweep at {corner} has no usable result: {err}", file=sys.stderr)
            status = 1
        try:
            traces[corner] = read_trace(args.run, corner)
        except (OSError, ValueError, IndexError) as err:
            print(f"wake trace at {corner} has no usable result: {err}", file=sys.stderr)
            status = 1
    if results:
        rate_plot(results, os.path.join(doc, "petlux_rate.png"))
        compression_plot(results, os.path.join(doc, "petlux_compression.png"))
        tables(results, args.run, args.commit, os.path.join(doc, "model_sweep.rst"))
    if traces:
        wake_plot(traces, os.path.join(doc, "petlux_wake.png"))
    return status


if __name__ == "__main__":
    sys.exit(main())
