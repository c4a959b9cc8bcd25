#!/usr/bin/env python3
"""Ramtick routed logic against the RTL, both around the real-number model in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "ramtick_logic" / "base" / "6_final.v"
PARAMETERS = ROOT / "tests" / "cases" / "logic_power_tt.txt"
MODEL = ["model/ramtick_analog.sv", "model/ramtick_model.sv", "tests/logic/ramtick_gate_tb.sv"]
VCD_SCOPE = "ramtick_gate_tb/dut/logic_core"

# Inputs held at zero, a coherent near-Nyquist sine at -0.5 dBFS of the 200 mV full scale
# (509 cycles in 1024 conversions, 49.71 MHz at 100 MS/s), and one input beyond the ramp's reach
CONVERSIONS = 1024
SINE = ["+cycles=509", f"+amplitude_mv={200.0 * 10.0 ** (-0.5 / 20.0):.4f}"]
SHAPES = {"zero": [], "sine": SINE, "beyond": []}
CLOCKS = {"clk": "clk_rises", "done": "done_rises", "tap0": "tap0_rises", "tap4": "tap4_rises"}
RATE_KEYS = ("record_ps",) + tuple(CLOCKS.values())
RECORD_LINE = re.compile(r"(\d+) (-?\d+) ([01]) ([01])")


class GateError(Exception):
    pass


def progress(message):
    print(f"gate_sim: {message}", file=sys.stderr, flush=True)


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise GateError(f"missing the kit's cell model {model}")
    return [str(model) for model in models]


def compile_bench(view, folder):
    """Compile the bench around the RTL or the routed netlist."""
    if view == "rtl":
        logic = [str(ROOT / "rtl" / "ramtick_logic.sv")]
    else:
        if not NETLIST.is_file():
            raise GateError(f"missing the routed netlist {NETLIST}, run make flow")
        logic = cell_models() + [str(NETLIST)]
    program = folder / f"{view}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program)] + logic + [str(ROOT / name) for name in MODEL]
    progress(f"compiling the {view} bench")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{view}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GateError(f"iverilog failed on the {view} bench, see {folder / f'{view}_compile.log'}")
    return program


def start_run(program, view, shape, folder, parameters, dump):
    """Start one run; the gate runs dump their VCD and clock counts."""
    command = ["vvp", "-n", str(program), f"+parameters={parameters}",
               f"+records={folder / f'{view}_{shape}.txt'}", f"+shape={shape}",
               f"+conversions={CONVERSIONS}"] + SHAPES[shape]
    if dump:
        command += [f"+vcd={folder / f'{view}_{shape}.vcd'}", f"+rates={folder / f'{view}_{shape}.rates'}"]
    log = open(folder / f"{view}_{shape}.log", "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log


def read_records(text):
    """Conversions as (index, code, over, valid), in order from 0."""
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = RECORD_LINE.fullmatch(line.strip())
        if not match or int(match.group(1)) != len(records):
            raise GateError(f"records line {number}: '{line.strip()}' is not the next conversion")
        records.append(tuple(int(value) for value in match.groups()))
    if not records:
        raise GateError("the records hold no conversion")
    return records


def differences(rtl, gate):
    """Conversions whose code, over or valid differ between the two views."""
    if len(rtl) != len(gate):
        raise GateError(f"the RTL gave {len(rtl)} conversions, the routed netlist {len(gate)}")
    return [(first, second) for first, second in zip(rtl, gate) if first != second]


def read_rates(text):
    """The record's length in ps and its clock edge counts, each given exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in RATE_KEYS:
            raise GateError(f"rates line {number}: '{line.strip()}' is not a count")
        if fields[0] in found:
            raise GateError(f"rates line {number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise GateError(f"rates line {number}: '{fields[1]}' is not a number")
        if value < 0 or (fields[0] != "record_ps" and value != int(value)):
            raise GateError(f"rates line {number}: {fields[0]} '{fields[1]}' is not a count")
        found[fields[0]] = value
    missing = [key for key in RATE_KEYS if key not in found]
    if missing:
        raise GateError(f"the rates lack {', '.join(missing)}")
    if found["record_ps"] <= 0:
        raise GateError("the record has no length")
    return found


def clock_periods(rates):
    """Mean period in ns of each clock over the record, 0 for a clock that never rose."""
    record_ns = rates["record_ps"] * 1e-3
    return {name: (record_ns / rates[key] if rates[key] else 0.0) for name, key in CLOCKS.items()}


def simulate(folder, parameters=PARAMETERS, jobs=3):
    """Run both views at every input; return the differences and rates for each input."""
    folder.mkdir(parents=True, exist_ok=True)
    programs = {view: compile_bench(view, folder) for view in ("rtl", "gate")}
    runs = [(view, shape) for shape in SHAPES for view in ("gate", "rtl")]
    active = []
    failed = []
    while runs or active:
        while runs and len(active) < jobs:
            view, shape = runs.pop(0)
            progress(f"running {CONVERSIONS} conversions of the {view} view, input {shape}")
            process, log = start_run(programs[view], view, shape, folder, parameters, view == "gate")
            active.append((view, shape, process, log))
        view, shape, process, log = active.pop(0)
        if process.wait() != 0:
            failed.append(f"{view} {shape}")
        log.close()
    if failed:
        raise GateError(f"runs failed: {', '.join(failed)}, see the logs in {folder}")

    results = {}
    for shape in SHAPES:
        rtl = read_records((folder / f"rtl_{shape}.txt").read_text())
        gate = read_records((folder / f"gate_{shape}.txt").read_text())
        rates = read_rates((folder / f"gate_{shape}.rates").read_text())
        results[shape] = (differences(rtl, gate), rates)
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    options = parser.parse_args(arguments)
    try:
        results = simulate(Path(options.out).resolve())
    except (OSError, GateError) as error:
        print(f"gate_sim: failed: {error}", file=sys.stderr)
        return 1
    total = 0
    for shape, (found, rates) in results.items():
        total += len(found)
        periods = ", ".join(f"{name} {period:.3f} ns" for name, period in clock_periods(rates).items())
        progress(f"input {shape}: {len(found)} differences in {CONVERSIONS} conversions; mean periods {periods}")
        for rtl, gate in found[:5]:
            progress(f"  conversion {rtl[0]}: RTL code {rtl[1]} over {rtl[2]} valid {rtl[3]}, "
                     f"routed code {gate[1]} over {gate[2]} valid {gate[3]}")
    print(f"gate_differences = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
