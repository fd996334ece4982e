"""Figures of the controller's stock OpenROAD flow, read from its reports and the timing sessions."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
UNROUTED = re.compile(r"^unrouted nets: (\d+)$", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)


class FlowReportError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{what} {path} is missing")
    return path.read_text()


def only_match(pattern, text, what, source):
    found = pattern.findall(text)
    if len(found) != 1:
        state = "not found" if not found else f"found {len(found)} times"
        raise FlowReportError(f"{what} {state} in {source}")
    return found[0]


def drc_violations(report, metrics):
    """Routing DRC entries of the detailed router's report, checked against its own count.

    The router leaves an empty report when it ends clean, so the count in its metrics
    must agree, or the report was not read the way it was written.
    """
    entries = len(DRC_ENTRY.findall(read_text(report, "routing DRC report")))
    try:
        counted = json.loads(read_text(metrics, "routing metrics"))[DRC_METRIC]
    except json.JSONDecodeError as error:
        raise FlowReportError(f"routing metrics {metrics} are not JSON: {error}") from None
    except KeyError:
        raise FlowReportError(f"routing metrics {metrics} hold no {DRC_METRIC}") from None
    if not isinstance(counted, int) or counted != entries:
        raise FlowReportError(f"routing DRC report {report} lists {entries} violations, its metrics say {counted}")
    return entries


def physical_checks(log):
    """Antenna nets and pins, and unrouted nets, from the log of flow/checks.tcl."""
    text = read_text(log, "checks log")
    return {
        "antenna_nets": int(only_match(ANTENNA_NETS, text, "antenna net count", log)),
        "antenna_pins": int(only_match(ANTENNA_PINS, text, "antenna pin count", log)),
        "unrouted_nets": int(only_match(UNROUTED, text, "unrouted net count", log)),
    }


def corner_slack(log):
    """Worst setup and hold slack in ns from one corner's timing session."""
    text = read_text(log, "timing log")
    slack = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slack:
            raise FlowReportError(f"worst {kind} slack found twice in {log}")
        try:
            slack[kind] = float(value)
        except ValueError:
            raise FlowReportError(f"worst {kind} slack '{value}' in {log} is not a number") from None
        if not math.isfinite(slack[kind]) or abs(slack[kind]) > 1e6:
            raise FlowReportError(f"worst {kind} slack in {log} is {value}: no constrained path was timed")
    for kind in ["max", "min"]:
        if kind not in slack:
            raise FlowReportError(f"worst {kind} slack not found in {log}")
    return {"setup": slack["max"], "hold": slack["min"]}


def figures(drc_report, route_metrics, checks_log, timing_logs):
    """Every figure of the bench; timing_logs maps a corner's name to its session log."""
    if not timing_logs:
        raise FlowReportError("no corner's timing log was given")
    result = {"drc_violations": drc_violations(drc_report, route_metrics)}
    result.update(physical_checks(checks_log))
    result["violations"] = result["drc_violations"] + result["antenna_nets"] + result["unrouted_nets"]

    slacks = {corner: corner_slack(log) for corner, log in timing_logs.items()}
    for kind in ["setup", "hold"]:
        for corner, slack in slacks.items():
            result[f"{kind}_slack_{corner}_ns"] = slack[kind]
        result[f"{kind}_slack_ns"] = min(slack[kind] for slack in slacks.values())
    return result


def corner_log(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=LOG")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--checks-log", required=True)
    parser.add_argument("--timing-log", type=corner_log, action="append", required=True)
    args = parser.parse_args(argv)

    logs = dict(args.timing_log)
    if len(logs) != len(args.timing_log):
        parser.error("a corner is given twice")
    try:
        result = figures(args.drc_report, args.route_metrics, args.checks_log, logs)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for name in ["violations", "setup_slack_ns", "hold_slack_ns"]:
        print(f"{name} = {result[name]:g}")
    for name, value in result.items():
        if name not in ["violations", "setup_slack_ns", "hold_slack_ns"]:
            print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
