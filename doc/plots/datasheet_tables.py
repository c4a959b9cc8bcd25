"""Ramtick datasheet results tables from a sign-off run"""
# Writes the tables between the results markers of doc/datasheet.md.

import argparse
import csv
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"

PAIR = "extracted `vcdu_pair`"
TDC = "schematic `gro_tdc`"
WHOLE = f"{PAIR}, {TDC}"

# Row, words, limit, bench, view
TRANSISTOR_ROWS = [
    ("time_gain", "Differential time gain over ±200 mV", "2.5 to 6 ps/mV", "vcdu_gain", PAIR),
    ("linearity", "Delay linearity error over ±200 mV", "at most 1.5 % of span", "vcdu_gain", PAIR),
    ("offset_sigma", "Input-referred offset sigma, no trim, 40 samples", "at most 6 mV", "vcdu_offset", PAIR),
    ("edge_window", "Share of 40 samples with both edges in the clock-high phase", "at least 0.975",
     "vcdu_window", PAIR),
    ("core_slope_flat", "Each core's slope against its mean, 0.15 to 0.35 V", "within ±15 %", "vcdu_gain", PAIR),
    ("ramp_current_flat", "Ramp current from 0 to 0.40 V on the ramp node", "at most 1 %", "ramp_current",
     PAIR),
    ("time_gain_extracted", "Time gain at ss_hot", "at most 5.7 ps/mV", "vcdu_gain", PAIR),
    ("gain_spread_stretch", "Time gain against the nominal 5.0 ps/mV (stretch)", "within ±15 %", "vcdu_gain",
     PAIR),
    ("ramp_codes", "Codes across the ±200 mV ramp, logic co-simulated", "at least 32", "adc_ramp", WHOLE),
    ("ramp_codes_margin", "Codes at ss_cold_cap_bcs", "at least 35", "adc_ramp", WHOLE),
    ("missing_codes", "Missing codes", "0", "adc_ramp", WHOLE),
    ("ramp_monotonic", "Code steps against the ramp", "0", "adc_ramp", WHOLE),
    ("over_range_flagged", "Out-of-range conversions neither in line nor flagged", "0", "over_range", WHOLE),
    ("beyond_range_read", "Conversions beyond or below range, routed logic, neither within one code nor flagged",
     "0", "beyond_range", f"{WHOLE}, routed logic with its delays"),
    ("power", "Supply power at 1.2 V, 27 C, full-scale sine, without the logic", "at most 1.2 mW", "power",
     WHOLE),
    ("power_analog_part", "The same, against its share of the 1.2 mW", "at most 0.84 mW", "power", WHOLE),
]
SCHEMATIC_ROWS = [
    ("wilson_stability", "Wilson loop phase margin", "at least 45 degrees", "wilson_loop",
     "schematic `vcdu_core`"),
    ("ring_stage_slow", "Loaded ring stage at the slow corners", "at most 58 ps", "ring_stage", TDC),
    ("ring_stage_fast", "Loaded ring stage at the fast corners", "at least 18 ps", "ring_stage", TDC),
    ("ring_freeze_reads", "Frozen-ring reads of 20 stops, bad at a routed capture time after done", "0",
     "ring_freeze", TDC),
    ("tdc_zero_centred", "Residual TDC zero, worst of both orders", "within ±0.25 step", "tdc_zero", TDC),
    ("tdc_zero_centred_slow", "Residual TDC zero at ss_cold and ss_hot", "within ±0.15 step", "tdc_zero", TDC),
]
MODEL_ROWS = [
    ("enob", "ENOB at 49.71 MHz, -0.5 dBFS, 1024 conversions", "at least 4.5 bits", "model", "model"),
    ("enob_stretch", "ENOB (stretch)", "at least 4.8 bits", "model", "model"),
    ("model_agreement", "Model time gain against `vcdu_gain`", "at most 5 %", "model", "model"),
]
LOGIC_ROWS = [
    ("logic_bench", "Failures of the bench around the model", "0", "logic_bench", "RTL in Icarus"),
    ("logic_reset", "Unknown outputs after reset", "0", "logic_bench", "RTL in Icarus"),
    ("logic_route", "Route violations", "0", "logic_flow", "routed logic"),
    ("logic_setup_slow", "Setup slack, slow Liberty, 5 % derate", "at least 0 ns", "logic_flow", "routed logic"),
    ("logic_hold_slow", "Hold slack, slow Liberty, 5 % derate", "at least 0 ns", "logic_flow", "routed logic"),
    ("logic_setup_fast", "Setup slack, fast Liberty, 5 % derate", "at least 0 ns", "logic_flow", "routed logic"),
    ("logic_hold_fast", "Hold slack, fast Liberty, 5 % derate", "at least 0 ns", "logic_flow", "routed logic"),
    ("power_logic_part", "Power at 1.2 V, tt, full-scale sine, simulated activity", "at most 0.36 mW", "logic_flow",
     "routed logic, typical Liberty"),
]


class TableError(Exception):
    pass


def read_values(path):
    """Values of each row by corner, from a run's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for line, record in enumerate(csv.DictReader(handle), 2):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}:{line}: no number in '{record.get('value')}'")
            corner = record["where"].split(",")[0].strip()
            values.setdefault(record["row"], {})[corner] = value
    if not values:
        raise TableError(f"{path}: no values")
    return values


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    digits = 3 if magnitude < 10 else (1 if magnitude < 100 else 0)
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def span(corners):
    """Least and greatest value with their corners, and the typical one."""
    if not corners:
        raise TableError("a row has no value")
    least = min(corners.items(), key=lambda item: item[1])
    greatest = max(corners.items(), key=lambda item: item[1])
    typical = corners.get("tt")
    return least, greatest, typical


def table(rows, values, run):
    lines = ["| Row | Limit | Min | Typ (tt) | Max | View | Bench |", "|---|---|---|---|---|---|---|"]
    for row, words, limit, bench, view in rows:
        if row not in values:
            raise TableError(f"{run} has no value for row {row}")
        (low_corner, low), (high_corner, high), typical = span(values[row])
        if len(values[row]) == 1:
            only = next(iter(values[row]))
            cells = ["", number(high) + ("" if only == "tt" else f" ({only})"), ""]
        elif low == high:
            cells = ["", f"{number(high)} at all {len(values[row])} corners", ""]
        else:
            cells = [f"{number(low)} ({low_corner})", "" if typical is None else number(typical),
                     f"{number(high)} ({high_corner})"]
        lines.append(f"| {words} | {limit} | " + " | ".join(cells) + f" | {view} | `{bench}` |")
    return lines


def single_table(rows, values, run):
    """Rows that have one value and no corner."""
    lines = ["| Row | Limit | Value | View | Bench |", "|---|---|---|---|---|"]
    for row, words, limit, bench, view in rows:
        if row not in values or len(values[row]) != 1:
            raise TableError(f"{run} has no single value for row {row}")
        value = next(iter(values[row].values()))
        lines.append(f"| {words} | {limit} | {number(value)} | {view} | `{bench}` |")
    return lines


def results(values, pair_values, records, run):
    lines = [BEGIN, "",
             f"Generated by `doc/plots/datasheet_tables.py` from the {run}; do not edit by hand.", "",
             "### Extracted layout", ""]
    lines += table(TRANSISTOR_ROWS, values, run)
    lines += ["", "`vcdu_pair` alone (its own sign-off configuration) keeps its ramp current within "
              + ", ".join(f"{number(value)} % at {corner}" for corner, value in pair_values["ramp_current_flat"].items())
              + " from 0 to 0.40 V on the extracted netlist.", "",
              "### Schematic", ""]
    lines += table(SCHEMATIC_ROWS, values, run)
    lines += ["", "### Model", ""]
    lines += table(MODEL_ROWS, values, run)
    if records:
        lines += ["", "The longer records on the model (`make model-records`), from the same run's parameters:", ""]
        lines += [f"- {line}" for line in records]
    lines += ["", "### Logic", ""]
    lines += single_table(LOGIC_ROWS, values, run)
    lines += ["", END]
    return lines


def read_records(path):
    if not os.path.exists(path):
        return []
    with open(path) as handle:
        return [line.strip() for line in handle if line.strip() and not line.startswith("#")]


def replace_between(text, block):
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError("the datasheet must hold exactly one results block")
    return pattern.sub(lambda _: block, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="words naming the run, for example 'CI run of commit abc1234'")
    parser.add_argument("--values", default=os.path.join(ROOT, "build/signoff/ramtick/spec/values.csv"))
    parser.add_argument("--pair-values", default=os.path.join(ROOT, "build/signoff/vcdu_pair/spec/values.csv"))
    parser.add_argument("--records", default=os.path.join(ROOT, "build/model_records/summary.txt"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc/datasheet.md"))
    arguments = parser.parse_args()
    try:
        block = "\n".join(results(read_values(arguments.values), read_values(arguments.pair_values),
                                  read_records(arguments.records), arguments.run))
        with open(arguments.datasheet) as handle:
            text = handle.read()
        with open(arguments.datasheet, "w") as handle:
            handle.write(replace_between(text, block))
    except (OSError, TableError) as failure:
        print(f"datasheet_tables: {failure}", file=sys.stderr)
        return 1
    print(f"datasheet_tables: wrote the results of the {arguments.run} into {arguments.datasheet}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
