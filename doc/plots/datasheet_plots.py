"""Ramtick datasheet curves from run outputs"""

import argparse
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import model_figures  # noqa: E402
from code_records import InputError, read_records  # noqa: E402
from records import spectrum_db  # noqa: E402
from run_model import SINE_CYCLES  # noqa: E402

SPEC = "build/signoff/ramtick/spec"
SIZE = (6.0, 3.4)


def save(figure, name, out):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}", file=sys.stderr)


def ramp_codes(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ["ss_cold", "tt", "ff_hot"]:
        path = os.path.join(spec, "adc_ramp", corner, "adc_ramp_codes.txt")
        records = read_records(path, ["input"], ["over", "valid"])
        usable = [(volts * 1e3, code) for volts, code, over, valid in records if valid and not over]
        axes.step([v for v, _ in usable], [c for _, c in usable], where="post", label=corner)
    axes.set_xlabel("vinp - vinn (mV)")
    axes.set_ylabel("code")
    axes.set_title("Code against a slow ramp, extracted pair, schematic TDC")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "ramp_codes.png", out)


def core_delays(spec, out):
    figure, (delay_axes, error_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in ["ss_cold", "tt", "ff_hot"]:
        path = os.path.join(spec, "vcdu_gain", corner, "vcdu_core_delay.csv")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise InputError(f"{path} holds no delays")
        for core, style in [("p", "-"), ("n", "--")]:
            points = sorted((float(row["vin_v"]) * 1e3, float(row["delay_ps"])) for row in rows if row["core"] == core)
            volts = numpy.array([v for v, _ in points])
            delays = numpy.array([d for _, d in points]) / 1e3
            delay_axes.plot(volts, delays, style, label=f"{corner} core {core}")
            slope, intercept = numpy.polyfit(volts, delays, 1)
            span = delays.max() - delays.min()
            error_axes.plot(volts, 100.0 * (delays - (slope * volts + intercept)) / span, style,
                            label=f"{corner} {core}")
    delay_axes.set_xlabel("core input (mV)")
    delay_axes.set_ylabel("delay from clock (ns)")
    delay_axes.grid(alpha=0.3)
    delay_axes.legend(fontsize=7)
    error_axes.set_xlabel("core input (mV)")
    error_axes.set_ylabel("error from a line (% of span)")
    error_axes.grid(alpha=0.3)
    figure.suptitle("Each core's delay, extracted pair", fontsize=10)
    save(figure, "core_delay.png", out)


def model_spectrum(spec, out):
    path = os.path.join(spec, "model", "ss_cold", "model_sine.txt")
    codes = [code for _, code, _ in model_figures.read_conversions(path)]
    levels = spectrum_db(codes, SINE_CYCLES)
    frequencies = numpy.arange(len(levels)) * 100.0 / len(codes)
    sinad = model_figures.sinad_db(codes, SINE_CYCLES)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequencies[1:], levels[1:], linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-100, 5)
    axes.set_title(f"Model at ss_cold, {frequencies[SINE_CYCLES]:.2f} MHz, -0.5 dBFS, "
                   f"ENOB {model_figures.enob_bits(sinad):.2f} bits", fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, "model_spectrum.png", out)


def model_linearity(records, out):
    path = os.path.join(records, "dnl_inl_ss_cold.txt")
    rows = numpy.loadtxt(path, comments="#")
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise InputError(f"{path}: expected three columns")
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    dnl_axes.bar(rows[:, 0], rows[:, 1], width=0.8)
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.grid(alpha=0.3)
    inl_axes.plot(rows[:, 0], rows[:, 2], marker=".")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.grid(alpha=0.3)
    dnl_axes.set_title("Model at ss_cold, code density over a slow ramp", fontsize=10)
    save(figure, "model_dnl_inl.png", out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=os.path.join(ROOT, SPEC), help="run folders of signoff run")
    parser.add_argument("--records", default=os.path.join(ROOT, "build", "model_records"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    try:
        ramp_codes(arguments.spec, arguments.out)
        core_delays(arguments.spec, arguments.out)
        model_spectrum(arguments.spec, arguments.out)
        model_linearity(arguments.records, arguments.out)
    except (OSError, InputError, ValueError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
