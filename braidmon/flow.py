"""Route violations and worst slacks of the counter's ORFS run: python3 -m braidmon.flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from braidmon import ExtractionError, Report

CORNERS = ("slow", "fast")

# report_checks -format end: a group header, then one row per endpoint
GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group (\S+)")
ROW = re.compile(r"(?P<endpoint>\S+)(?: \([^)]*\))?\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                 r"\s+(?P<slack>-?\d+\.\d+) \((?P<verdict>MET|VIOLATED)\)")
TABLE_LINES = re.compile(r"\s*Required\s+Actual\s*|Endpoint\s+Delay\s+Delay\s+Slack\s*|-+")
KINDS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}

# rounding of four printed digits, for required and actual against slack
DIGITS = 2e-4


def endpoint_slacks(text, kind):
    """[(group, endpoint, slack)] of a report_checks -format end report of one kind (setup or hold)."""
    header = KINDS[kind]
    rows = []
    group = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or TABLE_LINES.fullmatch(line):
            continue
        if found := GROUP.fullmatch(line.strip()):
            if found[1] != header:
                raise ExtractionError(f"line {number} heads a {found[1]} group in a {kind} report")
            group = found[2]
            continue
        found = ROW.fullmatch(line.strip())
        if not found or group is None:
            raise ExtractionError(f"line {number} is not an endpoint row: {line.strip()[:80]!r}")
        required, actual, slack = (float(found[name]) for name in ("required", "actual", "slack"))

        # setup slack is required minus actual, hold slack the other way round
        expected = required - actual if kind == "setup" else actual - required
        if abs(expected - slack) > DIGITS:
            raise ExtractionError(f"line {number}: slack {slack} does not match required {required} "
                                  f"and actual {actual} of a {kind} check")
        if (found["verdict"] == "MET") != (slack >= 0):
            raise ExtractionError(f"line {number}: slack {slack} is marked {found['verdict']}")
        rows.append((group, found["endpoint"], slack))
    if not rows:
        raise ExtractionError(f"no endpoint in the {kind} report")
    return rows


def worst_slack(text, kind):
    """(slack, group, endpoint) of the smallest slack in the report."""
    group, endpoint, slack = min(endpoint_slacks(text, kind), key=lambda row: row[2])
    return slack, group, endpoint


def route_violations(metrics_text, drc_text):
    """Detailed-route DRC errors plus antenna nets, from the stage metrics and the router's report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ExtractionError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ExtractionError("route metrics are not a JSON object")
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ExtractionError(f"route metrics give {key} as {value!r}, not a count")
        counts[key] = value

    # The router writes its report even when it is empty, so the two must agree.
    listed = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ExtractionError(f"DRC report line {number} is not part of a violation: {line.strip()[:80]!r}")
    if listed != counts["detailedroute__route__drc_errors"]:
        raise ExtractionError(f"the DRC report lists {listed} violations and the route metrics "
                              f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def design_checks(text, corner):
    """check_setup and the slew, capacitance and fanout violators print nothing on a clean design."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise ExtractionError(f"timing checks at {corner} found: " + "; ".join(lines[:5]))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"missing {path}")
    return path.read_text()


def post_flow(report, timing_dir, metrics_path, drc_path):
    report.add("route_violations", route_violations(read(metrics_path), read(drc_path)))
    timing_dir = Path(timing_dir)
    for corner in CORNERS:
        design_checks(read(timing_dir / f"{corner}_checks.rpt"), corner)
        for kind in ("setup", "hold"):
            slack, group, endpoint = worst_slack(read(timing_dir / f"{corner}_{kind}.rpt"), kind)
            if not math.isfinite(slack):
                raise ExtractionError(f"{kind} slack at {corner} is {slack}")
            report.add(f"{kind}_slack_{corner}_ns", slack)
            report.note(f"worst {kind} at {corner}: {endpoint} in group {group}")


def main(argv=None, out=None, err=None):
    out = out or sys.stdout
    err = err or sys.stderr
    parser = argparse.ArgumentParser(prog="python3 -m braidmon.flow",
                                     description="Print route violations and worst slacks of the counter's flow run.")
    parser.add_argument("--timing", required=True, metavar="DIR",
                        help="folder of CORNER_checks.rpt, CORNER_setup.rpt and CORNER_hold.rpt")
    parser.add_argument("--route-metrics", required=True, metavar="JSON", help="metrics of the detailed-route stage")
    parser.add_argument("--route-report", required=True, metavar="RPT", help="the router's DRC report")
    args = parser.parse_args(argv)

    report = Report()
    try:
        post_flow(report, args.timing, args.route_metrics, args.route_report)
    except ExtractionError as error:
        print(f"braidmon.flow: {error}", file=err)
        return 1
    for line in report.lines():
        print(line, file=out)
    for reason in report.notes:
        print(f"braidmon.flow: note: {reason}", file=err)
    return 0


if __name__ == "__main__":
    sys.exit(main())
