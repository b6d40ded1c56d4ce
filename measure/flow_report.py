import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\S+) pin violations\.")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: file is missing")
    return path.read_text(errors="replace")


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}")
    return value


def count(text, path, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: {what} '{text}' is not a count")
    return int(text)


def corner_slack(path):
    """Slack in ns by (corner, check), from the lines 'CORNER CHECK SECONDS' that corner_slack.tcl writes."""
    slack = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}: unexpected line '{line}'")
        slack[fields[0], fields[1]] = number(fields[2], path, f"{fields[0]} {fields[1]} slack") * 1e9
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return slack


def flow_slack(path):
    """The flow's own worst slack over both corners, ns."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    slack = {}
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if not isinstance(metrics, dict) or key not in metrics:
            raise ReportError(f"{path}: no {key}")
        slack[check] = number(str(metrics[key]), path, key)
    return slack


def last_match(pattern, lines, path, what):
    found = [match.group(1) for match in map(pattern.search, lines) if match]
    if not found:
        raise ReportError(f"{path}: no line with the {what}")
    return count(found[-1], path, what)


def route_violations(path):
    """Detailed-route violations after the last iteration, and antenna net and pin violations."""
    lines = read_text(path).splitlines()
    return {
        "drc_violations": last_match(ROUTE_VIOLATIONS, lines, path, "detailed-route violations"),
        "antenna_net_violations": last_match(ANTENNA_NETS, lines, path, "antenna net violations"),
        "antenna_pin_violations": last_match(ANTENNA_PINS, lines, path, "antenna pin violations"),
    }


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    slack = corner_slack(reports / "corner_slack.txt")
    flow = flow_slack(logs / "6_report.json")
    route = route_violations(logs / "5_2_route.log")

    result = {}
    for check in CHECKS:
        # The flow's own figure counts too, so a disagreement between the two sessions can only lower the slack.
        result[f"{check}_slack_ns"] = min(flow[check], *(slack[corner, check] for corner in CORNERS))
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    result["route_violations"] = sum(route.values())
    result.update(route)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and route figures of the logic flow.")
    parser.add_argument("reports", help="the flow's reports folder for the design")
    parser.add_argument("logs", help="the flow's logs folder for the design")
    args = parser.parse_args(argv)

    try:
        result = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
