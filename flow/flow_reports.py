"""Ramtick logic flow reports"""

import json
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STA_SECTIONS = ["parasitics", "check_setup", "setup paths", "hold paths", "worst slack"]
POWER_TOLERANCE = 0.01


class ReportError(Exception):
    pass


def drc_violations(text):
    """Count the records of a detailed-route DRC report, which is empty when clean."""
    count = 0
    record_open = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if record_open:
                raise ReportError(f"DRC report line {number}: record before it has no bbox")
            count += 1
            record_open = True
        elif line[0] in " \t" and record_open:
            if line.strip().startswith("bbox = "):
                record_open = False
        else:
            raise ReportError(f"DRC report line {number}: not part of a violation record")
    if record_open:
        raise ReportError("DRC report ends inside a record")
    return count


def route_metric_violations(text):
    """Read the final DRC count from the detailed route's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError("route metrics hold no count detailedroute__route__drc_errors")
    return value


def route_violations(drc_text, metrics_text):
    """Count the violations left after detailed routing, from both of its records."""
    counted = drc_violations(drc_text)
    reported = route_metric_violations(metrics_text)
    if counted != reported:
        raise ReportError(f"DRC report has {counted} violations, the route metrics {reported}")
    return counted


def sta_sections(text):
    """Split an STA session's output at its '== name' lines."""
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("Error") or "[ERROR" in line:
            raise ReportError(f"STA line {number}: {line.strip()}")
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise ReportError(f"STA section '{name}' appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    missing = [name for name in STA_SECTIONS if name not in sections]
    if missing:
        raise ReportError(f"STA report lacks section {', '.join(missing)}")
    return sections


def unannotated_drivers(text):
    """Return the drivers that report_parasitic_annotation lists as lacking wires, in whole or part."""
    lines = [line.strip() for line in sta_sections(text)["parasitics"] if line.strip()]
    drivers = []
    index = 0
    for kind in ("unannotated", "partially unannotated"):
        if index >= len(lines):
            raise ReportError(f"parasitics section has no count of {kind} drivers")
        match = re.fullmatch(rf"Found (\d+) {kind} drivers\.", lines[index])
        if not match:
            raise ReportError(f"unread parasitics line: {lines[index]}")
        count = int(match.group(1))
        listed = lines[index + 1:index + 1 + count]
        if len(listed) != count or any(line.startswith("Found ") for line in listed):
            raise ReportError(f"parasitics section lists fewer {kind} drivers than {count}")
        drivers.extend(listed)
        index += 1 + count
    if index != len(lines):
        raise ReportError(f"unread parasitics line: {lines[index]}")
    return drivers


def worst_slacks(text):
    """Return the worst setup and hold slack in ns from an STA session."""
    sections = sta_sections(text)
    problems = [line.strip() for line in sections["check_setup"] if line.strip()]
    if problems:
        raise ReportError(f"check_setup found: {problems[0]}")
    slacks = {}
    for line in sections["worst slack"]:
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"unread worst slack line: {line.strip()}")
        if match.group(1) in slacks:
            raise ReportError(f"worst slack {match.group(1)} appears twice")
        slacks[match.group(1)] = float(match.group(2))
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"no worst slack {kind}")
    return slacks["max"], slacks["min"]


def total_power_mw(text):
    """Return the total of OpenSTA's power report in mW, checked against its own columns."""
    header = False
    totals = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]:
            header = True
        elif header and fields and fields[0] == "Total":
            if totals is not None:
                raise ReportError("power report has two Total rows")
            if len(fields) != 6 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise ReportError(f"unread power Total row: {line.strip()}")
            totals = [float(field) for field in fields[1:5]]
    if not header:
        raise ReportError("power report has no column header")
    if totals is None:
        raise ReportError("power report has no Total row")
    internal, switching, leakage, total = totals
    if not all(math.isfinite(value) and value >= 0 for value in totals) or total <= 0:
        raise ReportError("power report total is not a positive number")
    if abs(internal + switching + leakage - total) > POWER_TOLERANCE * total:
        raise ReportError("power report total is not the sum of its parts")
    return total * 1e3


def sta_section(text, name):
    """Return the lines of one '== name' section, which must appear exactly once."""
    lines = None
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current == name:
                if lines is not None:
                    raise ReportError(f"STA section '{name}' appears twice")
                lines = []
        elif current == name:
            lines.append(line)
    if lines is None:
        raise ReportError(f"STA report lacks section {name}")
    return [line.strip() for line in lines if line.strip()]


def done_sample_margin(text):
    """Return in ns how far the latest done read high lies inside the constraints' bound."""
    lines = sta_section(text, "done sample")
    if len(lines) != 1:
        raise ReportError(f"done sample section has {len(lines)} lines, expected one")
    match = re.fullmatch(rf"done sample latest ({NUMBER}) bound ({NUMBER})", lines[0])
    if not match:
        raise ReportError(f"unread done sample line: {lines[0]}")
    latest, bound = (float(value) for value in match.groups())
    return bound - latest


def group_powers_mw(text):
    """Return each instance group's power in mW from the power session's group lines."""
    groups = {}
    for line in sta_section(text, "power by group"):
        match = re.fullmatch(rf"group (\w+) (\d+) cells ({NUMBER}) mW", line)
        if not match:
            raise ReportError(f"unread power group line: {line}")
        name, _, value = match.groups()
        if name in groups:
            raise ReportError(f"power group {name} appears twice")
        power = float(value)
        if not math.isfinite(power) or power < 0:
            raise ReportError(f"power group {name} is not a power")
        groups[name] = power
    if not groups:
        raise ReportError("power report has no groups")
    return groups
