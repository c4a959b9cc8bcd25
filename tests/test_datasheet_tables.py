"""Tests of the datasheet's results tables"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import datasheet_tables  # noqa: E402
from datasheet_tables import TableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


@pytest.mark.parametrize("order", [["tt", "ss_cold", "ff_hot"], ["ff_hot", "tt", "ss_cold"]])
def test_span_in_either_order(tmp_path, order):
    figures = {"tt": 4.35, "ss_cold": 5.14, "ff_hot": 3.85}
    path = write(tmp_path, "".join(f"time_gain,{corner},{figures[corner]},ps/mV,schematic\n" for corner in order))
    values = datasheet_tables.read_values(path)
    (low_corner, low), (high_corner, high), typical = datasheet_tables.span(values["time_gain"])
    assert (low_corner, low) == ("ff_hot", 3.85)
    assert (high_corner, high) == ("ss_cold", 5.14)
    assert typical == 4.35


def test_sampled_rows_keep_their_corner(tmp_path):
    path = write(tmp_path, 'offset_sigma,"ss_cold, sigma of 40 samples",5.79,mV,schematic\n')
    assert datasheet_tables.read_values(path) == {"offset_sigma": {"ss_cold": 5.79}}


def test_table_names_the_corners(tmp_path):
    path = write(tmp_path, "linearity,tt,0.2,%,schematic\nlinearity,ss_cold,0.44,%,schematic\n")
    rows = [("linearity", "Linearity", "at most 1.5 %", "vcdu_gain", "extracted")]
    lines = datasheet_tables.table(rows, datasheet_tables.read_values(path), "test run")
    assert lines[-1] == "| Linearity | at most 1.5 % | 0.2 (tt) | 0.2 | 0.44 (ss_cold) | extracted | `vcdu_gain` |"


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, "linearity,tt,0.2,%,schematic\n")
    rows = [("time_gain", "Gain", "2.5 to 6", "vcdu_gain", "extracted")]
    with pytest.raises(TableError, match="no value for row time_gain"):
        datasheet_tables.table(rows, datasheet_tables.read_values(path), "test run")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "linearity,tt,n/a,%,schematic\n")
    with pytest.raises(TableError, match="no number"):
        datasheet_tables.read_values(path)


def test_one_results_block():
    block = datasheet_tables.BEGIN + "\nnew\n" + datasheet_tables.END
    text = "a\n" + datasheet_tables.BEGIN + "\nold\n" + datasheet_tables.END + "\nb\n"
    assert datasheet_tables.replace_between(text, block) == "a\n" + block + "\nb\n"
    with pytest.raises(TableError, match="exactly one"):
        datasheet_tables.replace_between("no block", block)


def test_equal_values_name_every_corner(tmp_path):
    path = write(tmp_path, "missing_codes,tt,0,,schematic\nmissing_codes,ss_cold,0,,schematic\n")
    rows = [("missing_codes", "Missing codes", "0", "adc_ramp", "extracted")]
    lines = datasheet_tables.table(rows, datasheet_tables.read_values(path), "test run")
    assert lines[-1] == "| Missing codes | 0 |  | 0 at all 2 corners |  | extracted | `adc_ramp` |"


def test_single_table_needs_one_value(tmp_path):
    path = write(tmp_path, "logic_route,tt,0,,configured\nlogic_route,ss_cold,1,,configured\n")
    rows = [("logic_route", "Route violations", "0", "logic_flow", "routed logic")]
    with pytest.raises(TableError, match="no single value"):
        datasheet_tables.single_table(rows, datasheet_tables.read_values(path), "test run")
