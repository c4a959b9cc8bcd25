"""Ramtick long model records: DNL and INL, spectra, ENOB over the corners"""

import argparse
import os
import subprocess
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

from code_records import InputError  # noqa: E402
import model_figures  # noqa: E402
from model_parameters import ParameterError, read_parameters  # noqa: E402
from run_model import SINE_AMPLITUDE_MV, SOURCES, wait_all  # noqa: E402
from tdc_zero import read_zero_phases  # noqa: E402

PARAMETERS = "build/signoff/ramtick/spec/model/{corner}/model_parameters.txt"
CORNERS = ["ss_cold", "ss_hot", "tt", "ff_cold", "ff_hot", "ss_cold_cap_bcs"]

# Code density over a ramp a little beyond full scale, about 0.05 mV a conversion
DENSITY_CONVERSIONS = 8192
DENSITY_AMPLITUDE_MV = 210.0

# Coherent sines of 4096 conversions, prime cycle counts
SPECTRUM_CONVERSIONS = 4096
SPECTRUM_CYCLES = [41, 409, 1021, 2039]
SEED = 21


def compile_model(folder):
    program = os.path.join(folder, "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program] + SOURCES, cwd=ROOT, check=True)
    return program


def convert(program, parameters, records, extra):
    command = ["vvp", "-n", program, f"+parameters={parameters}", f"+records={records}",
               f"+zero_phases={read_zero_phases()}", f"+seed={SEED}"] + extra
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL)


def spectrum_db(codes, cycles):
    """Power of every bin against the fundamental (dBc), coherent, no window."""
    samples = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    power = numpy.maximum(power, power[cycles] * 1e-15)
    return 10.0 * numpy.log10(power / power[cycles])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--corner", default="ss_cold", help="corner of the density and spectrum records")
    parser.add_argument("--parameters", default=PARAMETERS,
                        help="parameter file of each corner, with {corner} in its path")
    arguments = parser.parse_args()
    folder = os.path.join(ROOT, arguments.out)
    os.makedirs(folder, exist_ok=True)

    try:
        available = {corner: os.path.join(ROOT, arguments.parameters.format(corner=corner)) for corner in CORNERS}
        missing = [corner for corner, path in available.items() if not os.path.exists(path)]
        if missing:
            raise InputError(f"no model parameters for {', '.join(missing)}: run the model bench at "
                             "every corner first (signoff run signoff/ramtick.toml)")
        program = compile_model(folder)
        parameters = available[arguments.corner]

        # Start every run at once, two at a time
        jobs = []
        density = os.path.join(folder, f"density_{arguments.corner}.txt")
        jobs.append(("density", [density, parameters, ["+shape=ramp", f"+conversions={DENSITY_CONVERSIONS}",
                                                        f"+amplitude_mv={DENSITY_AMPLITUDE_MV}"]]))
        for cycles in SPECTRUM_CYCLES:
            path = os.path.join(folder, f"sine_{arguments.corner}_{cycles}.txt")
            jobs.append((f"sine {cycles}", [path, parameters, ["+shape=sine", f"+conversions={SPECTRUM_CONVERSIONS}",
                                                                f"+cycles={cycles}",
                                                                f"+amplitude_mv={SINE_AMPLITUDE_MV:.4f}"]]))
        for corner in CORNERS:
            path = os.path.join(folder, f"enob_{corner}.txt")
            jobs.append((f"enob {corner}", [path, available[corner], ["+shape=sine", "+conversions=1024",
                                                                      "+cycles=509",
                                                                      f"+amplitude_mv={SINE_AMPLITUDE_MV:.4f}"]]))
        for start in range(0, len(jobs), 2):
            batch = jobs[start:start + 2]
            print(f"records: running {', '.join(name for name, _ in batch)}", file=sys.stderr)
            wait_all([(name, convert(program, job[1], job[0], job[2])) for name, job in batch])

        # Summarize
        lines = ["# Ramtick model records (model view), from the parameter files "
                 + arguments.parameters, ""]
        inner, dnl, inl = model_figures.code_density(model_figures.read_conversions(density))
        lines.append(f"density {arguments.corner}: {len(inner)} inner codes, DNL {dnl.min():+.3f} to "
                     f"{dnl.max():+.3f} LSB, INL {inl.min():+.3f} to {inl.max():+.3f} LSB")
        with open(os.path.join(folder, f"dnl_inl_{arguments.corner}.txt"), "w") as table:
            table.write("# code dnl_lsb inl_lsb (model)\n")
            for code, d, i in zip(inner, dnl, inl):
                table.write(f"{code} {d:.4f} {i:.4f}\n")
        for cycles in SPECTRUM_CYCLES:
            codes = [c for _, c, _ in model_figures.read_conversions(
                os.path.join(folder, f"sine_{arguments.corner}_{cycles}.txt"))]
            sinad = model_figures.sinad_db(codes, cycles)
            frequency = 100.0 * cycles / SPECTRUM_CONVERSIONS
            lines.append(f"spectrum {arguments.corner} {frequency:.2f} MHz: SINAD {sinad:.2f} dB, "
                         f"ENOB {model_figures.enob_bits(sinad):.3f} bits")
        for corner in CORNERS:
            _, settings, _ = read_parameters(available[corner])
            codes = [c for _, c, _ in model_figures.read_conversions(os.path.join(folder, f"enob_{corner}.txt"))]
            sinad = model_figures.sinad_db(codes, 509)
            lines.append(f"enob {corner} {settings['vdd_v']:.2f} V {settings['temp_c']:.0f} C: "
                         f"{model_figures.enob_bits(sinad):.3f} bits at 49.71 MHz")
    except (OSError, InputError, ParameterError, subprocess.CalledProcessError) as failure:
        print(f"records: {failure}", file=sys.stderr)
        return 1

    summary = os.path.join(folder, "summary.txt")
    with open(summary, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"records: summary in {summary}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
