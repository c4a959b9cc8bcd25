"""Ramtick post-script tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RAMP_SCRIPT = ROOT / "benches" / "post" / "adc_ramp.py"
OVER_RANGE_SCRIPT = ROOT / "benches" / "post" / "over_range.py"


def run_post(script, case, file_name, folder):
    # Place the case where the bench would have written it
    if case is not None:
        shutil.copy(CASES / case, folder / file_name)
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result.returncode, figures


def run_ramp(case, folder):
    return run_post(RAMP_SCRIPT, case, "adc_ramp_codes.txt", folder)


def run_over_range(case, folder):
    return run_post(OVER_RANGE_SCRIPT, case, "over_range_codes.txt", folder)


# Ramp with known answers
@pytest.mark.parametrize("case, codes, missing, backward, conversions", [
    ("ramp_rising.txt", 41, 0, 0, 130),
    ("ramp_falling.txt", 41, 0, 0, 130),
    ("ramp_missing_code.txt", 40, 1, 0, 130),
    ("ramp_backward_step.txt", 41, 0, 1, 130),
    ("ramp_backward_step_falling.txt", 41, 0, 1, 129),
])
def test_ramp_known_answers(tmp_path, case, codes, missing, backward, conversions):
    status, figures = run_ramp(case, tmp_path)
    assert status == 0
    assert figures == {
        "codes": codes,
        "missing_codes": missing,
        "nonmonotonic_steps": backward,
        "conversions": conversions,
    }


# Ramp inputs that must fail
@pytest.mark.parametrize("case", [
    None,
    "ramp_too_few.txt",
    "ramp_garbled.txt",
    "ramp_unknown.txt",
    "ramp_fractional_code.txt",
])
def test_ramp_rejects_bad_input(tmp_path, case):
    status, figures = run_ramp(case, tmp_path)
    assert status != 0
    assert figures == {}


# Over-range with known answers
@pytest.mark.parametrize("case, bad", [
    ("over_range_flagged.txt", 0),
    ("over_range_mixed.txt", 4),
    ("over_range_sweep.txt", 0),
    ("over_range_sweep_falling.txt", 0),
    ("over_range_sweep_lost_lap.txt", 1),
    ("over_range_sweep_gained_lap.txt", 1),
    ("over_range_sweep_back_in.txt", 1),
    ("over_range_sweep_wrong_sign.txt", 2),
])
def test_over_range_known_answers(tmp_path, case, bad):
    status, figures = run_over_range(case, tmp_path)
    assert status == 0
    assert figures == {"bad_conversions": bad}


# Over-range inputs that must fail
@pytest.mark.parametrize("case", [
    None,
    "over_range_one_order.txt",
    "over_range_unknown.txt",
    "over_range_garbled.txt",
    "over_range_sweep_no_reach.txt",
])
def test_over_range_rejects_bad_input(tmp_path, case):
    status, figures = run_over_range(case, tmp_path)
    assert status != 0
    assert figures == {}


# Missing run folder
def test_missing_run_folder(tmp_path):
    for script in (RAMP_SCRIPT, OVER_RANGE_SCRIPT):
        result = subprocess.run([sys.executable, str(script)], cwd=ROOT,
                                env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""
