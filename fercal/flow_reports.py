"""Figures read from the OpenROAD flow's own reports and from OpenSTA's output."""

import json
import math
import re

ROUTE_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})", re.MULTILINE)

# Slack that OpenSTA prints for an unconstrained design is a huge number, never a real margin.
LARGEST_SLACK_NS = 1e6


def _last_value(pairs):
    # The route stage writes its antenna count once before and once after repair, under one key.
    table = {}
    for key, value in pairs:
        table[key] = value
    return table


def route_violations(text):
    """Detailed-route DRC errors plus nets that still break the antenna rule, after repair."""
    try:
        metrics = json.loads(text, object_pairs_hook=_last_value)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError("route metrics are not a table")
    counts = []
    for key in (ROUTE_ERRORS, ANTENNA_NETS):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"route metrics have no count {key}")
        counts.append(value)
    return sum(counts)


def worst_slacks(text):
    """Worst setup and hold slack in ns, from report_worst_slack -max and -min."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ValueError(f"two worst {side} slacks in one report")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"worst {side} slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise ValueError(f"worst {side} slack {value} means no path was timed")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ValueError(f"no worst {side} slack in the report")
    return found["max"], found["min"]


def leakage_nw(text):
    """Total leakage in nW from the Total row of report_power, whose figures are in W."""
    if len(POWER_HEADER.findall(text)) != 1:
        raise ValueError("no single report_power table")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise ValueError("no single Total row in the power report")
    try:
        internal, switching, leakage, total = (float(field) for field in totals[0].split())
    except ValueError:
        raise ValueError(f"garbled Total row: {totals[0].strip()}") from None
    if not all(math.isfinite(value) and value >= 0
               for value in (internal, switching, leakage, total)):
        raise ValueError(f"garbled Total row: {totals[0].strip()}")
    if leakage == 0:
        raise ValueError("zero leakage: no cell had a Liberty leakage value")
    return leakage * 1e9
