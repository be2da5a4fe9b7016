"""Figures of the OpenROAD flow: violations left by the detailed router, and worst slack."""

import math
import re

from measure.errors import MeasureError

_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
_ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def final_violation_count(log_text):
    """Violations after the last iteration of the last detailed_route in a log."""
    count = None
    final = None
    for line in log_text.splitlines():
        match = _VIOLATIONS.match(line)
        if match:
            count = int(match.group(1))
        elif _ROUTED.match(line):
            if count is None:
                raise MeasureError("detail routing completed with no violation count before it")
            final = count
            count = None
    if final is None:
        raise MeasureError("the log has no completed detail routing")
    if count is not None:
        raise MeasureError("the last detail routing in the log did not complete")
    return final


def drc_report_entries(report_text):
    """Violations listed in the router's DRC report (-output_drc), which is empty when clean."""
    entries = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and line[0].isspace() and entries:
            continue
        elif line.strip():
            raise MeasureError(f"line {number} of the DRC report is not a violation entry: {line!r}")
    return entries


def route_violations(log_text, report_text):
    """The router's final count, which must agree with the entries of its DRC report."""
    in_log = final_violation_count(log_text)
    in_report = drc_report_entries(report_text)
    if in_log != in_report:
        raise MeasureError(f"the router's log gives {in_log} violations and its DRC report {in_report}")
    return in_log


def worst_slack_ns(sta_text, kind):
    """The worst slack that report_worst_slack printed, kind 'max' (setup) or 'min' (hold)."""
    if kind not in ("max", "min"):
        raise ValueError(f"unknown slack kind {kind!r}")
    values = []
    for line in sta_text.splitlines():
        match = _SLACK.match(line)
        if match and match.group(1) == kind:
            values.append(match.group(2))
    if len(values) != 1:
        raise MeasureError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise MeasureError(f"worst slack {kind} is not a number: {values[0]!r}") from None
    # OpenSTA's infinity is 1e30, printed INF where no path is constrained
    if not math.isfinite(slack) or abs(slack) >= 1e20:
        raise MeasureError(f"worst slack {kind} is {values[0]}, so no path was timed")
    return slack
