"""Ramtick beyond-range script tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "post" / "beyond_range.py"


def run_beyond_range(case, folder):
    # Place the case where the bench would have written it
    if case is not None:
        shutil.copy(CASES / case, folder / "beyond_range_codes.txt")
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result.returncode, figures


# Known answers
@pytest.mark.parametrize("case, bad", [
    ("beyond_range_clean.txt", 0),
    ("beyond_range_lap_low.txt", 1),
    ("beyond_range_lap_low_both.txt", 2),
    ("beyond_range_code_sign.txt", 2),
    ("beyond_range_gap_sign.txt", 1),
    ("beyond_range_over_unsaturated.txt", 2),
    ("beyond_range_tolerance.txt", 4),
])
def test_known_answers(tmp_path, case, bad):
    status, figures = run_beyond_range(case, tmp_path)
    assert status == 0
    assert figures == {"bad_conversions": bad}


# Name the bad conversions in the log
def test_log_names_the_lap_low_conversion(tmp_path):
    shutil.copy(CASES / "beyond_range_lap_low.txt", tmp_path / "beyond_range_codes.txt")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    bad_lines = [line for line in result.stderr.splitlines() if " bad, " in line]
    assert len(bad_lines) == 1
    assert "vinp 0.420 V" in bad_lines[0] and "-16 codes" in bad_lines[0]


# Inputs that must fail
@pytest.mark.parametrize("case", [
    None,
    "beyond_range_one_order.txt",
    "beyond_range_garbled.txt",
    "beyond_range_short_line.txt",
    "beyond_range_zero_stage.txt",
    "beyond_range_fractional_code.txt",
    "beyond_range_empty.txt",
])
def test_rejects_bad_input(tmp_path, case):
    status, figures = run_beyond_range(case, tmp_path)
    assert status != 0
    assert figures == {}


# Missing run folder
def test_missing_run_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
