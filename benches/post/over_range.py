#!/usr/bin/env python3
"""Ramtick over-range check"""
# Input: $SIGNOFF_DIR/over_range_codes.txt, one conversion a line: vinp (V), vinn (V), code, over.
#
# A conversion is bad when:
#   - over is set and the code is not saturated toward the larger input (127 or -128);
#   - it lies outside every sweep and over is not set;
#   - it lies in a sweep, over is not set, and an earlier conversion of the sweep had over set;
#   - it lies in a sweep, over is not set, and its code is not in line: it must have the sign of
#     vinp - vinn and lie 1 to 12 codes beyond the last good unflagged code of the sweep, in the
#     direction of that sign.
# A sweep is a run of at least three consecutive conversions that hold one input within 1 mV while
# the other moves away from it, so that |vinp - vinn| grows. Its last conversion must set over,
# or the sweep never went beyond the ramp's reach and the record is rejected.

import sys

from code_records import InputError, read_records, record_path

FILE_NAME = "over_range_codes.txt"
HELD_WITHIN = 1e-3
LEAST_SWEEP = 3
LEAST_STEP = 1
MOST_STEP = 12


def read_conversions(path):
    conversions = read_records(path, ["vinp", "vinn"], ["over"])
    for vinp, vinn, _, _ in conversions:
        if vinp == vinn:
            raise InputError(f"a conversion has vinp equal to vinn ({vinp} V)")
    return conversions


def sweep_end(conversions, first, held):
    """Index after the last conversion of a sweep from first with input held (0 vinp, 1 vinn)."""
    moving = 1 - held
    end = first + 1
    while end < len(conversions):
        previous, current = conversions[end - 1], conversions[end]
        if abs(current[held] - conversions[first][held]) > HELD_WITHIN:
            break
        if abs(current[0] - current[1]) <= abs(previous[0] - previous[1]):
            break
        if (current[moving] - current[held]) * (previous[moving] - previous[held]) <= 0:
            break
        end += 1
    return end


def split_sweeps(conversions):
    """Lists of conversion indices, each a sweep or a single conversion."""
    groups = []
    first = 0
    while first < len(conversions):
        end = max(sweep_end(conversions, first, 0), sweep_end(conversions, first, 1))
        if end - first < LEAST_SWEEP:
            end = first + 1
        groups.append(list(range(first, end)))
        first = end
    return groups


def bad_conversions(conversions):
    # Require both orders of the inputs
    if not any(vinp > vinn for vinp, vinn, _, _ in conversions):
        raise InputError("no conversion with vinp above vinn")
    if not any(vinp < vinn for vinp, vinn, _, _ in conversions):
        raise InputError("no conversion with vinp below vinn")

    bad = 0
    for group in split_sweeps(conversions):
        in_sweep = len(group) > 1
        if in_sweep and conversions[group[-1]][3] != 1:
            raise InputError(f"the sweep from line {group[0] + 1} never set over, "
                             "so it did not reach beyond the ramp")
        flagged_before = False
        last_good = None
        for index in group:
            vinp, vinn, code, over = conversions[index]
            sign = 1 if vinp > vinn else -1

            # Check a flagged conversion for the saturated code
            if over == 1:
                flagged_before = True
                if code != (127 if sign > 0 else -128):
                    bad += 1
                continue

            # Check an unflagged one against its sweep
            if not in_sweep or flagged_before or (code >= 0) != (sign > 0):
                bad += 1
                continue
            if last_good is not None and not LEAST_STEP <= sign * (code - last_good) <= MOST_STEP:
                bad += 1
                continue
            last_good = code
    return bad


def main():
    try:
        path = record_path(FILE_NAME)
        print(f"over_range: reading {path}", file=sys.stderr)
        bad = bad_conversions(read_conversions(path))
    except (OSError, InputError) as error:
        print(f"over_range: {error}", file=sys.stderr)
        return 1
    print(f"bad_conversions = {bad}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
