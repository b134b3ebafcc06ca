#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# The finish metrics round to 1 ps, the corner report to 0.1 ps
AGREEMENT_NS = 0.002

HEADING = re.compile(r"^corner (\S+) (\S+)$")
SLACK = re.compile(r"^clk\s+(\S+)$")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text}")
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text}")
    return value


def read_corner_slack(path):
    slacks = {}
    heading = None
    for line in path.read_text().splitlines():
        line = line.strip()
        match = HEADING.match(line)
        if match:
            heading = match.groups()
            if heading in slacks:
                raise ReportError(f"{path.name}: {' '.join(heading)} given twice")
            slacks[heading] = None
            continue
        match = SLACK.match(line)
        if match:
            if heading is None or slacks[heading] is not None:
                raise ReportError(f"{path.name}: slack outside a corner section: {line}")
            slacks[heading] = number(match.group(1), f"{' '.join(heading)} slack")
    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise ReportError(f"{path.name}: no {check} slack for corner {corner}")
    extra = set(slacks) - {(corner, check) for corner in CORNERS for check in CHECKS}
    if extra:
        raise ReportError(f"{path.name}: unexpected sections {sorted(extra)}")
    return slacks


def read_metrics(path, keys):
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path.name}: {error}")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path.name}: no {key}")
        values[key] = number(str(metrics[key]), key)
    return values


def count_drc_markers(path):
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def main(reports, logs):
    for path in (reports / "6_corner_slack.rpt", reports / "5_route_drc.rpt",
                 logs / "5_1_grt.json", logs / "5_2_route.json", logs / "6_report.json"):
        if not path.is_file():
            raise ReportError(f"missing {path}")

    # SLACK
    slacks = read_corner_slack(reports / "6_corner_slack.rpt")
    finish = read_metrics(logs / "6_report.json",
                          ("finish__timing__setup__ws", "finish__timing__hold__ws"))
    worst = {}
    for check in CHECKS:
        worst[check] = min(slacks[(corner, check)] for corner in CORNERS)
        overall = finish[f"finish__timing__{check}__ws"]
        if abs(worst[check] - overall) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {worst[check]} of the corners disagrees "
                              f"with {overall} of the finish metrics")

    # VIOLATIONS
    route = read_metrics(logs / "5_2_route.json", ("detailedroute__route__drc_errors",
                                                   "detailedroute__antenna__violating__nets"))
    global_route = read_metrics(logs / "5_1_grt.json", ("globalroute__design__violations",))
    markers = count_drc_markers(reports / "5_route_drc.rpt")
    drc_errors = int(route["detailedroute__route__drc_errors"])
    if markers != drc_errors:
        raise ReportError(f"5_route_drc.rpt lists {markers} violations, the metrics {drc_errors}")
    antenna = int(route["detailedroute__antenna__violating__nets"])
    congestion = int(global_route["globalroute__design__violations"])

    for corner in CORNERS:
        print(f"{corner} corner: setup {slacks[(corner, 'setup')]:.4f} ns, "
              f"hold {slacks[(corner, 'hold')]:.4f} ns")
    print(f"route DRC {drc_errors}, antenna nets {antenna}, global route {congestion}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"violations = {drc_errors + antenna + congestion}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: read_reports.py REPORTS_DIR LOGS_DIR")
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except (ReportError, OSError) as error:
        sys.exit(f"flow reports: {error}")
