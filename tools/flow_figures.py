#!/usr/bin/env python3
# ============================================================================
# flow_figures.py    Slack and violations from the logic flow's reports
# ============================================================================
"""Prints the figures of the flow bench from an ORFS work folder."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIME_TO_NS = {"1ps": 1e-3, "1ns": 1.0}
# reports give slack to 0.01 of their time unit
AGREEMENT = 0.015


class ReportError(RuntimeError):
    """A report is missing, incomplete or unreadable."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# ----------------------------------------------------------------------------
# The flow's final report
# ----------------------------------------------------------------------------
def finish_sections(text):
    """{heading: body} of a report_metrics file (6_finish.rpt)."""
    sections = {}
    blocks = re.split(r"^=+\n", text, flags=re.M)
    for block in blocks[1:]:
        heading, _, rest = block.partition("\n")
        body = re.sub(r"^-+\n", "", rest, count=1)
        sections[heading.strip()] = body
    return sections


def path_slacks(body, source):
    """Every path's slack in a full report_checks listing."""
    if "unconstrained" in body.lower() or "No paths found" in body:
        raise ReportError(f"{source}: a path is unconstrained or missing")
    slacks = [float(value) for value in
              re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", body, re.M)]
    if not slacks:
        raise ReportError(f"{source}: no slack line")
    return slacks


def finish_worst(text):
    """Worst setup and hold slack over the path groups, in report units."""
    sections = finish_sections(text)
    worst = {}
    for delay in ("max", "min"):
        heading = f"finish report_checks -path_delay {delay}"
        if heading not in sections:
            raise ReportError(f"final report: no section '{heading}'")
        worst[delay] = min(path_slacks(sections[heading], heading))
    return worst["max"], worst["min"]


# ----------------------------------------------------------------------------
# The flow's own checks (final_checks.tcl)
# ----------------------------------------------------------------------------
def check_sections(text):
    """{heading: body} of the checks report, whose headings start with ===."""
    sections = {}
    for block in re.split(r"^=== ", text, flags=re.M)[1:]:
        heading, _, body = block.partition("\n")
        sections[heading.strip()] = body
    return sections


def section(sections, heading):
    if heading not in sections:
        raise ReportError(f"checks report: no section '{heading}'")
    return sections[heading]


def time_scale(sections):
    """Factor from the report's time unit to ns."""
    match = re.search(r"^time\s+(\S+)", section(sections, "units"), re.M)
    if not match or match.group(1) not in TIME_TO_NS:
        raise ReportError("checks report: time unit unreadable")
    return TIME_TO_NS[match.group(1)]


def group_slacks(body, source):
    """{group: slack} of a slack_only table."""
    table = body.split("-----", 1)
    if len(table) != 2:
        raise ReportError(f"{source}: no slack table")
    slacks = {}
    for line in table[1].splitlines():
        line = line.strip("- \t")
        if not line:
            continue
        match = re.fullmatch(r"(\S.*?)\s+(-?\d+(?:\.\d+)?)", line)
        if not match:
            raise ReportError(f"{source}: unreadable line '{line}'")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise ReportError(f"{source}: empty slack table")
    return slacks


def corner_worst(sections, delay, corner):
    heading = f"slack {delay} {corner}"
    return min(group_slacks(section(sections, heading), heading).values())


def gray_slack(sections, corner):
    """Slack of the worst Gray bit, which must be timed by its maximum delay."""
    heading = f"gray path {corner}"
    body = section(sections, heading)
    if "Path Group: path delay" not in body or not re.search(r"^\s*\S+\s+\S+\s+max_delay$", body, re.M):
        if "No paths found" in body or "unconstrained" in body.lower():
            raise ReportError(f"{heading}: the Gray path is not timed")
        raise ReportError(f"{heading}: the Gray path is not bounded by its maximum delay")
    slacks = path_slacks(body, heading)
    if len(slacks) != 1:
        raise ReportError(f"{heading}: {len(slacks)} paths where one was asked for")
    return slacks[0]


def gray_bits(sections, corner):
    """Bits listed for the Gray path, one endpoint each."""
    body = section(sections, f"gray bits {corner}")
    return len(re.findall(r"\((?:MET|VIOLATED)\)\s*$", body, re.M))


def capture_pins(sections):
    for heading in sections:
        match = re.fullmatch(r"gray capture pins (\d+)", heading)
        if match:
            return int(match.group(1))
    raise ReportError("checks report: no count of Gray capture pins")


def crossings_outside(sections):
    """Timed paths between the clocks that do not end on a Gray capture pin."""
    outside = 0
    found = 0
    for heading in sections:
        match = re.fullmatch(r"crossing \S+ \S+ (?:max|min): (\d+) timed, (\d+) outside the gray path",
                             heading)
        if match:
            found += 1
            outside += int(match.group(2))
    if found != 4:
        raise ReportError(f"checks report: {found} of 4 crossing counts")
    return outside


# ----------------------------------------------------------------------------
# Routing and size
# ----------------------------------------------------------------------------
def last_count(text, pattern, source):
    matches = re.findall(pattern, text, re.M)
    if not matches:
        raise ReportError(f"{source}: no line matching '{pattern}'")
    return int(matches[-1])


def route_counts(log_text):
    """Detailed-route violations and antenna nets left after routing."""
    drc = last_count(log_text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "route log")
    antenna = last_count(log_text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "route log")
    return drc, antenna


def size(metrics_text):
    """Standard cells (taps and ties included, fill excluded) and their area."""
    try:
        metrics = json.loads(metrics_text)
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"final metrics unreadable: {error}") from error


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(work, design="blendt_ctrl", platform="asap7", variant="base"):
    work = Path(work)
    reports = work / "reports" / platform / design / variant
    logs = work / "logs" / platform / design / variant

    checks = check_sections(read_text(reports / "blendt_checks.rpt"))
    scale = time_scale(checks)
    setup, hold = finish_worst(read_text(reports / "6_finish.rpt"))

    result = {"setup_slack_ns": setup * scale, "hold_slack_ns": hold * scale}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corner_worst(checks, "max", corner) * scale
        result[f"hold_slack_{corner}_ns"] = corner_worst(checks, "min", corner) * scale

    # the flow's worst over both corners against each corner's own
    for kind in ("setup", "hold"):
        by_corner = min(result[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(by_corner - result[f"{kind}_slack_ns"]) > AGREEMENT * scale:
            raise ReportError(f"{kind} slack {result[f'{kind}_slack_ns']:.4f} ns in the final report "
                              f"against {by_corner:.4f} ns over the corners")

    pins = capture_pins(checks)
    if pins == 0:
        raise ReportError("checks report: no Gray capture pin found")
    for corner in CORNERS:
        result[f"gray_path_slack_{corner}_ns"] = gray_slack(checks, corner) * scale
        bits = gray_bits(checks, corner)
        if bits != pins:
            raise ReportError(f"gray bits {corner}: {bits} timed of {pins}")
    outside = crossings_outside(checks)
    if outside:
        raise ReportError(f"{outside} crossing paths are timed outside the Gray path")

    drc, antenna = route_counts(read_text(logs / "5_2_route.log"))
    for name, count in (("5_route_drc.rpt", drc), ("drt_antennas.log", antenna)):
        text = read_text(reports / name)
        if count and not text.strip():
            raise ReportError(f"{name} is empty while the route log counts {count}")
    result["drc_violations"] = drc
    result["antenna_violations"] = antenna
    result["route_violations"] = drc + antenna

    cells, area = size(read_text(logs / "6_report.json"))
    result["cells"] = cells
    result["area_um2"] = area
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.work)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
