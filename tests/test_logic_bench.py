"""Ramtick logic bench runner tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "logic" / "run_logic_bench.py"

sys.path.insert(0, str(RUNNER.parent))
import run_logic_bench  # noqa: E402


def read_case(name):
    return (CASES / name).read_text().splitlines()


# Figures with a known answer
def test_figures_known_answer():
    figures = run_logic_bench.read_figures(read_case("logic_bench_output.txt"))
    assert figures == {"failures": 3, "unknown_outputs": 12}


# Output that must not give figures
@pytest.mark.parametrize("case, message", [
    ("logic_bench_output_missing.txt", "no unknown_outputs"),
    ("logic_bench_output_no_failures.txt", "no failures"),
    ("logic_bench_output_garbled.txt", "not a count"),
    ("logic_bench_output_twice.txt", "printed twice"),
    ("logic_bench_output_stray.txt", "not a figure"),
])
def test_figures_refused(case, message):
    with pytest.raises(run_logic_bench.BenchError, match=message):
        run_logic_bench.read_figures(read_case(case))


def test_figures_from_nothing():
    with pytest.raises(run_logic_bench.BenchError, match="no failures and no unknown_outputs"):
        run_logic_bench.read_figures([])


# Parameter files that the bench cannot run on
@pytest.mark.parametrize("parameters", [
    "tests/cases/ramtick_model_garbled.txt",
    "tests/cases/ramtick_model_absent.txt",
])
def test_bench_fails_without_parameters(tmp_path, parameters):
    result = subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path),
                             "--parameters", parameters],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "vvp failed" in result.stderr
