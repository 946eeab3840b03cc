"""Flow-bench figures from the sign-off timing report and the detailed router's DRC report."""
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LEAKAGE_CORNER = "fast"
CORNER = re.compile(r"^corner (\w+) liberty (\S+)$")
SLACK = re.compile(r"^(setup|hold)_slack (\w+) (\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
ANTENNA = re.compile(r"^antenna_violations (\S+)$")


class FlowError(ValueError):
    pass


def number(text, line_number):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"line {line_number}: not a number: {text!r}")


def count(text, line_number):
    if not text.isdigit():
        raise FlowError(f"line {line_number}: not a count: {text!r}")
    return int(text)


def parse_report(lines):
    corners = {}
    corner = None
    antenna = None
    electrical = None
    setup_warnings = None
    section = None
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("Error") or text.startswith("[ERROR"):
            raise FlowError(f"line {line_number}: {text}")
        if text == "check_setup":
            section, setup_warnings = "setup", 0
        elif text == "check_setup end":
            section = None
        elif text == "electrical checks":
            section, electrical = "electrical", 0
        elif text == "electrical checks end":
            section = None
        elif section == "setup" and text.startswith("Warning"):
            setup_warnings += 1
        elif section == "electrical" and text.endswith("(VIOLATED)"):
            electrical += 1
        elif text.startswith("corner "):
            match = CORNER.match(text)
            if not match:
                raise FlowError(f"line {line_number}: cannot read corner line: {text!r}")
            corner = match[1]
            if corner in corners:
                raise FlowError(f"line {line_number}: corner {corner} given twice")
            corners[corner] = {"liberty": match[2]}
        elif text.startswith(("setup_slack", "hold_slack")):
            match = SLACK.match(text)
            if not match:
                raise FlowError(f"line {line_number}: cannot read slack line: {text!r}")
            if match[2] != corner:
                raise FlowError(f"line {line_number}: slack of {match[2]} under corner {corner}")
            corners[corner][match[1]] = number(match[3], line_number)
        elif text.startswith("Total") and corner is not None:
            match = POWER_TOTAL.match(text)
            if not match:
                raise FlowError(f"line {line_number}: cannot read power total: {text!r}")
            corners[corner]["leakage"] = number(match[3], line_number)
        elif text.startswith("antenna_violations"):
            match = ANTENNA.match(text)
            if not match:
                raise FlowError(f"line {line_number}: cannot read antenna line: {text!r}")
            antenna = count(match[1], line_number)
    if setup_warnings is None or section == "setup":
        raise FlowError("no complete check_setup section")
    if electrical is None or section == "electrical":
        raise FlowError("no complete electrical check section")
    if antenna is None:
        raise FlowError("no antenna check")
    return corners, setup_warnings, electrical, antenna


def routing_violations(lines):
    return sum(1 for line in lines if line.strip().startswith("violation type"))


def figures(corners, setup_warnings, electrical, antenna, routing):
    if setup_warnings:
        raise FlowError(f"check_setup gave {setup_warnings} warnings, so some paths are not timed")
    for name in CORNERS:
        if name not in corners:
            raise FlowError(f"no {name} corner in the report")
        for key in ("setup", "hold", "leakage"):
            if key not in corners[name]:
                raise FlowError(f"{name} corner has no {key} figure")
    leakage = corners[LEAKAGE_CORNER]
    return {
        "setup_slack_ns": min(corners[name]["setup"] for name in CORNERS),
        "hold_slack_ns": min(corners[name]["hold"] for name in CORNERS),
        "setup_slack_slow_ns": corners["slow"]["setup"],
        "setup_slack_fast_ns": corners["fast"]["setup"],
        "hold_slack_slow_ns": corners["slow"]["hold"],
        "hold_slack_fast_ns": corners["fast"]["hold"],
        "routing_violations": routing,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
        "violations": routing + antenna + electrical,
        "leakage_nw": 1e9 * leakage["leakage"],
        "leakage_slow_nw": 1e9 * corners["slow"]["leakage"],
    }, leakage["liberty"]


def main(argv):
    if len(argv) != 3:
        print("usage: flow.py REPORT_LOG ROUTE_DRC_REPORT", file=sys.stderr)
        return 2
    report, drc = Path(argv[1]), Path(argv[2])
    for path in (report, drc):
        if not path.is_file():
            print(f"flow.py: no file {path}", file=sys.stderr)
            return 1
    try:
        result, liberty = figures(*parse_report(report.read_text().splitlines()),
                                  routing_violations(drc.read_text().splitlines()))
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    print(f"leakage from {liberty}, slack worst of {' and '.join(CORNERS)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
