#!/usr/bin/env python3
# Amplifier noise test cases

import argparse
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
POLE_HZ = 50e6


def frequencies(per_decade=20, low=1e3, high=100e9):
    decades = round(math.log10(high / low))
    return [low * 10 ** (index / per_decade) for index in range(decades * per_decade + 1)]


def table(column, function, grid=None):
    lines = [f" {'frequency':<15} {column:<15}"]
    for frequency in grid or frequencies():
        lines.append(f" {frequency:.8e}  {function(frequency):.8e} ")
    return "\n".join(lines) + "\n"


def one_pole(frequency):
    return 1 / math.sqrt(1 + (frequency / POLE_HZ) ** 2)


def cases():
    negative = table("onoise_spectrum", lambda f: 100e-9).splitlines()
    negative[40] = negative[40].replace(" 1.00000000e-07", "-1.00000000e-07")
    unknown = table("onoise_spectrum", lambda f: 100e-9).splitlines()
    unknown[40] = unknown[40].replace("1.00000000e-07", "nan")
    return {
        # 100 nV/sqrt(Hz) flat at the output
        "noise_white.dat": table("onoise_spectrum", lambda f: 100e-9),
        # 1 uV/sqrt(Hz) at 1 Hz, falling as 1/f in power
        "noise_flicker.dat": table("onoise_spectrum", lambda f: math.sqrt(1e-12 / f)),
        # 10 nV/sqrt(Hz) at the input through a gain of 20 with one pole
        "noise_pole.dat": table("onoise_spectrum", lambda f: 20 * 10e-9 * one_pole(f)),
        "gain_flat_10.dat": table("gain", lambda f: 10.0),
        "gain_flat_2.dat": table("gain", lambda f: 2.0),
        "gain_pole.dat": table("gain", lambda f: 20 * one_pole(f)),
        "noise_negative.dat": "\n".join(negative) + "\n",
        "noise_unknown.dat": "\n".join(unknown) + "\n",
        "noise_short_band.dat": table("onoise_spectrum", lambda f: 100e-9,
                                      frequencies(high=10e9)),
        "gain_coarse.dat": table("gain", lambda f: 10.0, frequencies(per_decade=10)),
    }


def main():
    parser = argparse.ArgumentParser(
        description="write the noise_*.dat and gain_*.dat cases as the amplifier_noise deck's "
                    "wrdata would, 20 points a decade from 1 kHz to 100 GHz")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the cases")
    arguments = parser.parse_args()
    for name, text in cases().items():
        print(f"writing {name}")
        (arguments.out / name).write_text(text)


if __name__ == "__main__":
    main()
