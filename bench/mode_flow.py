import json
import re
import subprocess
import sys

import spicerun
from spicerun import ROOT, BenchError

SCRIPT = ROOT / "flow" / "mamvo_ctrl.tcl"
WORK = ROOT / "build" / "flow"
CORNER_REPORT = WORK / "corner_slack.rpt"
ROUTE_METRICS = WORK / "logs" / "asap7" / "mamvo_ctrl" / "base" / "5_2_route.json"
FLOW_LOG = WORK / "flow.log"

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0}
ROUTE_ERRORS = "detailedroute__route__drc_errors"

# Lines of the corner report, as flow/corners.tcl writes them
UNIT = re.compile(r"time unit (\S+)")
CORNER = re.compile(r"corner (\S+)")
SLACK = re.compile(r"worst slack (max|min) ([-+]?\d+(?:\.\d+)?)")


def read_corner_slack(text):
    """Worst setup and hold slack in ns at each corner, as {(corner, "setup" or "hold"): ns}."""
    scale, corner, slack = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := UNIT.fullmatch(line):
            if scale is not None or match[1] not in TIME_UNITS:
                raise BenchError(f"corner report, line {number}: time unit {match[1]} unread or given twice")
            scale = TIME_UNITS[match[1]]
        elif match := CORNER.fullmatch(line):
            if match[1] not in CORNERS or any(key[0] == match[1] for key in slack) or match[1] == corner:
                raise BenchError(f"corner report, line {number}: corner {match[1]} unknown or given twice")
            corner = match[1]
        elif match := SLACK.fullmatch(line):
            key = (corner, CHECKS[match[1]])
            if scale is None or corner is None or key in slack:
                raise BenchError(f"corner report, line {number}: slack before its unit or corner, or given twice")
            slack[key] = float(match[2]) * scale
        else:
            raise BenchError(f"corner report, line {number} unread: {line!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS.values() if (corner, check) not in slack]
    if missing:
        raise BenchError(f"corner report lacks {', '.join(missing)}")
    return slack


def read_route_violations(text):
    """Violations left by the detailed router, from ORFS's metrics of the route step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"route metrics garbled: {error}") from None
    value = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if type(value) is not int or value < 0:
        raise BenchError(f"route metrics give no count under {ROUTE_ERRORS}")
    return value


def read(path, reader):
    if not path.exists():
        raise BenchError(f"{path} is missing; the flow wrote no such report")
    return reader(path.read_text())


def run():
    # The script finds the layout current after 'make flow', or makes it up to the corner slacks; its own log
    # holds the tools' output.
    done = subprocess.run(["tclsh", str(SCRIPT), "layout"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="", file=sys.stderr)
    if done.returncode != 0:
        tail = FLOW_LOG.read_text().splitlines()[-5:] if FLOW_LOG.exists() else []
        raise BenchError(f"the flow failed: {done.stderr.strip()[-300:]} {' | '.join(tail)}; see {FLOW_LOG}")
    violations = read(ROUTE_METRICS, read_route_violations)
    slack = read(CORNER_REPORT, read_corner_slack)
    spicerun.figure("route_violations", violations)
    for corner in CORNERS:
        for check in CHECKS.values():
            spicerun.figure(f"{check}_slack_{corner}_ns", slack[(corner, check)], digits=4)
