"""Figures of the hardened sequencer, read from the flow's own reports."""

import json
import math
import re
import sys
from pathlib import Path

RESULT = "sky130hd/radsync_logic/base"
SECTION_RULE = re.compile(r"^={20,}$", re.M)
DASHES = re.compile(r"^-{20,}$")


class ReportError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not finite")
    return value


def section(text, title):
    """Body of the one section of an ORFS report headed by title."""
    bodies = []
    for chunk in SECTION_RULE.split(text)[1:]:
        lines = chunk.strip("\n").splitlines()
        if lines and lines[0].strip() == title:
            if len(lines) < 2 or not DASHES.match(lines[1]):
                raise ReportError(f"section '{title}' has no rule under its title")
            bodies.append(lines[2:])
    if len(bodies) != 1:
        raise ReportError(f"{len(bodies)} sections '{title}', expected one")
    return bodies[0]


def worst_slack(text, title):
    """Least slack over the path groups of a slack_only table."""
    lines = [line for line in section(text, title) if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or not set(lines[1]) <= {"-"}:
        raise ReportError(f"'{title}' holds no table of group slacks")
    slacks = []
    for line in lines[2:]:
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"'{title}': unreadable row '{line.strip()}'")
        slacks.append(number(fields[1], title))
    return min(slacks)


def route_violations(log):
    """Violations left by the detailed router's last pass."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    return int(counts[-1])


def total_power(text):
    """Highest total power over the corners of the finish report, in W."""
    corners = {}
    corner = None
    for line in section(text, "finish report_power"):
        fields = line.split()
        if fields[:1] == ["Corner:"] and len(fields) == 2:
            corner = fields[1]
            if corner in corners:
                raise ReportError(f"corner {corner} reported twice")
            corners[corner] = None
        elif fields[:1] == ["Total"] and corner is not None:
            if len(fields) < 5:
                raise ReportError(f"unreadable power total '{line.strip()}'")
            corners[corner] = number(fields[4], f"total power at {corner}")
            corner = None
    if not corners or None in corners.values():
        raise ReportError("the power report lacks a total for some corner")
    return max(corners.values())


def carrier_power(text):
    """Higher total power of the two corners' reports at the carrier's period, in W."""
    totals = []
    for corner in ("slow", "fast"):
        rows = [line.split() for line in section(text, f"carrier report_power at corner {corner}")
                if line.split()[:1] == ["Total"]]
        if len(rows) != 1 or len(rows[0]) < 5:
            raise ReportError(f"the carrier power report at {corner} has no single total")
        totals.append(number(rows[0][4], f"carrier power at {corner}"))
    return max(totals)


def metric(text, key):
    """One value of the flow's metrics file; a repeated key is ambiguous."""
    found = []

    def collect(pairs):
        found.extend(value for name, value in pairs if name == key)
        return dict(pairs)

    try:
        json.loads(text, object_pairs_hook=collect)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics unreadable: {error}") from None
    if len(found) != 1:
        raise ReportError(f"metric {key} appears {len(found)} times, expected once")
    return number(str(found[0]), key)


def figures(work):
    work = Path(work)
    reports = work / "reports" / RESULT
    logs = work / "logs" / RESULT
    corner_slack = (reports / "6_corner_slack.rpt").read_text()
    finish = (reports / "6_finish.rpt").read_text()
    metrics = (logs / "6_report.json").read_text()
    cells = metric(metrics, "finish__design__instance__count__stdcell")
    if cells != int(cells):
        raise ReportError(f"cell count {cells} is not whole")
    return {
        "setup_slack_ns": worst_slack(corner_slack, "finish setup slack at corner slow"),
        "hold_slack_ns": worst_slack(corner_slack, "finish hold slack at corner fast"),
        "route_violations": route_violations((logs / "5_2_route.log").read_text()),
        "cells": int(cells),
        "area_um2": metric(metrics, "finish__design__core__area"),
        "power_w": total_power(finish),
        "power_carrier_w": carrier_power(corner_slack),
    }


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: flow.py WORK_FOLDER")
    try:
        values = figures(sys.argv[1])
    except (OSError, ReportError) as error:
        sys.exit(f"flow: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4e}" if name.startswith("power") else f"{name} = {value}")


if __name__ == "__main__":
    main()
