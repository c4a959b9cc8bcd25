#!/usr/bin/env python3
"""Ramtick beyond-range check"""
# Input: $SIGNOFF_DIR/beyond_range_codes.txt, one conversion a line: vinp (V), vinn (V), gap (ps),
# stage (ps), code, over. The gap is outp's edge less outn's, positive for vinp above vinn, because a
# core fires later the higher its input.
#
# The ideal magnitude is floor(|gap| / stage), and the ideal code is that magnitude for vinp above vinn
# and -1 - magnitude below. A conversion is bad when:
#   - over is low and its code is more than one code from the ideal code;
#   - over is high and its code is not saturated toward the larger input (127 or -128);
#   - its gap has the sign of the other order of the inputs.

import math
import sys

from code_records import InputError, read_records, record_path

FILE_NAME = "beyond_range_codes.txt"
TOLERANCE = 1


def read_conversions(path):
    conversions = read_records(path, ["vinp", "vinn", "gap", "stage"], ["over"])
    if not conversions:
        raise InputError("no conversion in the record")
    for line, (vinp, vinn, gap, stage, _, _) in enumerate(conversions, 1):
        if vinp == vinn:
            raise InputError(f"conversion {line} has vinp equal to vinn ({vinp} V)")
        if stage <= 0:
            raise InputError(f"conversion {line} has a stage of {stage} ps")
        if gap == 0:
            raise InputError(f"conversion {line} has two core edges at the same time")
    return conversions


def ideal_code(vinp, vinn, gap, stage):
    magnitude = math.floor(abs(gap) / stage)
    return magnitude if vinp > vinn else -1 - magnitude


def judge(conversion):
    """Return the ideal code and the reason the conversion is bad, or None."""
    vinp, vinn, gap, stage, code, over = conversion
    ideal = ideal_code(vinp, vinn, gap, stage)
    if (gap > 0) != (vinp > vinn):
        return ideal, "gap against the inputs"
    if over == 1:
        saturated = 127 if vinp > vinn else -128
        return ideal, None if code == saturated else "over without a saturated code"
    if abs(code - ideal) > TOLERANCE:
        return ideal, f"{code - ideal:+d} codes"
    return ideal, None


def bad_conversions(conversions):
    # Require both orders of the inputs
    if not any(vinp > vinn for vinp, vinn, *_ in conversions):
        raise InputError("no conversion with vinp above vinn")
    if not any(vinp < vinn for vinp, vinn, *_ in conversions):
        raise InputError("no conversion with vinp below vinn")

    bad = 0
    for line, conversion in enumerate(conversions, 1):
        vinp, vinn, gap, stage, code, over = conversion
        ideal, reason = judge(conversion)
        verdict = "bad, " + reason if reason else "good"
        print(f"beyond_range: {line:2d}  vinp {vinp:.3f} V  vinn {vinn:.3f} V  gap {gap:+9.2f} ps  "
              f"stage {stage:.2f} ps  ideal {ideal:+4d}  code {code:+4d}  over {over}  {verdict}",
              file=sys.stderr)
        if reason:
            bad += 1
    return bad


def main():
    try:
        path = record_path(FILE_NAME)
        print(f"beyond_range: reading {path}", file=sys.stderr)
        bad = bad_conversions(read_conversions(path))
    except (OSError, InputError) as error:
        print(f"beyond_range: {error}", file=sys.stderr)
        return 1
    print(f"bad_conversions = {bad}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
