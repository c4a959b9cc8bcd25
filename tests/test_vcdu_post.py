# VCDU post-script tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# The vcdu_gain cases are written by tests/cases/make_vcdu_gain_cases.py.
CASES = ROOT / "tests" / "cases"
GAIN_SCRIPT = ROOT / "benches" / "post" / "vcdu_gain.py"
OFFSET_SCRIPT = ROOT / "benches" / "post" / "vcdu_offset.py"

# The cases step 21 inputs from -200 to +200 mV, so the sum of squared inputs is 308000 mV2.
SUM_SQUARES_MV2 = 308000.0


def run_script(script, folder, case=None, target=None):
    if case is not None:
        shutil.copy(CASES / case, folder / target)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    print(f"running {script.name} on {case}")
    result = subprocess.run([sys.executable, str(script)], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


def gain_figures(tmp_path, case):
    code, figures = run_script(GAIN_SCRIPT, tmp_path, case, "vcdu_gain.dat")
    assert code == 0
    return figures


# Known answers
def test_straight_line(tmp_path):
    figures = gain_figures(tmp_path, "vcdu_gain_line.dat")
    assert figures["gain_ps_per_mv"] == pytest.approx(5.0, abs=0.005)
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_deviation_pct"] == pytest.approx(0.0, abs=0.1)


def test_swapped_outputs_give_negative_gain(tmp_path):
    figures = gain_figures(tmp_path, "vcdu_gain_swapped.dat")
    assert figures["gain_ps_per_mv"] == pytest.approx(-5.0, abs=0.005)
    assert figures["gain_deviation_pct"] == pytest.approx(-200.0, abs=0.1)
    assert figures["core_slope_spread_pct"] == pytest.approx(0.0, abs=0.01)


def test_bent_line(tmp_path):
    # 40 ps times (x / 200 mV)^2 on core p leaves 40 * (1 - 770 / 2100) ps at the ends.
    figures = gain_figures(tmp_path, "vcdu_gain_bent.dat")
    expected = 100.0 * 40.0 * (1.0 - 770.0 / 2100.0) / (5.0 * 400.0)
    assert figures["gain_ps_per_mv"] == pytest.approx(5.0, abs=0.005)
    assert figures["linearity_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("case, end_mv", [("vcdu_gain_outlier_first.dat", -200.0),
                                          ("vcdu_gain_outlier_last.dat", 200.0)])
def test_outlier_at_either_end(tmp_path, case, end_mv):
    # One 30 ps error on a line fitted over 21 points.
    error = 30.0
    slope = 5.0 + error * end_mv / SUM_SQUARES_MV2
    residual = error * (1.0 - 1.0 / 21.0 - end_mv * end_mv / SUM_SQUARES_MV2)
    figures = gain_figures(tmp_path, case)
    assert figures["gain_ps_per_mv"] == pytest.approx(slope, abs=0.001)
    assert figures["linearity_pct"] == pytest.approx(100.0 * residual / (slope * 400.0), abs=0.005)


# Core slopes: each case sweeps both cores from 0.15 to 0.35 V in 10 mV steps.
# A straight core has one slope everywhere.
def test_straight_cores_have_no_spread(tmp_path):
    figures = gain_figures(tmp_path, "vcdu_gain_line.dat")
    assert figures["core_slope_spread_pct"] == pytest.approx(0.0, abs=0.01)


# A slope rising linearly from 4 to 8 ps/mV has a mean of 6 ps/mV. The 20 mV chords centred on
# 0.16 and 0.34 V are 4.2 and 7.8 ps/mV, 30 % either side of the mean.
@pytest.mark.parametrize("case", ["vcdu_gain_bend_p.dat", "vcdu_gain_bend_n.dat"])
def test_bend_on_one_core(tmp_path, case):
    figures = gain_figures(tmp_path, case)
    assert figures["core_slope_spread_pct"] == pytest.approx(30.0, abs=0.01)


# A 5 ps/mV core that slows to 2.5 ps/mV from 0.24 to 0.26 V has a mean of 950 ps / 200 mV. The chord
# across the dip is 2.5 ps/mV, 47.4 % below the mean, and the other core bends by 30 %.
@pytest.mark.parametrize("case", ["vcdu_gain_dip_p.dat", "vcdu_gain_dip_n.dat"])
def test_dip_on_one_core_is_the_worst(tmp_path, case):
    figures = gain_figures(tmp_path, case)
    assert figures["core_slope_spread_pct"] == pytest.approx(100.0 * (1.0 - 2.5 / 4.75), abs=0.01)


def test_core_delay_file(tmp_path):
    gain_figures(tmp_path, "vcdu_gain_line.dat")
    lines = (tmp_path / "vcdu_core_delay.csv").read_text().splitlines()
    assert lines[0] == "core,vin_v,delay_ps"
    rows = [line.split(",") for line in lines[1:]]
    assert len(rows) == 42
    for core, vin, delay in rows:
        assert float(delay) == pytest.approx(500.0 + 5.0 * 1e3 * float(vin), abs=0.5)


@pytest.mark.parametrize("case, offset", [("vcdu_offset_plus3.dat", 3.0),
                                          ("vcdu_offset_minus2.dat", -2.0)])
def test_offset(tmp_path, case, offset):
    code, figures = run_script(OFFSET_SCRIPT, tmp_path, case, "vcdu_offset.dat")
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.01)


# Inputs that must fail
def test_missing_file_fails(tmp_path):
    assert run_script(GAIN_SCRIPT, tmp_path)[0] != 0
    assert run_script(OFFSET_SCRIPT, tmp_path)[0] != 0


def test_core_that_never_fired_fails(tmp_path):
    assert run_script(GAIN_SCRIPT, tmp_path, "vcdu_gain_unfired.dat", "vcdu_gain.dat")[0] != 0


def test_too_few_conversions_fail(tmp_path):
    # The settling conversions and two more leave each core two inputs, too few for a local slope.
    text = (CASES / "vcdu_gain_line.dat").read_text().splitlines()
    kept = [line for line in text[1:] if float(line.split()[0]) < 66e-9]
    (tmp_path / "vcdu_gain.dat").write_text("\n".join(text[:1] + kept) + "\n")
    code, figures = run_script(GAIN_SCRIPT, tmp_path)
    assert code != 0
    assert "core_slope_spread_pct" not in figures


def test_repeated_input_fails(tmp_path):
    text = (CASES / "vcdu_gain_line.dat").read_text().replace("1.6000000000e-01", "1.5000000000e-01")
    (tmp_path / "vcdu_gain.dat").write_text(text)
    assert run_script(GAIN_SCRIPT, tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    text = (CASES / "vcdu_gain_line.dat").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "vcdu_gain.dat").write_text("\n".join(text) + "\n")
    assert run_script(GAIN_SCRIPT, tmp_path)[0] != 0


def test_wrong_columns_fail(tmp_path):
    text = (CASES / "vcdu_gain_line.dat").read_text().replace("v(outn)", "v(outx)", 1)
    (tmp_path / "vcdu_gain.dat").write_text(text)
    assert run_script(GAIN_SCRIPT, tmp_path)[0] != 0


def test_missing_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(GAIN_SCRIPT)], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
