# =====================================================================
# flow_reports.py   Slack and route counts from OpenROAD flow reports
# =====================================================================

import json
import re

_SLACK_LINE = re.compile(r"(\w+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?)")
_DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
_ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# A slack this large is OpenSTA's infinity: nothing was timed.
UNTIMED_NS = 1.0e3


class ReportError(RuntimeError):
    """A flow report that is missing, garbled or incomplete."""


def corner_slack(text, corners):
    """Setup and hold slack of each corner, from lines `CORNER setup|hold SLACK`."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = _SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"slack line not understood: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slack:
            raise ReportError(f"{check} slack of {corner} given twice")
        if abs(value) >= UNTIMED_NS:
            raise ReportError(f"{check} slack of {corner} is {value} ns: no path was timed")
        slack[corner, check] = value

    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    extra = sorted({corner for corner, _ in slack} - set(corners))
    if extra:
        raise ReportError(f"slack of unexpected corners {', '.join(extra)}")
    return slack


def worst_slack(slack, check):
    """The lowest slack of one check over every corner."""
    values = [value for (_, kind), value in slack.items() if kind == check]
    if not values:
        raise ReportError(f"no {check} slack")
    return min(values)


def finish_metric(text, key):
    """One number from the flow's 6_report.json."""
    try:
        value = json.loads(text)[key]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"6_report.json has no {key}") from error
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"6_report.json gives {key} = {value!r}")
    return float(value)


def route_violations(log, drc_report):
    """Detailed-route DRC violations plus nets that break the antenna rule.

    The counts are the last ones in the route log, which come after the
    final routing pass and its antenna check. The DRC report must exist
    and list exactly as many violations as the log counts.
    """
    if _ROUTE_DONE not in log:
        raise ReportError("detailed routing did not complete")
    drc = [int(count) for count in _DRC_COUNT.findall(log)]
    antenna = [int(count) for count in _ANTENNA_NETS.findall(log)]
    if not drc:
        raise ReportError("route log gives no DRC count")
    if not antenna:
        raise ReportError("route log gives no antenna count")

    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    if listed != drc[-1]:
        raise ReportError(f"DRC report lists {listed} violations, route log counts {drc[-1]}")
    return drc[-1], antenna[-1]
