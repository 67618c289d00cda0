#!/usr/bin/env python3
# Stock ORFS flow on petlux_ctrl, with its route and per-corner timing figures

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE = "sky130hd/petlux_ctrl/base"
TIMEOUT_S = 25 * 60


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")
    return path.read_text()


def run_flow():
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"no ORFS flow at {FLOW_HOME}")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    # A fresh work area, so that no report of an earlier run can be read
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "--no-print-directory", "-C", str(FLOW_HOME),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"]
    log_path = WORK / "flow.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            fail(f"timed out after {TIMEOUT_S} s, see {log_path.relative_to(ROOT)}")
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"ORFS exited with {result.returncode}, see {log_path.relative_to(ROOT)}")


def route_violations():
    # The router's count after its last iteration, and the antenna check that the route step
    # runs once its repairs are done. Each is checked against the step's metrics.
    route_log = read(WORK / "logs" / STAGE / "5_2_route.log")
    metrics = json.loads(read(WORK / "logs" / STAGE / "5_2_route.json"))
    read(WORK / "reports" / STAGE / "drt_antennas.log")

    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log, re.M)
    if not counts:
        fail("no violation count in the detailed route log")
    drc = int(counts[-1])

    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, re.M)
    if not found:
        fail("no antenna count in the detailed route log")
    antennas = int(found[-1])

    for key, value in (("detailedroute__route__drc_errors", drc),
                       ("detailedroute__antenna__violating__nets", antennas)):
        if metrics.get(key) != value:
            fail(f"route log gives {value}, metrics give {key} = {metrics.get(key)}")
    return drc + antennas


def corner_slacks():
    slacks = {}
    for line in read(WORK / "reports" / STAGE / "6_corner_slack.rpt").splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            fail(f"unreadable slack line: {line!r}")
        slacks[(match[1], match[2])] = float(match[3])
    worst = {}
    for corner in ("slow", "fast"):
        pair = [slacks.get((corner, check)) for check in ("setup", "hold")]
        if None in pair:
            fail(f"no setup and hold slack for the {corner} corner")
        # OpenSTA gives a huge slack where no path is constrained
        if max(abs(value) for value in pair) > 1e3:
            fail(f"no constrained path at the {corner} corner")
        worst[corner] = min(pair)
    return worst


def main():
    run_flow()
    violations = route_violations()
    worst = corner_slacks()
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst['slow']:.3f}")
    print(f"slack_fast_ns = {worst['fast']:.3f}")


if __name__ == "__main__":
    main()
