#!/usr/bin/env python3
"""bhisti_seq through the stock OpenROAD flow; prints its violations and its worst slack."""

import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "sky130hd"
DESIGN = "bhisti_seq"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# OpenSTA gives a worst slack of 1e30 when no path is timed
NO_PATHS_NS = 1e20


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: {key} is not a number: {value!r}")
        values[key] = value
    return values


def corner_slack(text):
    """Setup and hold slack of one corner's report, as {check: ns}."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in CHECKS:
            raise ReportError(f"unparsed line in a corner report: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ReportError(f"unparsed slack in a corner report: {line!r}")
        if value != value or abs(value) >= NO_PATHS_NS:
            raise ReportError(f"no path timed: {line!r}")
        if fields[0] in slack:
            raise ReportError(f"{fields[0]} appears twice in a corner report")
        slack[fields[0]] = value
    for check in CHECKS:
        if check not in slack:
            raise ReportError(f"a corner report has no {check} slack")
    return slack


def worst(slack, check):
    return min(slack[corner][check] for corner in CORNERS)


def route_drc_count(text):
    """Violations that the detailed router left, one 'violation type' entry each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def finish_counts(text):
    """Max slew, fanout and capacitance violations from the final report."""
    counts = {}
    for name in ("slew", "fanout", "cap"):
        found = re.findall(rf"^max {name} violation count (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"the final report has {len(found)} max {name} violation counts")
        if not found[0].isdigit():
            raise ReportError(f"unparsed max {name} violation count {found[0]!r}")
        counts[name] = int(found[0])
    return counts


def klayout_count(text):
    """Markers in the KLayout DRC database."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ReportError("the KLayout DRC database is not whole")
    return text.count("<item>")


def figures(work):
    """Violations, worst setup and hold slack, each corner's slack, the flow's own
    two-corner slack and the violations by report, from one flow run."""
    tail = os.path.join(PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", tail)
    logs = os.path.join(work, "logs", tail)

    route_keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    route = read_metrics(os.path.join(logs, "5_2_route.json"), route_keys)
    drc = route_drc_count(read_text(os.path.join(reports, "5_route_drc.rpt")))
    if drc != route["detailedroute__route__drc_errors"]:
        raise ReportError(f"the router's report lists {drc} violations and its metrics "
                          f"{route['detailedroute__route__drc_errors']}")
    read_text(os.path.join(reports, "drt_antennas.log"))
    antenna = route["detailedroute__antenna__violating__nets"]

    electrical = finish_counts(read_text(os.path.join(reports, "6_finish.rpt")))
    layout = klayout_count(read_text(os.path.join(reports, "6_drc.lyrdb")))
    violations = drc + antenna + sum(electrical.values()) + layout

    slack = {corner: corner_slack(read_text(os.path.join(reports, f"6_slack_{corner}.rpt")))
             for corner in CORNERS}
    shared = read_metrics(os.path.join(logs, "6_report.json"),
                          ("finish__timing__setup__ws", "finish__timing__hold__ws"))

    parts = {"route": drc, "antenna": antenna, "slew": electrical["slew"],
             "fanout": electrical["fanout"], "cap": electrical["cap"], "klayout": layout}
    return violations, worst(slack, "setup"), worst(slack, "hold"), slack, shared, parts


def run_flow(work, flow_home):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    log = os.path.join(work, "flow.log")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish", "drc"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-30:]))
        raise ReportError(f"the flow stopped with exit code {result.returncode}; see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print("flow_seq: FLOW_HOME does not hold OpenROAD-flow-scripts", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("flow_seq: PDK_ROOT is not set", file=sys.stderr)
        return 2
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow_seq")
    work = os.path.join(os.path.abspath(work), "flow")
    os.makedirs(work, exist_ok=True)

    try:
        run_flow(work, flow_home)
        violations, setup, hold, slack, shared, parts = figures(work)
    except ReportError as error:
        print(f"flow_seq: {error}", file=sys.stderr)
        return 1

    print("violations by report: " + ", ".join(f"{name} {count}" for name, count in parts.items()))
    for corner in CORNERS:
        print(f"{corner} corner alone: setup {slack[corner]['setup']:.4f} ns, "
              f"hold {slack[corner]['hold']:.4f} ns")
    print(f"flow's own session with both corners: setup "
          f"{shared['finish__timing__setup__ws']:.4f} ns, hold {shared['finish__timing__hold__ws']:.4f} ns")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
