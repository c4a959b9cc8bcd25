"""Ramtick model figures from code records"""
# Records: one conversion a line, differential input (mV), code, over, valid.

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "post"))
from code_records import InputError, read_records  # noqa: E402

# Codes 0 and -1 carry the TDC's residual zero, so the gain fit leaves out
# every transition that touches them.
ZERO_CODES = (-1, 0)


def read_conversions(path):
    """Valid conversions as (input_mv, code, over)."""
    records = read_records(path, ["input"], ["over", "valid"])
    conversions = [(volts, code, over) for volts, code, over, valid in records if valid]
    if not conversions:
        raise InputError(f"{path}: no valid conversion")
    return conversions


def sinad_db(codes, cycles):
    """SINAD of a coherent sine of cycles periods over the record, no window."""
    samples = numpy.asarray(codes, dtype=float)
    count = len(samples)
    if count < 64:
        raise InputError(f"{count} conversions are too few for a spectrum")
    if not 0 < cycles < count / 2:
        raise InputError(f"{cycles} cycles do not lie below Nyquist for {count} conversions")
    if math.gcd(int(cycles), count) != 1:
        raise InputError(f"{cycles} cycles over {count} conversions are not coherent")
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise InputError("the record holds no signal at the sine's bin")
    if rest <= 0:
        raise InputError("the record holds no noise or distortion, which a quantizer cannot give")
    return 10.0 * math.log10(signal / rest)


def enob_bits(sinad):
    return (sinad - 1.76) / 6.02


def transitions(conversions):
    """Input (mV) of each transition c -> c + 1 of a rising ramp, by code density.

    Each transition lies where the count of conversions at or below c ends, so
    noise that dithers codes near a transition moves it by its mean only.
    """
    ordered = sorted(conversions, key=lambda conversion: conversion[0])
    inputs = [conversion[0] for conversion in ordered]
    codes = [conversion[1] for conversion in ordered]
    if any(over for _, _, over in ordered):
        raise InputError("the ramp has conversions flagged over")
    if inputs[-1] <= inputs[0]:
        raise InputError("the ramp does not move")
    half = len(codes) // 2
    if sum(codes[half:]) * half <= sum(codes[:half]) * (len(codes) - half):
        raise InputError("codes fall as the input rises")
    lowest, highest = min(codes), max(codes)
    result = {}
    for code in range(lowest, highest):
        below = sum(1 for value in codes if value <= code)
        if below == 0 or below == len(codes):
            continue
        result[code] = 0.5 * (inputs[below - 1] + inputs[below])
    return result


def gain_from_transitions(points, stage_ps):
    """Time gain (ps/mV) from transitions away from codes 0 and -1.

    Each side gets its own intercept and both share one slope, so the TDC's
    residual zero, which shifts the two sides in opposite directions, does
    not bias the step.
    """
    rows = []
    values = []
    for code, volts in sorted(points.items()):
        if code in ZERO_CODES or code + 1 in ZERO_CODES:
            continue
        positive = 1.0 if code >= 0 else 0.0
        rows.append([code + 1.0, positive, 1.0 - positive])
        values.append(volts)
    sides = [row[1] for row in rows]
    if sides.count(1.0) < 2 or sides.count(0.0) < 2:
        raise InputError("the ramp gives fewer than two transitions on a side beyond codes 0 and -1")
    solution, *_ = numpy.linalg.lstsq(numpy.asarray(rows), numpy.asarray(values), rcond=None)
    step_mv = solution[0]
    if step_mv <= 0:
        raise InputError("codes fall as the input rises")
    return stage_ps / step_mv


def gain_error_pct(model_gain, reference_gain):
    if reference_gain <= 0:
        raise InputError(f"reference gain {reference_gain} is not positive")
    return abs(model_gain / reference_gain - 1.0) * 100.0


def code_density(conversions):
    """DNL of every inner code, and INL at its upper transition (LSB), from a uniform ramp.

    The counts are normalized to their mean, so the INL starts and ends at zero
    and is an end-point figure.
    """
    codes = [code for _, code, over in conversions if not over]
    if not codes:
        raise InputError("no conversion inside the range")
    lowest, highest = min(codes), max(codes)
    inner = list(range(lowest + 1, highest))
    if len(inner) < 2:
        raise InputError("fewer than two inner codes")
    counts = numpy.array([codes.count(code) for code in inner], dtype=float)
    dnl = counts / counts.mean() - 1.0
    inl = numpy.cumsum(dnl)
    return inner, dnl, inl
