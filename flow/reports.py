"""Figures read from the reports of the stock flow on jamrel_ctrl."""
import math
import pathlib
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NANOSECONDS = {"1ns": 1.0, "1ps": 1e-3}


class ReportError(Exception):
    """A report that is missing, cut short or not in the form we read."""


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def marked_lines(text, marker):
    return [line.strip() for line in text.splitlines() if marker in line]


def time_scale(text):
    """Nanoseconds in one time unit of the report, from report_units."""
    units = [line.split() for line in text.splitlines() if line.split()[:1] == ["time"]]
    if len(units) != 1 or len(units[0]) != 2:
        raise ReportError("the report gives no single time unit (report_units)")
    unit = units[0][1]
    if unit not in NANOSECONDS:
        raise ReportError(f"the report's time unit {unit} is not one we read")
    return NANOSECONDS[unit]


def worst_slacks(text):
    """Worst setup and hold slack in ns over the paths that report_checks printed.

    report_checks prints the worst path of each path group, so the worst of these is the
    design's. Every path must give its type and a slack that reads as a number.
    """
    scale = time_scale(text)
    worst = {"max": math.inf, "min": math.inf}
    paths = re.split(r"^Startpoint:", text, flags=re.M)[1:]
    if not paths:
        raise ReportError("the report holds no timing path")

    for path in paths:
        kinds = marked_lines(path, "Path Type:")
        slacks = marked_lines(path, "slack (")
        if len(kinds) != 1 or len(slacks) != 1:
            raise ReportError("a path without exactly one type and one slack")
        kind = re.fullmatch(r"Path Type:\s*(max|min)", kinds[0])
        slack = re.fullmatch(rf"({NUMBER})\s+slack \((MET|VIOLATED)\)", slacks[0])
        if not kind or not slack:
            raise ReportError(f"cannot read the path's lines: {kinds[0]!r}, {slacks[0]!r}")
        value = float(slack.group(1)) * scale
        # A violation printed as -0.0000 would pass as zero, so it fails here.
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"slack {slack.group(1)} disagrees with its verdict {slack.group(2)}")
        worst[kind.group(1)] = min(worst[kind.group(1)], value)

    # Cross-check with report_worst_slack
    # A path group that report_checks left out would show here as a lower worst slack.
    for kind, name in (("max", "setup"), ("min", "hold")):
        if math.isinf(worst[kind]):
            raise ReportError(f"the report holds no {name} path")
        lines = marked_lines(text, f"worst slack {kind}")
        total = re.fullmatch(rf"worst slack {kind} ({NUMBER})", lines[-1]) if len(lines) == 1 else None
        if not total:
            raise ReportError(f"the report gives no single worst {name} slack")
        if abs(float(total.group(1)) * scale - worst[kind]) > 1e-3 * scale:
            raise ReportError(f"worst {name} slack {total.group(1)} is not that of the worst path")
    return worst["max"], worst["min"]


def last_count(text, marker, pattern, what):
    lines = marked_lines(text, marker)
    if not lines:
        raise ReportError(f"the log gives no {what}")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise ReportError(f"cannot read the last {what}: {lines[-1]!r}")
    return int(match.group(1))


def route_violations(text):
    """The detailed router's final DRC count and the antenna nets that check_antennas found.

    Both come from the route step's log, whose last count of each is the final one: the
    antenna repair reroutes and counts again.
    """
    drc = last_count(text, "Number of violations",
                     r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count")
    antenna = last_count(text, "ANT-0002",
                         r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")
    return drc + antenna
