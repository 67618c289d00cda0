"""Run folders and decks for the model's benches.

A deck reaches the sign-off header and netlist as $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the
project as $ROOT, which ngspice does not expand; each deck is written into the run folder with
those names replaced, and so is every project file it includes that names them in turn.
"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    """A run that failed or left out a figure that the model needs."""


def expand(text, names):
    for key, value in names.items():
        text = text.replace("$" + key, value)
    return text


def render(path, folder, names, params=None):
    """Write path into folder with names replaced; returns the written file's path."""
    with open(path, encoding="utf-8") as handle:
        text = expand(handle.read(), names)

    def local(match):
        target = match.group(2)
        if target.startswith(ROOT + os.sep) and os.path.isfile(target):
            with open(target, encoding="utf-8") as handle:
                if "$" in handle.read():
                    target = render(target, folder, names)
        return match.group(1) + target

    text = INCLUDE.sub(local, text)
    if params:
        lines = text.split("\n")
        extra = [f".param {key}={value:.9g}" for key, value in params.items()]
        extra += [f".csparam {key}={{{key}}}" for key in params]
        text = "\n".join(lines[:1] + extra + lines[1:])
    out = os.path.join(folder, os.path.basename(path))
    with open(out, "w", encoding="utf-8") as handle:
        handle.write(text)
    return out


def run(deck, folder, name, names, params=None, need=(), timeout=1800):
    """Run one deck in its own folder; returns the figures it printed as floats.

    A deck that ngspice fails, that exceeds its time, or that leaves out a figure in need raises
    SimulationError.
    """
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    path = render(deck, work, names, params)
    log = os.path.join(work, "run.log")
    with open(log, "w", encoding="utf-8") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=work,
                                  stdout=handle, stderr=subprocess.STDOUT, timeout=timeout,
                                  check=False)
        except subprocess.TimeoutExpired as err:
            raise SimulationError(f"{name}: no result in {timeout} s") from err
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}, see {log}")
    if re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{name}: ngspice error, see {log}")
    figures = {}
    for key, value in FIGURE.findall(text):
        try:
            figures[key] = float(value)
        except ValueError:
            continue
    missing = [key for key in need if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)} in {log}")
    return figures
