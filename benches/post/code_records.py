"""Ramtick code record reader"""
# One conversion a line, whitespace between fields, '#' comments and blank lines allowed.

import math
import os


class InputError(Exception):
    pass


def parse_number(token, name, line_number):
    try:
        value = float(token)
    except ValueError:
        raise InputError(f"line {line_number}: {name} '{token}' is unknown or not a number")
    if not math.isfinite(value):
        raise InputError(f"line {line_number}: {name} '{token}' is not finite")
    return value


def parse_integer(token, name, line_number):
    value = parse_number(token, name, line_number)
    if abs(value - round(value)) > 1e-6:
        raise InputError(f"line {line_number}: {name} '{token}' is unknown or not an integer")
    return int(round(value))


def data_lines(path, width):
    """Yield the line number and fields of each data line, which must have width fields."""
    with open(path) as lines:
        for line_number, line in enumerate(lines, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != width:
                raise InputError(f"line {line_number}: expected {width} fields, found {len(fields)}")
            yield line_number, fields


def read_records(path, voltage_names, flag_names):
    """Read lines of voltages, then a code, then 0/1 flags."""
    width = len(voltage_names) + 1 + len(flag_names)
    records = []
    for line_number, fields in data_lines(path, width):
        voltages = [parse_number(token, name, line_number)
                    for token, name in zip(fields, voltage_names)]
        code = parse_integer(fields[len(voltage_names)], "code", line_number)
        if not -128 <= code <= 127:
            raise InputError(f"line {line_number}: code {code} is outside -128..127")
        flags = [parse_integer(token, name, line_number)
                 for token, name in zip(fields[len(voltage_names) + 1:], flag_names)]
        if any(flag not in (0, 1) for flag in flags):
            raise InputError(f"line {line_number}: {' and '.join(flag_names)} must be 0 or 1")
        records.append((*voltages, code, *flags))
    return records


def record_path(file_name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set")
    return os.path.join(folder, file_name)
