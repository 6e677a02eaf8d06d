#!/usr/bin/env python3
# Route violations and slacks of the self-test's flow

import argparse
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/bist_marchcm/base"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
DRC_ENTRY = re.compile(r"^violation type:")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
KINDS = {"setup": ("max_delay/setup", "max"), "hold": ("min_delay/hold", "min")}
# four decimals in the reports: a slack and its difference of two rounded times may differ by this much
ROUNDING = 2e-4


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, which the DRC report must list one by one."""
    lines = route_log.splitlines()
    counts = [(index, int(m.group(1))) for index, m in enumerate(map(VIOLATIONS.match, lines)) if m]
    if not counts:
        raise ReportError("the route log has no violation count")
    last_index, last = counts[-1]
    if not any(ROUTED.match(line) for line in lines[last_index:]):
        raise ReportError("the route log does not finish detailed routing after its last violation count")
    listed = sum(bool(DRC_ENTRY.match(line)) for line in drc_report.splitlines())
    if drc_report.strip() and listed == 0:
        raise ReportError("the DRC report has text but no violation entries")
    if listed != last:
        raise ReportError(f"the route log counts {last} violations, the DRC report lists {listed}")
    return last


def endpoint_slacks(report, kind):
    """Slack of every endpoint of a 'report_checks -format end' report of setup or hold."""
    header, _ = KINDS[kind]
    slacks = {}
    in_group = False
    for number, line in enumerate(report.splitlines(), 1):
        text = line.strip()
        group = GROUP.match(text)
        if group:
            if group.group(1) != header:
                raise ReportError(f"line {number}: a {group.group(1)} group in a {kind} report")
            in_group = True
            continue
        if not text or text.startswith(("Required", "Endpoint", "Delay", "---")):
            continue
        if not in_group:
            raise ReportError(f"line {number}: text before the first path group: {text!r}")
        row = ENDPOINT.match(text)
        if not row:
            raise ReportError(f"line {number}: unparsed endpoint row: {text!r}")
        name = row.group(1)
        required, arrival, slack = (float(row.group(i)) for i in (3, 4, 5))
        expected = required - arrival if kind == "setup" else arrival - required
        if abs(slack - expected) > ROUNDING:
            raise ReportError(f"line {number}: slack {slack} of {name} is not that of a {kind} check")
        if (row.group(6) == "MET") != (slack >= 0):
            raise ReportError(f"line {number}: slack {slack} of {name} is marked {row.group(6)}")
        slacks[name] = min(slack, slacks.get(name, slack))
    if not slacks:
        raise ReportError(f"the {kind} report has no endpoint")
    return slacks


def worst_slack(report, worst_report, kind):
    """Least endpoint slack, which must equal the timer's own worst slack."""
    _, sense = KINDS[kind]
    least = min(endpoint_slacks(report, kind).values())
    stated = [float(m.group(2)) for m in map(WORST.match, worst_report.splitlines()) if m and m.group(1) == sense]
    if len(stated) != 1:
        raise ReportError(f"{len(stated)} 'worst slack {sense}' lines, not 1")
    if abs(stated[0] - least) > ROUNDING:
        raise ReportError(f"worst {kind} slack {stated[0]} differs from the least endpoint slack {least}")
    return least


def constraints_clean(check_report):
    """check_setup must find nothing: no unclocked register, unconstrained endpoint or loop."""
    if check_report.strip():
        raise ReportError("check_setup reports:\n" + check_report.strip())


def figures(work):
    work = Path(work)
    found = {}

    # detailed routing
    found["route_violations"] = route_violations(
        read(work / "logs" / DESIGN / "5_2_route.log"),
        read(work / "reports" / DESIGN / "5_route_drc.rpt"))

    # timing, one corner at a time
    for corner in CORNERS:
        sta = work / "sta" / corner
        constraints_clean(read(sta / "check_setup.rpt"))
        worst = read(sta / "worst.rpt")
        for kind in ("setup", "hold"):
            found[f"{kind}_slack_{corner}_ns"] = worst_slack(read(sta / f"{kind}.rpt"), worst, kind)
    return found


def main():
    parser = argparse.ArgumentParser(description="print the flow's figures")
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    args = parser.parse_args()
    for name, value in figures(args.work).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        sys.exit(1)
