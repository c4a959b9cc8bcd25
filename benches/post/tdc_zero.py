#!/usr/bin/env python3
"""Ramtick TDC zero offset"""
# Input: $SIGNOFF_DIR/tdc_zero_runs.txt, one conversion a line:
#   order (0 outn first, 1 outp first), gap (ps), count, crossings, settled (0/1), tap0 .. tap7 levels (0/1)
# The zero offset K is read from the logic's ZeroPhases.

import math
import re
import sys
from pathlib import Path

from code_records import InputError, data_lines, parse_integer, parse_number, record_path

FILE_NAME = "tdc_zero_runs.txt"
LOGIC = Path(__file__).resolve().parents[2] / "rtl" / "ramtick_logic.sv"
FIELDS = 13
ORDERS = {0: "outn first", 1: "outp first"}

# A transition counts when its bracket is this narrow, in steps.
NARROW = 1 / 4
# A run this close to a transition, in steps, may still hold a stage mid-swing.
NEAR_TRANSITION = 0.25
# The near and far transitions must lie at least this many steps apart.
LEAST_SPAN = 10


def read_zero_phases(path=LOGIC):
    text = Path(path).read_text()
    found = re.findall(r"localparam\s+int\s+ZeroPhases\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise InputError(f"{path}: expected one ZeroPhases localparam, found {len(found)}")
    return int(found[0])


def ring_phase(levels):
    ones = sum(levels)
    return (16 - ones) % 16 if levels[7] else ones


def ring_count(levels, crossings):
    # Each step moves one of the lower eight taps, so the crossings give the laps.
    phase = ring_phase(levels)
    return phase + 16 * math.floor((crossings - phase) / 16 + 0.5)


def read_runs(path):
    runs = []
    for line_number, fields in data_lines(path, FIELDS):
        order = parse_integer(fields[0], "order", line_number)
        gap = parse_number(fields[1], "gap", line_number)
        count = parse_integer(fields[2], "count", line_number)
        crossings = parse_integer(fields[3], "crossings", line_number)
        flags = [parse_integer(token, "level", line_number) for token in fields[4:]]
        if order not in ORDERS:
            raise InputError(f"line {line_number}: order must be 0 or 1")
        if gap < 0 or crossings < 0:
            raise InputError(f"line {line_number}: gap and crossings must not be negative")
        if any(flag not in (0, 1) for flag in flags):
            raise InputError(f"line {line_number}: settled and tap levels must be 0 or 1")

        # Recount the steps from the taps
        settled, levels = flags[0], flags[1:]
        if ring_count(levels, crossings) != count:
            raise InputError(f"line {line_number}: count {count} does not follow from the taps "
                             f"({ring_count(levels, crossings)})")
        runs.append((order, gap, count, settled, line_number))
    return runs


def transitions(runs):
    """Brackets (low gap, low count, high gap, high count) where the count changes."""
    ordered = sorted(runs, key=lambda run: run[1])
    found = []
    for (_, gap_a, count_a, _, line_a), (_, gap_b, count_b, _, line_b) in zip(ordered, ordered[1:]):
        if gap_a == gap_b and count_a != count_b:
            raise InputError(f"lines {line_a} and {line_b}: one gap gives two counts")
        if count_b < count_a:
            raise InputError(f"lines {line_a} and {line_b}: the count falls as the gap grows")
        if count_b > count_a:
            found.append((gap_a, count_a, gap_b, count_b))
    return found


def zero_offset(runs, zero_phases):
    """Residual offset rho in steps, and the step in ps, for one order."""
    if len(runs) < 4:
        raise InputError("too few runs")

    # Find the narrow transitions
    ordered = sorted(runs, key=lambda run: run[1])
    rough_step = (ordered[-1][1] - ordered[0][1]) / max(ordered[-1][2] - ordered[0][2], 1)
    narrow = [t for t in transitions(runs) if t[2] - t[0] <= NARROW * rough_step]
    if len(narrow) < 2:
        raise InputError("fewer than two narrow transitions")
    near, far = narrow[0], narrow[-1]
    for low_gap, low_count, high_gap, high_count in (near, far):
        if high_count != low_count + 1:
            raise InputError(f"the count jumps from {low_count} to {high_count} "
                             f"between {low_gap} and {high_gap} ps")
    if far[3] - near[3] < LEAST_SPAN:
        raise InputError(f"the near and far transitions lie only {far[3] - near[3]} steps apart")

    # Take the step from the two transitions and the offset from the near one
    near_gap = (near[0] + near[2]) / 2
    far_gap = (far[0] + far[2]) / 2
    step = (far_gap - near_gap) / (far[3] - near[3])
    rho = near[3] - near_gap / step - zero_phases

    # Require settled taps away from the transitions
    # A run next to a count change may hold a stage caught mid-swing, which regenerates slowly.
    edges = {gap for t in transitions(runs) for gap in (t[0], t[2])}
    for _, gap, _, settled, line_number in runs:
        near_narrow = any(abs(gap - (t[0] + t[2]) / 2) <= NEAR_TRANSITION * step for t in narrow)
        if not settled and not near_narrow and gap not in edges:
            raise InputError(f"line {line_number}: the taps were still moving at the end of the run")
    return rho, step


def figures(runs, zero_phases):
    results = {}
    for order in ORDERS:
        selected = [run for run in runs if run[0] == order]
        try:
            results[order] = zero_offset(selected, zero_phases)
        except InputError as error:
            raise InputError(f"{ORDERS[order]}: {error}")
    rho_n, step_n = results[0]
    rho_p, step_p = results[1]
    worst = rho_n if abs(rho_n) >= abs(rho_p) else rho_p
    return {
        "rho_outn_first": rho_n,
        "rho_outp_first": rho_p,
        "rho_worst": worst,
        "code_0_width": 1 - rho_n,
        "code_minus_1_width": 1 - rho_p,
        "step_ps": (step_n + step_p) / 2,
    }


def main():
    try:
        zero_phases = read_zero_phases()
        path = record_path(FILE_NAME)
        print(f"tdc_zero: reading {path}, K = {zero_phases}", file=sys.stderr)
        results = figures(read_runs(path), zero_phases)
    except (OSError, InputError) as error:
        print(f"tdc_zero: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
