"""Ramtick amplifier noise estimate"""

import math
import os

INPUTS_V = (0.16, 0.25, 0.34)
# The lower end is the bin spacing of a record of 100,000 conversions, below which flicker noise
# is a slow offset drift rather than noise in a spectrum. The upper end lies far above the pole of
# the amplifier output (near 50 MHz at ss_cold), so the whole output noise is counted. Sampling
# folds all of it into the Nyquist band.
BAND_LOW_HZ = 1e3
BAND_HIGH_HZ = 100e9
GRID_TOLERANCE = 1e-6


class NoiseError(Exception):
    pass


def read_spectrum(path, column):
    """Frequencies and one column of an ngspice wrdata file with vector names."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["frequency", column]:
        raise NoiseError(f"{path}: header is not 'frequency {column}'")
    frequencies, values = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: expected 2 columns")
        try:
            frequency, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number")
        if not (math.isfinite(frequency) and math.isfinite(value)):
            raise NoiseError(f"{path}:{number}: not finite")
        frequencies.append(frequency)
        values.append(value)
    if len(frequencies) < 2:
        raise NoiseError(f"{path}: fewer than two frequencies")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise NoiseError(f"{path}: frequency does not rise")
    return frequencies, values


def check_band(frequencies):
    for found, wanted in ((frequencies[0], BAND_LOW_HZ), (frequencies[-1], BAND_HIGH_HZ)):
        if abs(found / wanted - 1) > GRID_TOLERANCE:
            raise NoiseError(f"the sweep ends at {found:g} Hz where the band ends at {wanted:g} Hz")


def band_power(frequencies, density):
    """Integral of density squared over the band, V2 for a density in V/sqrt(Hz).

    The sweep is logarithmic, so the trapezoids are taken in ln f on density^2 * f, which is exact
    for flicker noise.
    """
    check_band(frequencies)
    if any(value < 0 for value in density):
        raise NoiseError("negative noise density")
    total = 0.0
    for index in range(1, len(frequencies)):
        width = math.log(frequencies[index] / frequencies[index - 1])
        total += 0.5 * width * (density[index] ** 2 * frequencies[index]
                                + density[index - 1] ** 2 * frequencies[index - 1])
    return total


def input_referred_mv(noise_path, gain_path):
    """sqrt(integrated output noise) / |low-frequency gain|, in mV, and the gain."""
    frequencies, density = read_spectrum(noise_path, "onoise_spectrum")
    check_band(frequencies)
    gain_frequencies, gain = read_spectrum(gain_path, "gain")
    if len(gain_frequencies) != len(frequencies) or any(
            abs(a / b - 1) > GRID_TOLERANCE for a, b in zip(frequencies, gain_frequencies)):
        raise NoiseError(f"{noise_path} and {gain_path} are not on one frequency grid")
    low_gain = abs(gain[0])
    if low_gain == 0:
        raise NoiseError(f"{gain_path}: zero gain at {gain_frequencies[0]:g} Hz")
    return 1e3 * math.sqrt(band_power(frequencies, density)) / low_gain, low_gain


def rms(values):
    if not values:
        raise NoiseError("no values")
    return math.sqrt(sum(value * value for value in values) / len(values))


def noise_estimate(folder):
    """Input-referred rms at each input, and the rms of the three, all in mV."""
    each = {}
    for level in INPUTS_V:
        name = f"{level:.2f}"
        each[level] = input_referred_mv(os.path.join(folder, f"amplifier_noise_{name}.dat"),
                                        os.path.join(folder, f"amplifier_gain_{name}.dat"))
    return each, rms([value for value, _ in each.values()])
