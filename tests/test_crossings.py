# Crossing table tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "crossings" / "run_crossings.py"

spec = importlib.util.spec_from_file_location("run_crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def read(name):
    print(f"reading {name}")
    return (CASES / name).read_text()


# Figures from the first line of a run
def test_figures_known_answer():
    figures = crossings.parse_figures(read("crossings_sim_output.txt"), "ring_stage", "ss_1v32_cold")
    assert figures == {"period_ps": pytest.approx(612.5), "stage_ps": pytest.approx(38.281)}


def test_figures_of_another_corner_are_not_taken():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(read("crossings_sim_output.txt"), "ring_stage", "tt_cap_bcs")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(read("crossings_sim_garbled.txt"), "ring_stage", "ss_1v32_cold")


def test_empty_output_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("", "ring_stage", "ss_1v32_cold")


# Rows from the run's table
def test_rows_keep_met_and_missed():
    rows = crossings.parse_rows(CASES / "crossings_table.md")
    assert rows[0][2] == "6.2 ps/mV"
    assert rows[0][3] == "missed on the extracted layout"
    assert rows[1][3] == "met on the extracted layout"


def test_table_with_other_header_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows(CASES / "crossings_table_bad_header.md")


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows(tmp_path / "table.md")


# Table written into the notes
def test_failed_run_is_printed_and_section_replaced(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BENCHES", ["ring_stage"])
    results = {("ring_stage", "a"): ({"stage_ps": 38.3}, [], None),
               ("ring_stage", "b"): (None, [], "ring_stage at b: no figure line")}
    section = crossings.render(["a", "b"], results)
    assert "| `ring_stage` | stage_ps | 38.3 | failed |" in section
    assert "no figure line" in section

    notes = tmp_path / "notes.md"
    notes.write_text("# Notes\n\nBefore.\n")
    crossings.write_notes(notes, section)
    crossings.write_notes(notes, section)
    text = notes.read_text()
    assert text.count(crossings.BEGIN) == 1
    assert text.startswith("# Notes\n\nBefore.\n")
