"""Ramtick model bench: block runs on transistors, then the model in Icarus"""

import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

from code_records import InputError  # noqa: E402
import model_figures  # noqa: E402
from model_parameters import ParameterError, read_parameters  # noqa: E402
from tdc_zero import read_zero_phases  # noqa: E402

SOURCES = ["rtl/ramtick_logic.sv", "model/ramtick_analog.sv", "model/ramtick_model.sv",
           "model/model_run_tb.sv"]

# Coherent near-Nyquist sine at -0.5 dBFS of the 200 mV full scale
SINE_CONVERSIONS = 1024
SINE_CYCLES = 509
SINE_AMPLITUDE_MV = 200.0 * 10.0 ** (-0.5 / 20.0)
SINE_SEED = 11

# Slow ramp across the full scale, about 0.2 mV a conversion
RAMP_CONVERSIONS = 2048
RAMP_SEED = 12


def read_settings(path, keys):
    """Numbers from 'key value' lines; every key must be there exactly once."""
    found = {}
    with open(path) as lines:
        for line_number, line in enumerate(lines, 1):
            fields = line.split()
            if len(fields) == 2 and fields[0] in keys:
                if fields[0] in found:
                    raise InputError(f"{path} line {line_number}: {fields[0]} given twice")
                try:
                    value = float(fields[1])
                except ValueError:
                    raise InputError(f"{path} line {line_number}: {fields[0]} '{fields[1]}' is not a number")
                if not math.isfinite(value):
                    raise InputError(f"{path} line {line_number}: {fields[0]} is not finite")
                found[fields[0]] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    return found


def run(command, log_path):
    print(f"model: {' '.join(command[:3])} ...", file=sys.stderr)
    with open(log_path, "w") as log:
        return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def wait_all(processes):
    failed = []
    for name, process in processes:
        if process.wait() != 0:
            failed.append(name)
    if failed:
        raise InputError(f"{', '.join(failed)} failed")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        # Simulate the blocks at this corner
        blocks = run([sys.executable, os.path.join(HERE, "block_runs.py")],
                     os.path.join(folder, "block_runs.log"))
        wait_all([("block runs", blocks)])
        parameters = os.path.join(folder, "model_parameters.txt")
        _, settings, _ = read_parameters(parameters)
        reference = read_settings(os.path.join(folder, "reference.txt"), ["gain_ps_per_mv"])

        # Compile the model with the logic that the circuit uses
        program = os.path.join(folder, "model.vvp")
        compiler = run(["iverilog", "-g2012", "-Wall", "-o", program] + SOURCES,
                       os.path.join(folder, "compile.log"))
        wait_all([("iverilog", compiler)])

        # Convert the sine and the ramp at once
        zero_phases = read_zero_phases()
        common = ["vvp", "-n", program, f"+parameters={parameters}", f"+zero_phases={zero_phases}"]
        sine_records = os.path.join(folder, "model_sine.txt")
        ramp_records = os.path.join(folder, "model_ramp.txt")
        sine = run(common + [f"+records={sine_records}", "+shape=sine",
                             f"+conversions={SINE_CONVERSIONS}", f"+cycles={SINE_CYCLES}",
                             f"+amplitude_mv={SINE_AMPLITUDE_MV:.4f}", f"+seed={SINE_SEED}"],
                   os.path.join(folder, "model_sine.log"))
        ramp = run(common + [f"+records={ramp_records}", "+shape=ramp",
                             f"+conversions={RAMP_CONVERSIONS}", f"+seed={RAMP_SEED}"],
                   os.path.join(folder, "model_ramp.log"))
        wait_all([("sine run", sine), ("ramp run", ramp)])

        # Spectrum of the sine
        sine_conversions = model_figures.read_conversions(sine_records)
        if len(sine_conversions) != SINE_CONVERSIONS:
            raise InputError(f"{len(sine_conversions)} valid sine conversions, expected {SINE_CONVERSIONS}")
        sinad = model_figures.sinad_db([code for _, code, _ in sine_conversions], SINE_CYCLES)

        # Time gain from the ramp's transitions
        ramp_conversions = model_figures.read_conversions(ramp_records)
        points = model_figures.transitions([c for c in ramp_conversions if not c[2]])
        model_gain = model_figures.gain_from_transitions(points, settings["stage_ps"])
        error = model_figures.gain_error_pct(model_gain, reference["gain_ps_per_mv"])
    except (OSError, InputError, ParameterError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    overs = sum(over for _, _, over in sine_conversions)
    noise = math.hypot(settings["noise_p_mv"], settings["noise_n_mv"])
    print(f"model: {overs} sine conversions flagged over", file=sys.stderr)
    print(f"model: input-referred noise {noise:.3f} mV rms, an estimate from .noise", file=sys.stderr)
    print(f"sinad_db = {sinad:.3f}")
    print(f"enob_bits = {model_figures.enob_bits(sinad):.4f}")
    print(f"model_gain_ps_per_mv = {model_gain:.4f}")
    print(f"reference_gain_ps_per_mv = {reference['gain_ps_per_mv']:.4f}")
    print(f"gain_error_pct = {error:.3f}")
    print(f"noise_estimate_mv = {noise:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
