#!/usr/bin/env python3
# Device sizes of the sky130_fd_sc_hd cells whose model bin ngspice rejects at a process corner

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "cell_bins"
CORNERS = ("tt", "ss", "ff")
TIMEOUT_S = 300


def number(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return round(float(text[:-1]) * scale[text[-1]], 6)
    return float(text)


def device_sizes(pdk):
    """Each (model, W, L) in the kit's CDL netlists, with the cells that use it."""
    cdl = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
    text = cdl.read_text().replace("\n+", " ")
    sizes = {}
    for cell in re.finditer(r"^\.SUBCKT\s+(\S+)(.*?)^\.ENDS", text, re.M | re.S | re.I):
        for line in cell.group(2).splitlines():
            if not line.startswith("M"):
                continue
            fields = line.split()
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if float(values.get("nf", 1)) != 1:
                sys.exit(f"cell_bins: {cell.group(1)} has a multi-finger device, which this script "
                         "does not bin")
            size = (fields[5], number(values["w"]), number(values["l"]))
            sizes.setdefault(size, set()).add(cell.group(1))
    if not sizes:
        sys.exit(f"cell_bins: no devices read from {cdl}")
    return sizes


def deck(pdk, corner, sizes):
    lines = [f"standard-cell device sizes at {corner}",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             ".option scale=1e-6", ".temp 70", "vd d 0 1.98", "vg g 0 0"]
    for index, (model, width, length) in enumerate(sizes):
        body = "0" if model.startswith(("nfet", "special_nfet")) else "d"
        lines.append(f"x{index} d g 0 {body} sky130_fd_pr__{model} w={width} l={length}")
    lines += [".control", "op", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rejected(pdk, corner, sizes):
    """Sizes whose bin fails the BSIM4 check. ngspice stops at the first such instance, so the
    deck is run again without it until it passes."""
    remaining = list(sizes)
    failed = []
    while True:
        path = WORK / f"sizes_{corner}.sp"
        path.write_text(deck(pdk, corner, remaining))
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            sys.exit(f"cell_bins: ngspice timed out at {corner}")
        log = result.stdout + result.stderr
        (WORK / f"sizes_{corner}.log").write_text(log)
        match = re.search(r"Fatal error: detected during BSIM4\S* parameter checking for\s*\n"
                          r"\s*model x(\d+):(\S+)", log)
        if match is None:
            if result.returncode != 0:
                sys.exit(f"cell_bins: ngspice failed at {corner}, see build/cell_bins")
            return failed
        index = int(match[1])
        reasons = re.findall(rf"model x{index}:\S+\n((?:(?:Fatal|Warning):.*\n)+)", log)
        failed.append((remaining[index], match[2], reasons[0].strip() if reasons else ""))
        del remaining[index]


def bin_limits(pdk, model_bin):
    """W and L range in um of one bin of the kit's combined models."""
    models = pdk / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    text = models.read_text().lower()
    match = re.search(rf"^\.model\s+{re.escape(model_bin.lower())}\s+\w+\s*\n((?:\+.*\n)+)", text,
                      re.M)
    if match is None:
        sys.exit(f"cell_bins: no bin {model_bin} in {models}")
    limits = {key: float(value) * 1e6 for key, value in
              re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.e]+)", match[1])}
    if len(limits) != 4:
        sys.exit(f"cell_bins: bin {model_bin} has no complete W and L range")
    return limits


def main():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("cell_bins: PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    WORK.mkdir(parents=True, exist_ok=True)
    # The kit's models parse as in a signoff run only in this mode.
    (WORK / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    sizes = device_sizes(pdk)
    print(f"{len(sizes)} device sizes")
    for corner in CORNERS:
        for (model, width, length), model_bin, reasons in rejected(pdk, corner, sorted(sizes)):
            limits = bin_limits(pdk, model_bin)
            print(f"{corner}: {model} W {width} L {length} falls in {model_bin}, W "
                  f"{limits['wmin']:g} to {limits['wmax']:g} um, L {limits['lmin']:g} to "
                  f"{limits['lmax']:g} um")
            for reason in reasons.splitlines():
                print(f"    {reason}")
            # every cell with a device of the same model inside that bin
            cells = set()
            for (other, other_width, other_length), users in sizes.items():
                if (other == model and limits["wmin"] <= other_width < limits["wmax"]
                        and limits["lmin"] <= other_length < limits["lmax"]):
                    cells |= users
            print(f"    cells: {' '.join(sorted(cells))}")


if __name__ == "__main__":
    main()
