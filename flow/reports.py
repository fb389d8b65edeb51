#!/usr/bin/env python3
"""Flow report figures"""

import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                         re.MULTILINE)
CORNER = re.compile(r"^corner (\w+)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.", re.MULTILINE)
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)

TIMING_CORNERS = ("slow", "fast")


class ReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report at {path}")
    return path.read_text(errors="replace")


def check_corner(text, corner):
    found = CORNER.findall(text)
    if found != [corner]:
        raise ReportError(f"report is for corner {found}, expected {corner}")


def corner_slack(text, corner):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    check_corner(text, corner)
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise ReportError(f"two worst {side} slacks at {corner}")
        found[side] = float(value)
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no worst {side} slack at {corner}")
    return found["max"], found["min"]


def worst_slack(slacks):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    missing = [corner for corner in TIMING_CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"no slack for corners {missing}")
    setup = min(slacks[corner][0] for corner in TIMING_CORNERS)
    hold = min(slacks[corner][1] for corner in TIMING_CORNERS)
    return setup, hold


def power_mw(text):
    """Total power in mW from the Total row of report_power."""
    check_corner(text, "typical")
    rows = POWER_TOTAL.findall(text)
    if len(rows) != 1:
        raise ReportError(f"found {len(rows)} Total rows in the power report")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
        raise ReportError("the power report's Total row does not add up")
    return total * 1e3


def route_violations(route_log, drc_report):
    """DRC violations left by the detailed router plus antenna net and pin violations."""
    if not ROUTE_DONE.search(route_log):
        raise ReportError("detailed routing did not complete")
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ReportError("no violation count in the routing log")
    drc = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != drc:
        raise ReportError(f"the routing log counts {drc} violations and its DRC report lists {listed}")
    nets = ANTENNA_NETS.findall(route_log)
    pins = ANTENNA_PINS.findall(route_log)
    if not nets or not pins:
        raise ReportError("no antenna check in the routing log")
    return drc + int(nets[-1]) + int(pins[-1])


def figures(work):
    """Every figure of a finished flow run in the folder work."""
    work = Path(work)
    logs = work / "logs" / "sky130hd" / "cuylo_logic" / "base"
    slacks = {}
    for corner in TIMING_CORNERS:
        slacks[corner] = corner_slack(read(work / f"corner_{corner}.rpt"), corner)
    setup, hold = worst_slack(slacks)
    route_log = read(logs / "5_2_route.log")
    drc_report = read(work / "reports" / "sky130hd" / "cuylo_logic" / "base" / "5_route_drc.rpt")
    return {
        "slacks": slacks,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(route_log, drc_report),
        "power_mw": power_mw(read(work / "corner_typical.rpt")),
    }


def print_figures(values):
    for corner, (setup, hold) in values["slacks"].items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"power_mw = {values['power_mw']:.4f}")


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py FLOW_WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
