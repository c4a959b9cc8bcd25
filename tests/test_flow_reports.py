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
import gate_sim  # noqa: E402
import liberty_power  # noqa: E402
from flow_reports import ReportError  # noqa: E402
from gate_sim import GateError  # noqa: E402
from liberty_power import LibertyError  # noqa: E402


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


# How far the latest done read high lies inside the constraints' bound, either side of it
@pytest.mark.parametrize("report, margin", [
    ("flow_sta_done_sample.rpt", 0.1323),
    ("flow_sta_done_sample_late.rpt", -0.0625),
])
def test_done_sample_margin(report, margin):
    assert flow_reports.done_sample_margin(case(report)) == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("report", [
    "flow_sta_done_sample_garbled.rpt",
    "flow_sta_met.rpt",
])
def test_done_sample_margin_fail(report):
    with pytest.raises(ReportError):
        flow_reports.done_sample_margin(case(report))


# Power by instance group from the simulated sine, which must add up to the total
def test_group_powers():
    text = case("logic_power_sine.rpt")
    groups = flow_reports.group_powers_mw(text)
    assert list(groups) == ["clk_tree", "done_tree", "lap_counters", "done_flops", "clk_flops",
                            "combinational"]
    assert groups["done_tree"] == pytest.approx(0.040272, abs=1e-6)
    assert groups["clk_flops"] == pytest.approx(0.089654, abs=1e-6)
    assert sum(groups.values()) == pytest.approx(flow_reports.total_power_mw(text), rel=1e-4)


@pytest.mark.parametrize("report", [
    "logic_power_garbled.rpt",
    "logic_power_no_groups.rpt",
])
def test_group_powers_fail(report):
    with pytest.raises(ReportError):
        flow_reports.group_powers_mw(case(report))


# Clock edge counts of a record and the mean periods made from them
def test_clock_periods():
    rates = gate_sim.read_rates(case("logic_power_rates.txt"))
    assert rates["done_rises"] == 1000
    periods = gate_sim.clock_periods(rates)
    assert periods["clk"] == pytest.approx(10.0, rel=1e-6)
    assert periods["done"] == pytest.approx(10.24, rel=1e-6)
    assert periods["tap0"] == pytest.approx(5.9397, rel=1e-4)
    assert periods["tap4"] == 0.0


@pytest.mark.parametrize("rates", [
    "logic_power_rates_garbled.txt",
    "logic_power_rates_missing.txt",
    "logic_power_records_rtl.txt",
])
def test_read_rates_fail(rates):
    with pytest.raises(GateError):
        gate_sim.read_rates(case(rates))


# A difference in one code is found, in either order
def test_record_differences():
    rtl = gate_sim.read_records(case("logic_power_records_rtl.txt"))
    gate = gate_sim.read_records(case("logic_power_records_gate.txt"))
    assert rtl[2] == (2, -128, 1, 1)
    assert gate_sim.differences(rtl, gate) == [((3, 12, 0, 1), (3, -4, 0, 1))]
    assert gate_sim.differences(gate, rtl) == [((3, -4, 0, 1), (3, 12, 0, 1))]
    assert gate_sim.differences(rtl, rtl) == []
    with pytest.raises(GateError):
        gate_sim.differences(rtl, gate[:3])


@pytest.mark.parametrize("records", [
    "logic_power_records_garbled.txt",
    "logic_power_rates.txt",
    "flow_drc_clean.rpt",
])
def test_read_records_fail(records):
    with pytest.raises(GateError):
        gate_sim.read_records(case(records))


# Only an input pin's unconditional group beside conditional ones is left out
def test_drop_unconditional_input_power():
    text, removed = liberty_power.drop_unconditional_input_power(case("logic_power_flop.lib"))
    assert removed == 1
    assert '"0.020"' not in text
    assert text.count("internal_power") == 4
    for kept in ('"0.021"', '"0.010"', '"0.03"', '"0.002"'):
        assert kept in text
    again, removed = liberty_power.drop_unconditional_input_power(text)
    assert (again, removed) == (text, 0)


@pytest.mark.parametrize("liberty", [
    "logic_power_flop_garbled.lib",
    "logic_power_no_cell.lib",
])
def test_drop_unconditional_input_power_fail(liberty):
    with pytest.raises(LibertyError):
        liberty_power.drop_unconditional_input_power(case(liberty))


# The script stops with no figure when the flow is not there
def test_script_without_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_flow.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
