"""Ramtick model parameter file"""
# The model reads the file with $fscanf, so the keys come in a fixed order with one space
# between fields, and comment lines stand only at the top.

import math
import re

SCALARS = [
    ("vdd_v", "{:g}"),
    ("temp_c", "{:g}"),
    ("stage_ps", "{:.3f}"),
    ("rho_outp_first", "{:.4f}"),
    ("rho_outn_first", "{:.4f}"),
    ("noise_p_mv", "{:.4f}"),
    ("noise_n_mv", "{:.4f}"),
    ("cross_held_v", "{:.4f}"),
    ("cross_p_ps_per_mv", "{:.5f}"),
    ("cross_n_ps_per_mv", "{:.5f}"),
]
CORNER_NAME = re.compile(r"^[A-Za-z0-9_]+$")


class ParameterError(Exception):
    pass


def finite(name, value):
    if value is None:
        raise ParameterError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} '{value}' is not a number")
    if not math.isfinite(number):
        raise ParameterError(f"{name} is {number}")
    return number


def check_table(table):
    if len(table) < 2:
        raise ParameterError(f"the delay table has {len(table)} points, it needs at least 2")
    checked = []
    for vin, delay_p, delay_n in table:
        checked.append((finite("vin_v", vin), finite("delay_p_ps", delay_p),
                        finite("delay_n_ps", delay_n)))
    for (earlier, _, _), (later, _, _) in zip(checked, checked[1:]):
        if later <= earlier:
            raise ParameterError(f"the delay table does not rise in vin at {later:.4f} V")
    return checked


def format_parameters(corner, figures, table):
    """Text of the parameter file.

    figures holds every name of SCALARS, table (vin V, core p delay ps, core n delay ps) rows.
    """
    if not isinstance(corner, str) or not CORNER_NAME.match(corner):
        raise ParameterError(f"corner name '{corner}' is not one word")
    values = {name: finite(name, figures.get(name)) for name, _ in SCALARS}
    rows = check_table(table)
    lines = [f"# Ramtick model parameters at {corner}, from transistor runs of this corner "
             f"(estimate for noise)",
             f"corner {corner}"]
    lines += [f"{name} {form.format(values[name])}" for name, form in SCALARS]
    lines.append(f"points {len(rows)}")
    lines += [f"{vin:.4f} {delay_p:.2f} {delay_n:.2f}" for vin, delay_p, delay_n in rows]
    return "\n".join(lines) + "\n"


def write_parameters(path, corner, figures, table):
    text = format_parameters(corner, figures, table)
    with open(path, "w") as handle:
        handle.write(text)
    return text


def read_parameters(path):
    """Corner, figures and table from a parameter file, in the strict order the model expects."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = 0
    while body < len(lines) and lines[body].startswith("#"):
        body += 1
    if body == 0:
        raise ParameterError(f"{path}: no title comment")
    rows = [line.split(" ") for line in lines[body:]]
    for number, fields in enumerate(rows, start=body + 1):
        if any(field == "" for field in fields) or fields[0].startswith("#"):
            raise ParameterError(f"{path}:{number}: blank field, extra space or late comment")

    names = ["corner"] + [name for name, _ in SCALARS] + ["points"]
    if len(rows) < len(names):
        raise ParameterError(f"{path}: {len(rows)} lines after the comments, expected at least {len(names)}")
    for number, (fields, name) in enumerate(zip(rows, names), start=body + 1):
        if len(fields) != 2 or fields[0] != name:
            raise ParameterError(f"{path}:{number}: expected '{name} VALUE'")
    corner = rows[0][1]
    figures = {name: finite(name, rows[index][1])
               for index, name in enumerate(names[1:-1], start=1)}
    count = rows[len(names) - 1][1]
    if not count.isdigit():
        raise ParameterError(f"{path}: points '{count}' is not a count")

    table_rows = rows[len(names):]
    if len(table_rows) != int(count):
        raise ParameterError(f"{path}: points {count}, found {len(table_rows)} table lines")
    table = []
    for fields in table_rows:
        if len(fields) != 3:
            raise ParameterError(f"{path}: table line '{' '.join(fields)}' does not have 3 fields")
        table.append(tuple(finite(name, field)
                           for name, field in zip(("vin_v", "delay_p_ps", "delay_n_ps"), fields)))
    return corner, figures, check_table(table)


def write_reference(path, gain_ps_per_mv):
    value = finite("gain_ps_per_mv", gain_ps_per_mv)
    with open(path, "w") as handle:
        handle.write(f"gain_ps_per_mv {value:.4f}\n")
