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
from flow_reports import ReportError, route_violations, total_power_mw  # noqa: E402
from flow_reports import unannotated_drivers, worst_slacks  # noqa: E402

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


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ('{flow_home}') holds no OpenROAD flow Makefile")
    for tool in ("make", "yosys", "openroad"):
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

    # Estimate the power at the typical Liberty
    report = WORK / "power_typical.rpt"
    progress(f"power estimate at the typical Liberty, report {report.name}")
    session = dict(environment, **design, RAMTICK_CORNER="slow",
                   RAMTICK_LIBERTY=str(platform / LIBERTY["typical"]))
    run(["openroad", "-no_init", "-exit", str(FLOW / "power.tcl")], report, session)
    power = total_power_mw(read(report))
    progress(f"power estimate {power:.3f} mW")

    progress(f"done in {time.monotonic() - started:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slacks['slow'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slacks['slow'][1]:.4f}")
    print(f"setup_slack_fast_ns = {slacks['fast'][0]:.4f}")
    print(f"hold_slack_fast_ns = {slacks['fast'][1]:.4f}")
    print(f"logic_power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError, OSError, ValueError) as error:
        print(f"logic_flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
