"""Figures from the OpenROAD flow's reports"""

import math
import re
from pathlib import Path

TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"

DRC_MARKER = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+\S")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
SLACK_LINE = re.compile(r"^worst (setup|hold|crossing) slack (\S+)\s*$")
# Synchronous setup and hold, and the setup of the bounds on signals that cross between clocks
SLACK_CHECKS = ("setup", "hold", "crossing")
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%\s*$")
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 \S+% utilization\.\s*$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)\s*$")


class ReportError(ValueError):
    """A flow report that is missing, incomplete or not understood."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} {text!r} is not finite")
    return value


# Routing
def drc_markers(text):
    """Violation markers in the detailed router's DRC report; an empty report holds none."""
    markers = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_MARKER.match(line):
            markers += 1
        elif not (markers and DRC_DETAIL.match(line)):
            raise ReportError(f"DRC report line not understood: {line.strip()!r}")
    return markers


def route_violations(log_text):
    """Violations after the detailed router's last iteration, from its log."""
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, log_text.splitlines()) if match]
    if not counts:
        raise ReportError("the routing log gives no number of violations")
    return counts[-1]


def antenna_violations(log_text):
    """Nets that break the antenna rule at the last check after detailed routing."""
    nets = [int(match.group(1)) for match in map(ANTENNA_NETS.search, log_text.splitlines()) if match]
    pins = [int(match.group(1)) for match in map(ANTENNA_PINS.search, log_text.splitlines()) if match]
    if not nets or not pins:
        raise ReportError("the routing log has no antenna check")
    if (nets[-1] == 0) != (pins[-1] == 0) or pins[-1] < nets[-1]:
        raise ReportError(f"antenna counts disagree: {nets[-1]} nets, {pins[-1]} pins")
    return nets[-1]


# Timing
def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns, "crossing": ns}} from the flow's slack report of each corner.

    setup and hold are the synchronous paths' own, and crossing is the worst slack against the
    SDC's bounds on the signals that cross between the clocks or come from rst_n and lockwin.
    """
    slacks = {}
    corner = None
    for line in text.splitlines():
        if not line.strip():
            continue
        heading = CORNER_LINE.match(line)
        slack = SLACK_LINE.match(line)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise ReportError(f"corner {corner} is reported twice")
            slacks[corner] = {}
        elif slack and corner is not None:
            check, value = slack.groups()
            if check in slacks[corner]:
                raise ReportError(f"{check} slack at {corner} is reported twice")
            slacks[corner][check] = number(value, f"{check} slack at {corner}")
        else:
            raise ReportError(f"slack report line not understood: {line.strip()!r}")
    for corner, checks in slacks.items():
        missing = [check for check in SLACK_CHECKS if check not in checks]
        if missing:
            raise ReportError(f"no {' or '.join(missing)} slack at {corner}")
    return slacks


def worst_slack(slacks, check, corners=TIMING_CORNERS):
    """Least CHECK slack over CORNERS, each of which must be reported."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise ReportError(f"no slack at corner {', '.join(missing)}")
    return min(slacks[corner][check] for corner in corners)


# Power and size
def power_watts(text, corner=POWER_CORNER):
    """Total power at CORNER from the report_power section of the final report."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().endswith("report_power"))
    except StopIteration:
        raise ReportError("the final report has no report_power section") from None
    current = None
    for line in lines[start + 1:]:
        if line.startswith("=" * 10):
            break
        heading = CORNER_LINE.match(line)
        if heading:
            current = heading.group(1)
            continue
        total = POWER_TOTAL.match(line)
        if total and current == corner:
            internal, switching, leakage, whole = (number(word, f"power at {corner}") for word in total.group(1).split())
            if whole < 0 or abs(internal + switching + leakage - whole) > 0.02 * whole:
                raise ReportError(f"power at {corner} does not add up: {line.strip()!r}")
            return whole
    raise ReportError(f"the final report gives no total power at corner {corner}")


def design_area(log_text):
    """Standard-cell area in um2 from the final report's log."""
    areas = [match.group(1) for match in map(DESIGN_AREA.match, log_text.splitlines()) if match]
    if not areas:
        raise ReportError("the final log gives no design area")
    return number(areas[-1], "design area")


def cell_count(log_text):
    """Cells other than fillers from the final log's cell type report."""
    lines = log_text.splitlines()
    try:
        start = max(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except ValueError:
        raise ReportError("the final log has no cell type report") from None
    rows = {}
    for line in lines[start + 1:]:
        row = CELL_ROW.match(line)
        if not row:
            break
        rows[row.group(1)] = int(row.group(2))
    if "Total" not in rows:
        raise ReportError("the cell type report has no total")
    if sum(count for name, count in rows.items() if name != "Total") != rows["Total"]:
        raise ReportError("the cell type report does not add up to its total")
    return rows["Total"] - rows.get("Fill cell", 0)


# Whole run
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_figures(reports, logs):
    """Every figure of a finished run, from its reports and logs folders."""
    route_log = read_text(Path(logs) / "5_2_route.log")
    markers = drc_markers(read_text(Path(reports) / "5_route_drc.rpt"))
    logged = route_violations(route_log)
    if markers != logged:
        raise ReportError(f"the DRC report holds {markers} markers where the routing log counts {logged}")
    slacks = corner_slacks(read_text(Path(reports) / "6_corner_slack.rpt"))
    final_log = read_text(Path(logs) / "6_report.log")
    figures = {
        "violations": markers + antenna_violations(route_log),
        "drc_markers": markers,
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "crossing_slack_ns": worst_slack(slacks, "crossing"),
    }
    for corner in TIMING_CORNERS:
        for check in SLACK_CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    figures["power_mw"] = 1e3 * power_watts(read_text(Path(reports) / "6_finish.rpt"))
    figures["cells"] = cell_count(final_log)
    figures["area_um2"] = design_area(final_log)
    return figures
