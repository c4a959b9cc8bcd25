#!/usr/bin/env python3
# Ramtick logic flow

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
DESIGN = "ihp-sg13g2/ramtick_logic/base"

sys.path.insert(0, str(FLOW))
from flow_reports import ReportError, done_sample_margin, route_violations  # noqa: E402
from flow_reports import group_powers_mw, total_power_mw, unannotated_drivers, worst_slacks  # noqa: E402
from gate_sim import GateError, VCD_SCOPE, clock_periods, simulate  # noqa: E402
from liberty_power import LibertyError, drop_unconditional_input_power  # noqa: E402

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# Only the unread taps and the clock tree's dummy loads drive no wire
UNWIRED_DRIVERS = re.compile(r"tap\[(8|9|1[0-5])\]|clkload\d+/[XY]")


class FlowError(Exception):
    pass


def progress(message):
    print(f"logic_flow: {message}", file=sys.stderr, flush=True)


def run(command, log, environment):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} stopped with status {result.returncode}, see {log}")


def require(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read(path):
    return require(path).read_text()


def power_session(environment, design, liberty, gate, shape, rates):
    periods = " ".join(f"{name} {period:.6f}" for name, period in clock_periods(rates).items())
    return dict(environment, **design, RAMTICK_CORNER="slow", RAMTICK_LIBERTY=str(liberty),
                RAMTICK_VCD=str(gate / f"gate_{shape}.vcd"), RAMTICK_VCD_SCOPE=VCD_SCOPE,
                RAMTICK_CLOCK_PERIODS=periods)


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ('{flow_home}') holds no OpenROAD flow Makefile")
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")

    # Start from an empty folder, so that no stage is taken from an earlier run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")

    # Run the stock flow to the routed design
    progress(f"running the stock flow in {WORK}, log flow.log")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk"],
        WORK / "flow.log", environment)
    results = WORK / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef"):
        require(results / name)

    # Count what detailed routing left
    violations = route_violations(read(WORK / "reports" / DESIGN / "5_route_drc.rpt"),
                                  read(WORK / "logs" / DESIGN / "5_2_route.json"))
    progress(f"detailed route left {violations} violations")

    # Time the routed design at each Liberty corner in a session of its own
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    design = {
        "RAMTICK_ODB": str(results / "6_final.odb"),
        "RAMTICK_SPEF": str(results / "6_final.spef"),
        "RAMTICK_SDC": str(FLOW / "ramtick_logic.sdc"),
    }
    slacks = {}
    for corner in ("slow", "fast"):
        report = WORK / f"sta_{corner}.rpt"
        progress(f"timing at the {corner} Liberty, report {report.name}")
        session = dict(environment, **design, RAMTICK_CORNER=corner,
                       RAMTICK_LIBERTY=str(platform / LIBERTY[corner]))
        run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], report, session)
        text = read(report)
        unwired = [name for name in unannotated_drivers(text)
                   if not UNWIRED_DRIVERS.fullmatch(name)]
        if unwired:
            raise FlowError(f"{report.name}: {len(unwired)} drivers lack wires, first {unwired[0]}")
        slacks[corner] = worst_slacks(text)
        progress(f"{corner}: setup {slacks[corner][0]:+.4f} ns, hold {slacks[corner][1]:+.4f} ns")
        margin = done_sample_margin(text)
        if margin < 0:
            raise FlowError(f"{report.name}: done is read high {-margin:.4f} ns later than the constraints "
                            "allow for, raise done_sampled")
        for line in text.split("== routed figures", 1)[1].splitlines():
            if line.strip():
                progress(f"{corner}: {line.strip()}")

    # Simulate the routed netlist against the RTL around the model
    gate = WORK / "gate"
    progress(f"simulating the routed netlist and the RTL in {gate}")
    results = simulate(gate)
    for shape, (found, _) in results.items():
        if found:
            raise FlowError(f"the routed netlist differs from the RTL in {len(found)} conversions, input {shape}")

    # Drop the input pins' unconditional power groups from the typical Liberty
    kit_liberty = platform / LIBERTY["typical"]
    liberty = WORK / "typical_conditional.lib"
    text, removed = drop_unconditional_input_power(read(kit_liberty))
    liberty.write_text(text)
    progress(f"{removed} unconditional input power groups left out of {liberty.name}")

    # Take the power at the typical Liberty from each input's activity
    powers = {}
    for shape, (_, rates) in results.items():
        report = WORK / f"power_{shape}.rpt"
        session = power_session(environment, design, liberty, gate, shape, rates)
        run(["openroad", "-no_init", "-exit", str(FLOW / "power.tcl")], report, session)
        text = read(report)
        powers[shape] = total_power_mw(text)
        groups = group_powers_mw(text)
        if abs(sum(groups.values()) - powers[shape]) > 0.01 * powers[shape]:
            raise FlowError(f"{report.name}: the groups add up to {sum(groups.values()):.4f} mW, "
                            f"the total is {powers[shape]:.4f} mW")
        groups = ", ".join(f"{name} {value:.4f}" for name, value in groups.items())
        progress(f"input {shape}: {powers[shape]:.4f} mW ({groups} mW)")

    # Show what the kit's own Liberty would add
    report = WORK / "power_sine_kit_liberty.rpt"
    session = power_session(environment, design, kit_liberty, gate, "sine", results["sine"][1])
    run(["openroad", "-no_init", "-exit", str(FLOW / "power.tcl")], report, session)
    kit_power = total_power_mw(read(report))
    progress(f"input sine with the kit's Liberty: {kit_power:.4f} mW, {kit_power - powers['sine']:.4f} mW "
             "of it counted twice")

    progress(f"done in {time.monotonic() - started:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slacks['slow'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slacks['slow'][1]:.4f}")
    print(f"setup_slack_fast_ns = {slacks['fast'][0]:.4f}")
    print(f"hold_slack_fast_ns = {slacks['fast'][1]:.4f}")
    print(f"logic_power_zero_mw = {powers['zero']:.4f}")
    print(f"logic_power_sine_mw = {powers['sine']:.4f}")
    print(f"logic_power_beyond_mw = {powers['beyond']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError, GateError, LibertyError, OSError, ValueError) as error:
        print(f"logic_flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
