#!/usr/bin/env python3
# =============================================================================
# flow.py    kls_ctrl through the stock OpenROAD flow
# =============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN   = "kls_ctrl"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")
THREADS  = 2

SLACK_REPORT   = "6_kls_slack.rpt"
ARRIVAL_REPORT = "6_kls_arrival.rpt"
ROUTE_LOG      = "5_2_route.json"
FINAL_LOG      = "6_report.json"
FINAL_SDC      = "6_1_fill.sdc"
DERATES        = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
ROUTE_KEYS     = ("detailedroute__route__drc_errors",
                  "detailedroute__antenna__violating__nets")

# Outputs by budget. Every edge is launched by the rising clk edge but the
# fall of ready, which the falling edge launches.
COMMAND  = ("rd", "wr", "rep") + tuple(f"addr_q[{bit}]" for bit in range(4))
READY    = "ready"
DATA     = tuple(f"din_q[{bit}]" for bit in range(16))
OUTPUTS  = COMMAND + (READY,) + DATA
EDGES    = ("rise", "fall")
SIDES    = ("min", "max")
LAUNCHES = {(READY, "fall"): "fall"}


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")


def read_slack(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no slack report: {path}")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        corner, check, text = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"{path}:{number}: unknown corner or check '{line}'")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: slack '{text}' is not a number") from None
        if value != value or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: slack '{text}' is not a timed path")
        if (corner, check) in slack:
            raise FlowError(f"{path}:{number}: {corner} {check} given twice")
        slack[(corner, check)] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


ARRIVAL = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")


def read_arrivals(path):
    """{(corner, port, edge, side): ns} from the clk edge that launched each edge."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no arrival report: {path}")
    arrivals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = ARRIVAL.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        corner, port, edge, launch, side, text = match.groups()
        if corner not in CORNERS or port not in OUTPUTS or edge not in EDGES \
                or launch not in EDGES or side not in SIDES:
            raise FlowError(f"{path}:{number}: unknown corner, output, edge or side '{line}'")
        expected = LAUNCHES.get((port, edge), "rise")
        if launch != expected:
            raise FlowError(f"{path}:{number}: {port} {edge} is launched by the {launch} "
                            f"clk edge, not the {expected} one")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: arrival '{text}' is not a number") from None
        if value != value or not 0 < value < 1e3:
            raise FlowError(f"{path}:{number}: arrival '{text}' is not a timed path")
        key = (corner, port, edge, side)
        if key in arrivals:
            raise FlowError(f"{path}:{number}: {' '.join(key)} given twice")
        arrivals[key] = value

    expected = [(corner, port, edge, side) for corner in CORNERS for port in OUTPUTS
                for edge in EDGES for side in SIDES]
    missing = [" ".join(key) for key in expected if key not in arrivals]
    if missing:
        shown = ", ".join(missing[:3]) + (" and more" if len(missing) > 3 else "")
        raise FlowError(f"{path}: no arrival for {shown}")
    for corner, port, edge, side in expected:
        if side == "min" and arrivals[(corner, port, edge, "min")] > arrivals[(corner, port, edge, "max")]:
            raise FlowError(f"{path}: the earliest {edge} of {port} at {corner} comes after the latest")
    return arrivals


def latest(arrivals, corner, ports):
    return max(arrivals[(corner, port, edge, "max")] for port in ports for edge in EDGES)


def output_times(arrivals):
    """Clk-port-to-output times of each corner, and the smallest ready lead."""
    times = {}
    for corner in CORNERS:
        times[corner] = {
            "command_latest":    latest(arrivals, corner, COMMAND),
            "ready_earliest":    arrivals[(corner, READY, "rise", "min")],
            "ready_latest":      arrivals[(corner, READY, "rise", "max")],
            "ready_fall_latest": arrivals[(corner, READY, "fall", "max")],
            "din_q_latest":      latest(arrivals, corner, DATA),
        }
    lead = min(times[corner]["ready_earliest"] - times[corner]["command_latest"]
               for corner in CORNERS)
    return times, lead


def read_metrics(path, keys):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file: {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}")
        values[key] = value
    return values


def route_violations(path):
    values = read_metrics(path, ROUTE_KEYS)
    return int(sum(values.values()))


def check_derates(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no final constraints: {path}")
    lines = {line.strip() for line in path.read_text().splitlines()}
    for derate in DERATES:
        if derate not in lines:
            raise FlowError(f"{path}: no '{derate}'")


def figures(work):
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    results = Path(work) / "results" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    check_derates(results / FINAL_SDC)
    slack = read_slack(reports / SLACK_REPORT)
    final = read_metrics(logs / FINAL_LOG, ("finish__design__instance__count__stdcell",
                                            "finish__design__instance__area__stdcell"))
    times, lead = output_times(read_arrivals(reports / ARRIVAL_REPORT))
    found = [
        ("setup_slack_ns",   f"{worst_slack(slack, 'setup'):.4f}"),
        ("hold_slack_ns",    f"{worst_slack(slack, 'hold'):.4f}"),
        ("route_violations", f"{route_violations(logs / ROUTE_LOG)}"),
        ("cells",            f"{int(final['finish__design__instance__count__stdcell'])}"),
        ("area_um2",         f"{final['finish__design__instance__area__stdcell']:.1f}"),
    ]
    for corner in CORNERS:
        for name, value in times[corner].items():
            found.append((f"{name}_{corner}_ns", f"{value:.4f}"))
    found.append(("ready_lead_ns", f"{lead:.4f}"))
    return found


# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # Every stage is run again, because make would keep a stale stage.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"

    # abc hangs when TERM is unset or dumb and when TMPDIR is a long path.
    environment = dict(os.environ, TERM="xterm", TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", str(target)]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment, check=False)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, "
                        f"see {work / 'flow.log'}")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run kls_ctrl through ORFS and "
                                                 "print its slack and violations.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in --out")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.out:
            raise FlowError("no run folder: give --out or set SIGNOFF_DIR")
        work = Path(arguments.out).resolve() / "orfs"
        if not arguments.reports_only:
            run_flow(work)
        for name, value in figures(work):
            print(f"{name} = {value}")
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
