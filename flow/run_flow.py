#!/usr/bin/env python3
# Stock ORFS flow on petlux_ctrl, its route and timing figures, and the logic testbenches on
# the routed netlist

import argparse
import fcntl
import hashlib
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
LOCK = ROOT / "build" / "flow.lock"
STAMP = WORK / "stamp.json"
# what a routed result depends on, besides the flow and the kit themselves
INPUTS = (ROOT / "rtl" / "petlux_ctrl.sv", CONFIG, ROOT / "flow" / "petlux_ctrl.sdc",
          ROOT / "flow" / "pdn.tcl", ROOT / "flow" / "pins.tcl", ROOT / "flow" / "corner_slack.tcl")
TIMEOUT_S = 25 * 60
GATE_TIMEOUT_S = 10 * 60
GATE_WORK = WORK / "gatesim"
# testbench, whether it runs with the slow-corner SDF, and the figures it must print with their
# names in this script's output. The zero-delay run holds the prescaler upset cases, which Icarus
# cannot force through annotated interconnect.
GATE_BENCHES = (
    ("tb_petlux_ctrl", True, {"checks": "gate_checks", "failures": "gate_failures",
                              "missed_cases": "gate_missed_cases"}),
    ("tb_reset", True, {"reset_unknowns": "gate_reset_unknowns"}),
    ("tb_petlux_ctrl", False, {"failures": "gate_zero_delay_failures",
                               "missed_cases": "gate_zero_delay_missed_cases"}),
)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")
    return path.read_text()


def inputs_digest():
    digest = hashlib.sha256()
    for path in INPUTS:
        digest.update(path.name.encode())
        digest.update(read(path).encode())
    digest.update(str(FLOW_HOME).encode())
    digest.update(os.environ.get("PDK_ROOT", "").encode())
    return digest.hexdigest()


def stamp_state():
    """'ok' or 'failed' for a run of the present inputs, or None where there is none."""
    if not STAMP.is_file():
        return None
    stamp = json.loads(STAMP.read_text())
    if stamp.get("inputs") != inputs_digest():
        return None
    return stamp.get("state")


def build():
    """ORFS and the CDL netlist, with a stamp of the inputs that it ran on."""
    STAMP.unlink(missing_ok=True)
    try:
        run_flow()
        write_cdl()
    except SystemExit:
        STAMP.write_text(json.dumps({"inputs": inputs_digest(), "state": "failed"}) + "\n")
        raise
    STAMP.write_text(json.dumps({"inputs": inputs_digest(), "state": "ok"}) + "\n")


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


def write_cdl():
    """The routed netlist as SPICE, from the kit's cell netlists, for the macro's LVS."""
    target = WORK / "results" / STAGE / "6_final.cdl"
    command = ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", str(target)]
    with open(WORK / "cdl.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    if result.returncode != 0 or not target.is_file():
        fail(f"write_cdl failed, see {(WORK / 'cdl.log').relative_to(ROOT)}")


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
        match = re.fullmatch(r"(\w+) (setup|hold|width) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)",
                             line.strip())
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
        if (corner, "width") not in slacks:
            fail(f"no pulse width slack for the {corner} corner")
        worst[corner + "_width"] = slacks[(corner, "width")]
    return worst


def gate_sources():
    """Run-time copies of the kit's cell models and of the slow-corner SDF."""
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    GATE_WORK.mkdir(parents=True, exist_ok=True)

    # The timing model of lpflow_bleeder_1 has a path to VPWR, which is no port without
    # USE_POWER_PINS, and Icarus stops on it. The flow never uses that cell.
    cells = read(models / "sky130_fd_sc_hd.v")
    cells = re.sub(r"^\(SHORT => VPWR\).*\n", "", cells, flags=re.M)
    (GATE_WORK / "sky130_fd_sc_hd.v").write_text(cells)

    # OpenSTA writes each delay as (min::max), and Icarus would take the missing typical
    # value, so every triple is given as the maximum. Icarus also ignores the TIMESCALE (iverilog
    # issue 947). It reads IOPATH values in the units of the cell models (1 ns), as written, but
    # INTERCONNECT values in those of the testbench (1 ps), so these are given in ps.
    sdf = read(WORK / "results" / STAGE / "6_final_slow.sdf")
    if "(TIMESCALE 1ns)" not in sdf:
        fail("the slow-corner SDF is not in ns")

    def maximum(text, scale):
        return re.sub(r"(-?[\d.]*):(-?[\d.]*):(-?\d[\d.]*)",
                      lambda match: "{0:.4f}:{0:.4f}:{0:.4f}".format(float(match[3]) * scale),
                      text)

    sdf = "".join(maximum(line, 1000.0 if line.lstrip().startswith("(INTERCONNECT") else 1.0)
                  for line in sdf.splitlines(keepends=True))
    (GATE_WORK / "6_final_slow.sdf").write_text(sdf)
    return models / "primitives.v", GATE_WORK / "sky130_fd_sc_hd.v", GATE_WORK / "6_final_slow.sdf"


def run_gate_benches():
    """Both logic testbenches on the routed netlist, with the slow-corner delays."""
    netlist = WORK / "results" / STAGE / "6_final.v"
    read(netlist)
    primitives, cells, sdf = gate_sources()
    figures = {}
    for bench, with_sdf, names in GATE_BENCHES:
        run = bench if with_sdf else f"{bench}_zero_delay"
        program = GATE_WORK / f"{run}.vvp"
        timing = ["-gspecify", "-ginterconnect", f"-DSDF_FILE=\"{sdf}\""] if with_sdf else []
        compile_command = ["iverilog", "-g2012", "-DGATE", *timing, "-o", str(program),
                           str(primitives), str(cells), str(netlist),
                           str(ROOT / "tests" / "logic" / f"{bench}.sv")]
        result = subprocess.run(compile_command, capture_output=True, text=True)
        if result.returncode != 0:
            print(result.stderr[-3000:], file=sys.stderr)
            fail(f"{bench} does not compile on the routed netlist")

        log_path = GATE_WORK / f"{run}.log"
        with open(log_path, "w") as log:
            try:
                result = subprocess.run(["vvp", "-n", str(program)], stdout=log,
                                        stderr=subprocess.STDOUT, timeout=GATE_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                fail(f"{bench} timed out after {GATE_TIMEOUT_S} s on the routed netlist")
        text = log_path.read_text()
        if result.returncode != 0:
            fail(f"{bench} exited with {result.returncode}, see {log_path.relative_to(ROOT)}")
        if with_sdf and "SDF ERROR" in text:
            fail(f"the SDF did not annotate, see {log_path.relative_to(ROOT)}")

        for printed, name in names.items():
            found = re.findall(rf"^{printed} = (\d+)$", text, re.M)
            if len(found) != 1:
                fail(f"{bench} printed no single {printed}, see {log_path.relative_to(ROOT)}")
            figures[name] = int(found[0])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", nargs="?", default="all", choices=("all", "build", "report"),
                        help="build: the flow and its netlists; report: figures of the present "
                             "inputs' run, made first if there is none; all: both, afresh")
    parser.add_argument("--gate-only", action="store_true",
                        help="only the testbenches, on the routed netlist of the last run")
    parser.add_argument("--lock-fd", type=int,
                        help="a descriptor of build/flow.lock that the caller has locked already")
    options = parser.parse_args()

    if options.gate_only:
        for name, value in run_gate_benches().items():
            print(f"{name} = {value}")
        return

    # One flow at a time. A build holds the lock throughout, so a report started beside it waits
    # for the routed files rather than reading a half-written run.
    WORK.mkdir(parents=True, exist_ok=True)
    if options.lock_fd is not None:
        lock = os.fdopen(options.lock_fd, "w")
    else:
        lock = open(LOCK, "w")
        fcntl.flock(lock, fcntl.LOCK_SH if options.step == "report" else fcntl.LOCK_EX)

    if options.step in ("all", "build"):
        try:
            build()
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
        if options.step == "build":
            return
    else:
        state = stamp_state()
        if state is None:
            fcntl.flock(lock, fcntl.LOCK_UN)
            fcntl.flock(lock, fcntl.LOCK_EX)
            if stamp_state() is None:
                build()
            state = stamp_state()
        fcntl.flock(lock, fcntl.LOCK_UN)
        if state != "ok":
            fail("the flow run of the present inputs failed, see build/flow/flow.log")

    violations = route_violations()
    worst = corner_slacks()
    gate = run_gate_benches()
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst['slow']:.3f}")
    print(f"slack_fast_ns = {worst['fast']:.3f}")
    print(f"width_slack_slow_ns = {worst['slow_width']:.3f}")
    print(f"width_slack_fast_ns = {worst['fast_width']:.3f}")
    for name, value in gate.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
