"""Figures from the flow's reports."""

import re

CHECKS = {"setup": "max", "hold": "min"}
TIME_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNITS_LINE = re.compile(r"^\s*time\s+(\S+)\s*$")
UNIT_VALUE = re.compile(r"^(\d*\.?\d*(?:[eE][-+]?\d+)?)([a-z]+)$")
PATH_TYPE_LINE = re.compile(r"^Path Type:\s*(\S+)\s*$")
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")
ANNOTATION_LINE = re.compile(r"^(vcd|saif|input|unannotated)\s+(\S+)\s*$")


class FlowReportError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowReportError(f"{where}: not a finite number: {text!r}")
    return value


# Timing

def time_unit_ns(text, name="report"):
    """Nanoseconds in one time unit of the report, from report_units."""
    units = [m.group(1) for m in map(UNITS_LINE.match, text.splitlines()) if m]
    if not units:
        raise FlowReportError(f"{name}: no 'time' line of report_units")
    if len(set(units)) > 1:
        raise FlowReportError(f"{name}: time units disagree: {units}")
    match = UNIT_VALUE.match(units[0])
    if not match or match.group(2) not in TIME_SCALE_NS:
        raise FlowReportError(f"{name}: unknown time unit {units[0]!r}")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * TIME_SCALE_NS[match.group(2)]


def path_slacks(text, name="report"):
    """[(path type, slack in ns)] of each path of report_checks."""
    unit = time_unit_ns(text, name)
    paths = []
    path_type = None
    starts = 0
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        if line.startswith("Startpoint:"):
            if path_type is not None or starts > len(paths):
                raise FlowReportError(f"{where}: a path without its slack line")
            starts += 1
        match = PATH_TYPE_LINE.match(line)
        if match:
            if match.group(1) not in CHECKS.values():
                raise FlowReportError(f"{where}: unknown path type {match.group(1)!r}")
            if path_type is not None or starts != len(paths) + 1:
                raise FlowReportError(f"{where}: a path type outside a path")
            path_type = match.group(1)
            continue
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowReportError(f"{where}: garbled slack line: {line.strip()!r}")
        if path_type is None:
            raise FlowReportError(f"{where}: a slack with no path type")
        slack = _number(match.group(1), where) * unit
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise FlowReportError(f"{where}: slack {match.group(1)} marked {match.group(2)}")
        paths.append((path_type, slack))
        path_type = None
    if path_type is not None or starts != len(paths):
        raise FlowReportError(f"{name}: the last path has no slack line")
    return paths


def worst_slack_ns(text, check, name="report"):
    """Worst setup (max paths) or hold (min paths) slack of a report, in ns."""
    if check not in CHECKS:
        raise ValueError(f"check is one of {sorted(CHECKS)}, not {check!r}")
    slacks = [slack for kind, slack in path_slacks(text, name) if kind == CHECKS[check]]
    if not slacks:
        raise FlowReportError(f"{name}: no {CHECKS[check]} path for {check}")
    return min(slacks)


def worst_over_corners(reports, check):
    """(worst slack in ns, its corner) of {corner: report text}."""
    if not reports:
        raise FlowReportError("no corner's report")
    found = [(worst_slack_ns(text, check, corner), corner) for corner, text in reports.items()]
    return min(found)


# Routing

def route_violations(log_text, drc_text=None, name="5_2_route.log"):
    """Violations left by detailed routing: the log's last count, checked
    against the entries of the final DRC report where one is given."""
    counts = []
    for number, line in enumerate(log_text.splitlines(), start=1):
        match = VIOLATIONS_LINE.search(line)
        if match:
            text = match.group(1)
            if not text.isdigit():
                raise FlowReportError(f"{name}:{number}: garbled violation count: {line.strip()!r}")
            counts.append(int(text))
    if not counts:
        raise FlowReportError(f"{name}: no 'Number of violations' line")
    if drc_text is not None:
        entries = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
        if entries != counts[-1]:
            raise FlowReportError(f"{name} ends with {counts[-1]} violations, "
                                  f"the DRC report lists {entries}")
    return counts[-1]


# Power

def total_power_uw(text, name="report"):
    """Total power of report_power, in microwatts."""
    header = [line for line in text.splitlines() if "Power (Watts)" in line]
    if len(header) != 1:
        raise FlowReportError(f"{name}: no single 'Power (Watts)' header")
    totals = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
              if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FlowReportError(f"{name}: {len(totals)} 'Total' lines, expected 1")
    number, line = totals[0]
    fields = line.split()
    if len(fields) != 6 or fields[5] != "100.0%":
        raise FlowReportError(f"{name}:{number}: garbled total: {line.strip()!r}")
    internal, switching, leakage, total = (_number(f, f"{name}:{number}") for f in fields[1:5])
    if min(internal, switching, leakage, total) < 0:
        raise FlowReportError(f"{name}:{number}: negative power: {line.strip()!r}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
        raise FlowReportError(f"{name}:{number}: the parts do not add up to the total")
    return total * 1e6


def annotated_fraction(text, name="report"):
    """Fraction of the pins of report_activity_annotation that have their
    activity from a simulation (vcd or saif); set_power_activity's count
    (input) is not."""
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = ANNOTATION_LINE.match(line)
        if match:
            if not match.group(2).isdigit():
                raise FlowReportError(f"{name}:{number}: garbled count: {line.strip()!r}")
            counts[match.group(1)] = int(match.group(2))
    if "unannotated" not in counts or len(counts) < 2:
        raise FlowReportError(f"{name}: no activity annotation counts")
    total = sum(counts.values())
    if total == 0:
        raise FlowReportError(f"{name}: no pins counted")
    return (counts.get("vcd", 0) + counts.get("saif", 0)) / total
