"""Slack and route violations of the routed dac_logic, from the reports of flow/logic_flow.py."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

OUT = ROOT / "build" / "logic_flow"
TIMING = OUT / "timing.rpt"
ROUTE = OUT / "orfs" / "logs" / "ihp-sg13g2" / "dac_logic" / "base" / "5_2_route.json"

# The flow's inputs, none newer than a report
SOURCES = [
    ROOT / "rtl" / "dac_logic.sv",
    ROOT / "build" / "rtl" / "centroid.svh",
    ROOT / "flow" / "logic_flow.py",
    ROOT / "flow" / "dac_logic" / "config.mk",
    ROOT / "flow" / "dac_logic" / "constraint.sdc",
    ROOT / "flow" / "dac_logic" / "make_tracks.tcl",
    ROOT / "flow" / "dac_logic" / "fastroute.tcl",
    ROOT / "flow" / "dac_logic" / "report.tcl",
]

CHECKS = ("setup_slack", "hold_slack")
CORNERS = ("slow", "fast")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def check_fresh(reports, sources):
    for source in sources:
        if not source.is_file():
            raise ReportError(f"{source} is missing")
    newest = max(sources, key=lambda source: source.stat().st_mtime)
    for report in reports:
        if not report.is_file():
            raise ReportError(f"{report} is missing, run make logic-flow")
        if report.stat().st_mtime < newest.stat().st_mtime:
            raise ReportError(f"{report} is older than {newest}, run make logic-flow")


def read_timing(path):
    """Slack in ns by check and corner, every pair exactly once."""
    slack = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CHECKS or fields[1] not in CORNERS or (fields[0], fields[1]) in slack:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
        try:
            slack[fields[0], fields[1]] = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read {line!r}") from None
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return slack


def worst(slack, check):
    return min(slack[check, corner] for corner in CORNERS)


def route_violations(path):
    """Detailed route's DRC errors and antenna-violating nets after its last iteration."""
    try:
        route = json.loads(path.read_text())
        counts = [route[key] for key in ROUTE_KEYS]
    except (json.JSONDecodeError, KeyError) as error:
        raise ReportError(f"{path}: cannot read {error}") from None
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise ReportError(f"{path}: counts {counts} are not whole numbers")
    return sum(counts)


def main():
    try:
        check_fresh([TIMING, ROUTE], SOURCES)
        slack = read_timing(TIMING)
        violations = route_violations(ROUTE)
    except (ReportError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_{corner}_ns = {slack[check, corner]:.4f}")
        print(f"{check}_ns = {worst(slack, check):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
