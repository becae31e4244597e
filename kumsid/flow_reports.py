import math
import re


class ReportError(Exception):
    pass


def route_violations(log_text):
    """Violations left by the detailed router, from the last count in its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed routing log has no violation count")
    return int(counts[-1])


def drc_entries(report_text):
    """Entries of the detailed router's DRC report. An empty report is a clean route."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    entries = sum(line.startswith("violation type:") for line in lines)
    boxes = sum(bool(re.match(r"\s+bbox = \(.*\) on Layer \S+$", line)) for line in lines)
    if entries != boxes or (lines and not entries):
        raise ReportError("the DRC report is not a list of violations")
    return entries


def antenna_violations(log_text):
    """Nets that break the antenna rule, from the last check_antennas in a log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log_text, re.MULTILINE)
    if not nets:
        raise ReportError("the log has no antenna check")
    return int(nets[-1])


def worst_slacks(log_text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", log_text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"expected one worst {kind} slack, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"worst {kind} slack {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack is {values[0]}, so no path was timed")
        found[kind] = value
    return found["max"], found["min"]


def worst_of(corners):
    """The least setup and the least hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise ReportError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())
