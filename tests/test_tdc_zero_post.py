"""Ramtick TDC zero offset script tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "post" / "tdc_zero.py"

sys.path.insert(0, str(ROOT / "benches" / "post"))
import tdc_zero  # noqa: E402
from code_records import InputError  # noqa: E402

K = tdc_zero.read_zero_phases()


def run_post(case, folder):
    # Place the case where the bench would have written it
    if case is not None:
        shutil.copy(CASES / case, folder / "tdc_zero_runs.txt")
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# Linear rings with known offsets, in both orders and at two step sizes
@pytest.mark.parametrize("case, offset_n, offset_p, step", [
    ("tdc_zero_linear.txt", 4.10, 3.80, 50.0),
    ("tdc_zero_swapped.txt", 3.80, 4.10, 50.0),
    ("tdc_zero_fast.txt", 4.20, 4.25, 23.0),
])
def test_known_answers(tmp_path, case, offset_n, offset_p, step):
    status, figures = run_post(case, tmp_path)
    assert status == 0
    rho_n, rho_p = offset_n - K, offset_p - K
    worst = rho_n if abs(rho_n) >= abs(rho_p) else rho_p
    assert figures["rho_outn_first"] == pytest.approx(rho_n, abs=0.02)
    assert figures["rho_outp_first"] == pytest.approx(rho_p, abs=0.02)
    assert figures["rho_worst"] == pytest.approx(worst, abs=0.02)
    assert figures["code_0_width"] == pytest.approx(1 - rho_n, abs=0.02)
    assert figures["code_minus_1_width"] == pytest.approx(1 - rho_p, abs=0.02)
    assert figures["step_ps"] == pytest.approx(step, rel=0.01)


# Inputs that must fail
@pytest.mark.parametrize("case", [
    None,
    "tdc_zero_garbled.txt",
    "tdc_zero_short.txt",
    "tdc_zero_recount.txt",
    "tdc_zero_one_order.txt",
    "tdc_zero_jump.txt",
    "tdc_zero_unsettled.txt",
    "tdc_zero_falling.txt",
    "tdc_zero_coarse.txt",
])
def test_rejects_bad_input(tmp_path, case):
    status, figures = run_post(case, tmp_path)
    assert status != 0
    assert figures == {}


# Missing run folder
def test_missing_run_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# Step counts from tap levels and crossings
@pytest.mark.parametrize("levels, crossings, count", [
    ([0] * 8, 0, 0),
    ([1, 1, 1, 0, 0, 0, 0, 0], 3, 3),
    ([1] * 8, 8, 8),
    ([0, 0, 0, 1, 1, 1, 1, 1], 11, 11),
    ([0, 0, 0, 1, 1, 1, 1, 1], 13, 11),
    ([1, 1, 0, 0, 0, 0, 0, 0], 34, 34),
    ([0] * 8, 48, 48),
])
def test_ring_count(levels, crossings, count):
    assert tdc_zero.ring_count(levels, crossings) == count


# Zero offset from the logic source
def test_reads_zero_phases(tmp_path):
    source = tmp_path / "logic.sv"
    source.write_text("  localparam int LapBits = 11;\n  localparam int ZeroPhases = 6;\n")
    assert tdc_zero.read_zero_phases(source) == 6


@pytest.mark.parametrize("text", [
    "  localparam int LapBits = 11;\n",
    "  localparam int ZeroPhases = 4;\n  localparam int ZeroPhases = 5;\n",
])
def test_rejects_unclear_zero_phases(tmp_path, text):
    source = tmp_path / "logic.sv"
    source.write_text(text)
    with pytest.raises(InputError):
        tdc_zero.read_zero_phases(source)
