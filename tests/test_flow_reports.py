"""Ramtick logic flow report tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "flow"))
import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# DRC records from a detailed route stopped after its first pass, and a clean route
@pytest.mark.parametrize("report, metrics, count", [
    ("flow_drc_four.rpt", "flow_route_four.json", 4),
    ("flow_drc_clean.rpt", "flow_route_clean.json", 0),
])
def test_route_violations(report, metrics, count):
    assert flow_reports.route_violations(case(report), case(metrics)) == count


# Route records that must fail
@pytest.mark.parametrize("report, metrics", [
    ("flow_drc_four.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_four.json"),
    ("flow_drc_cut.rpt", "flow_route_four.json"),
    ("flow_drc_garbled.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_no_count.json"),
    ("flow_drc_clean.rpt", "flow_route_garbled.json"),
])
def test_route_violations_fail(report, metrics):
    with pytest.raises(ReportError):
        flow_reports.route_violations(case(report), case(metrics))


# Worst slacks keep their sign and their kind, whichever line comes first
@pytest.mark.parametrize("report, setup, hold", [
    ("flow_sta_met.rpt", 0.0170, 0.2932),
    ("flow_sta_min_first.rpt", 0.0170, 0.2932),
    ("flow_sta_violated.rpt", -0.5086, -0.0892),
])
def test_worst_slacks(report, setup, hold):
    assert flow_reports.worst_slacks(case(report)) == pytest.approx((setup, hold), abs=1e-6)


# Timing reports that must fail
@pytest.mark.parametrize("report", [
    "flow_sta_no_paths.rpt",
    "flow_sta_cut.rpt",
    "flow_sta_unconstrained.rpt",
    "flow_sta_error.rpt",
    "flow_power_typical.rpt",
])
def test_worst_slacks_fail(report):
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(case(report))


def test_unannotated_drivers():
    drivers = flow_reports.unannotated_drivers(case("flow_sta_met.rpt"))
    assert len(drivers) == 12
    assert drivers[0] == "tap[10]"
    assert drivers[-1] == "clkload3/X"


def test_unannotated_drivers_short_list():
    with pytest.raises(ReportError):
        flow_reports.unannotated_drivers(case("flow_sta_short_list.rpt"))


# Power in mW from the typical report, whose columns must add up
def test_total_power():
    assert flow_reports.total_power_mw(case("flow_power_typical.rpt")) == pytest.approx(2.2018, abs=1e-4)


@pytest.mark.parametrize("report", [
    "flow_power_no_total.rpt",
    "flow_power_columns.rpt",
    "flow_power_garbled.rpt",
    "flow_sta_met.rpt",
])
def test_total_power_fail(report):
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(case(report))


# The script stops with no figure when the flow is not there
def test_script_without_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_flow.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
