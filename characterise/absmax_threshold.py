#!/usr/bin/env python3
"""Photocurrent at which IPD first leaves VSS - 0.3 V to VDD + 0.3 V, by bisection on the absmax bench."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "characterise/petlux_absmax.toml"
FIGURES = ("ipd_low_margin_v", "ipd_high_margin_v", "ipd_min_v", "ipd_run_min_v")


def amps(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def label(current):
    return f"{current * 1e6:.4g}u"


def corner_temps():
    with open(CONFIG, "rb") as file:
        return {corner["name"]: corner["temp"] for corner in tomllib.load(file)["corner"]}


# The temperature is always given, because a bare --at iph would also run the rows' 0 and 70 C.
def simulate(corner, temp, current):
    name = f"{corner}_temp_{temp}"
    command = ["signoff", "sim", "-j", "1", CONFIG, "absmax", "--corner", corner,
               "--at", f"iph={label(current)}", "--at", f"temp={temp}",
               "--out", f"build/absmax/{name}_{label(current)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for figure in FIGURES:
        match = re.search(rf"\b{figure}=([-+0-9.eE]+)", result.stdout)
        if match:
            figures[figure] = float(match.group(1))
    if "ipd_low_margin_v" not in figures or "ipd_high_margin_v" not in figures:
        sys.exit(f"{name} at {label(current)}: no margins printed\n{result.stdout}{result.stderr}")
    return figures


def inside(figures):
    return min(figures["ipd_low_margin_v"], figures["ipd_high_margin_v"]) >= 0


def bisect(point, low, high, ratio):
    corner, _, temp = point.partition(":")
    temp = int(temp) if temp else corner_temps()[corner]
    name = f"{corner} at {temp} C"
    lines = []

    # the bracket must hold at its low end and fail at its high end
    ends = {}
    for current in (low, high):
        figures = simulate(corner, temp, current)
        ends[current] = figures
        lines.append(f"{name} {label(current)}: " + ", ".join(f"{k} = {v:.4g}" for k, v in figures.items()))
    if not inside(ends[low]) or inside(ends[high]):
        lines.append(f"{name}: the bracket {label(low)} to {label(high)} does not hold the threshold")
        return lines

    while high / low > ratio:
        current = math.sqrt(low * high)
        figures = simulate(corner, temp, current)
        lines.append(f"{name} {label(current)}: " + ", ".join(f"{k} = {v:.4g}" for k, v in figures.items()))
        if inside(figures):
            low = current
        else:
            high = current

    lines.append(f"{name}: IPD leaves the range between {label(low)} and {label(high)}A")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="+", help="CORNER or CORNER:TEMP")
    parser.add_argument("--low", default="30u", help="a photocurrent that holds IPD in range")
    parser.add_argument("--high", default="100u", help="a photocurrent that does not")
    parser.add_argument("--ratio", type=float, default=1.1, help="bracket width to stop at")
    args = parser.parse_args()

    # two simulations at a time, one for each point in flight
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda p: bisect(p, amps(args.low), amps(args.high), args.ratio), args.points)
        for lines in results:
            print("\n".join(lines), flush=True)


if __name__ == "__main__":
    main()
