#!/usr/bin/env python3
"""Ramtick core crossing delay tables"""

import argparse
import os
import sys
from pathlib import Path

# Reuse the gain bench's reader, so that a delay here means exactly what it means there
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "post"))
from vcdu_gain import WaveformError, conversions, read_waveforms  # noqa: E402

FILE_NAME = "core_delay.dat"
HELD_V = 0.25
FIRST_V = 0.13
STEP_V = 0.02
POINTS = 13
SETTLING = 4
# One more unmeasured conversion where the swept core changes
JUNCTION = 1
FIRST_EDGE_NS = 5.0
PERIOD_NS = 10.0
# Inputs change this long before their conversion's rising edge, in the clock-low phase
CHANGE_NS = 4.5
CHANGE_EDGE_NS = 0.1
TAIL_NS = 11.0
TOLERANCE_V = 0.5e-3


def grid():
    return [round(FIRST_V + STEP_V * index, 4) for index in range(POINTS)]


def schedule():
    """(vinp, vinn, measured core or None) for each conversion in order."""
    inputs = grid()
    rows = [(inputs[0], HELD_V, None)] * SETTLING
    rows += [(vin, HELD_V, "p") for vin in inputs]
    rows += [(HELD_V, inputs[0], None)] * JUNCTION
    rows += [(HELD_V, vin, "n") for vin in inputs]
    return rows


def stop_time_ns():
    return FIRST_EDGE_NS + PERIOD_NS * (len(schedule()) - 1) + TAIL_NS


def pwl_points(values):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = FIRST_EDGE_NS + PERIOD_NS * index - CHANGE_NS
            points.append((change, values[index - 1]))
            points.append((change + CHANGE_EDGE_NS, values[index]))
    return points


def pwl_text(name, node, values):
    fields = [f"{time:g}n {value:.4f}" for time, value in pwl_points(values)]
    lines = []
    for start in range(0, len(fields), 3):
        lines.append(" ".join(fields[start:start + 3]))
    return f"{name} {node} 0 PWL(" + "\n+ ".join(lines) + ")"


def stimulus():
    """The deck's two input sources."""
    rows = schedule()
    return "\n".join([pwl_text("Vinp", "inp_pin", [row[0] for row in rows]),
                      pwl_text("Vinn", "inn_pin", [row[1] for row in rows])])


def delay_tables(path):
    """Delay tables from the bench waveform, each a list of (input V, delay ps) on the grid.

    "p" and "n" hold each core against its own input, "n_held" core n against vinp while it is
    held, and "p_held" core p against vinn.
    """
    records = conversions(read_waveforms(path), SETTLING)
    expected = schedule()[SETTLING:]
    if len(records) != len(expected):
        raise WaveformError(f"{path}: {len(records)} measured conversions, expected {len(expected)}")
    tables = {"p": [], "n": [], "p_held": [], "n_held": []}
    for record, (vinp, vinn, core) in zip(records, expected):
        if abs(record["vinp"] - vinp) > TOLERANCE_V or abs(record["vinn"] - vinn) > TOLERANCE_V:
            raise WaveformError(
                f"conversion at {record['edge'] * 1e9:.3f} ns has vinp {record['vinp']:.4f} V and "
                f"vinn {record['vinn']:.4f} V, expected {vinp:.4f} V and {vinn:.4f} V")
        if core == "p":
            tables["p"].append((vinp, record["delay_p_ps"]))
            tables["n_held"].append((vinp, record["delay_n_ps"]))
        elif core == "n":
            tables["n"].append((vinn, record["delay_n_ps"]))
            tables["p_held"].append((vinn, record["delay_p_ps"]))
    return tables


def chord_ps_per_mv(table):
    """Slope from the first to the last point of a table."""
    (first_v, first_ps), (last_v, last_ps) = table[0], table[-1]
    if last_v <= first_v:
        raise WaveformError("a table needs two rising inputs")
    return (last_ps - first_ps) / ((last_v - first_v) * 1e3)


def fitted_ps_per_mv(table):
    """Least-squares slope of a table, ps/mV."""
    count = len(table)
    if count < 2:
        raise WaveformError("a slope needs at least two points")
    mean_v = sum(vin for vin, _ in table) / count
    mean_ps = sum(delay for _, delay in table) / count
    spread = sum((vin - mean_v) ** 2 for vin, _ in table)
    if spread <= 0:
        raise WaveformError("a table needs two different inputs")
    return sum((vin - mean_v) * (delay - mean_ps) for vin, delay in table) / spread / 1e3


def differential_chord(table_p, table_n, span_v=0.4):
    """Time gain of the two tables across a differential span centred on the held input, ps/mV."""
    def delay(table, vin):
        for point, delay_ps in table:
            if abs(point - vin) < TOLERANCE_V:
                return delay_ps
        raise WaveformError(f"no point at {vin:.4f} V")

    high, low = HELD_V + span_v / 4, HELD_V - span_v / 4
    top = delay(table_p, high) - delay(table_n, low)
    bottom = delay(table_p, low) - delay(table_n, high)
    return (top - bottom) / (span_v * 1e3)


def summary(tables):
    """Lines on how each core's delay follows the other core's input."""
    return [
        f"core n held at {HELD_V} V moves {chord_ps_per_mv(tables['n_held']):+.3f} ps/mV with vinp, "
        f"core p {chord_ps_per_mv(tables['p_held']):+.3f} ps/mV with vinn",
        f"the two tables alone give {differential_chord(tables['p'], tables['n']):.4f} ps/mV "
        f"across ±200 mV",
    ]


def main():
    parser = argparse.ArgumentParser(description="core delay tables from the core_delay bench")
    parser.add_argument("--stimulus", action="store_true", help="print the deck's input sources")
    arguments = parser.parse_args()
    if arguments.stimulus:
        print(stimulus())
        print(f"* stop time {stop_time_ns():g} ns")
        return 0
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("core_delay: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        print(f"core_delay: reading {FILE_NAME}", file=sys.stderr)
        tables = delay_tables(os.path.join(folder, FILE_NAME))
        for (vin, delay_p), (_, delay_n) in zip(tables["p"], tables["n"]):
            print(f"{vin:.4f} {delay_p:.2f} {delay_n:.2f}", file=sys.stderr)
        for line in summary(tables):
            print(line, file=sys.stderr)
    except WaveformError as error:
        print(f"core_delay: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
