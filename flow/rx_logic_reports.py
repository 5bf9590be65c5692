"""Figures of rx_logic from the reports of the OpenROAD flow and of its timing runs."""

import json
import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {text} is not a finite slack")
    return value


def worst_slacks(path):
    """Setup and hold slack in ns from one corner's timing report.

    The report must also show every register clocked by exactly one clock, because a register that
    the clock gate hides from the timer would leave its paths out of both slacks."""
    text = _read(path)
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines of worst slack {kind}")
        slacks[kind] = _number(found[0], path)

    registers = re.findall(r"^register (\S+) clocks (\d+)\s*$", text, re.MULTILINE)
    counted = re.findall(r"^registers = (\d+)\s*$", text, re.MULTILINE)
    if len(counted) != 1 or int(counted[0]) != len(registers) or not registers:
        raise ReportError(f"{path}: the register list is missing or incomplete")
    unclocked = [name for name, clocks in registers if int(clocks) != 1]
    if unclocked:
        raise ReportError(f"{path}: registers without exactly one clock: {' '.join(unclocked)}")
    return slacks["max"], slacks["min"]


def route_violations(drc_report, metrics):
    """Violations left by the detailed router, from its DRC report and checked against its metrics."""
    lines = [line.strip() for line in _read(drc_report).splitlines() if line.strip()]
    patterns = ("violation type: ", "srcs:", "bbox = ")
    if len(lines) % 3 or any(not line.startswith(patterns[index % 3]) for index, line in enumerate(lines)):
        raise ReportError(f"{drc_report}: not a list of violations, each of type, sources and box")
    listed = len(lines) // 3
    try:
        counted = json.loads(_read(metrics))["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError(f"{metrics}: no count of routing violations") from None
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise ReportError(f"{metrics}: routing violations '{counted}' is not a count")
    if counted != listed:
        raise ReportError(f"{drc_report} lists {listed} violations, {metrics} counts {counted}")
    return counted
