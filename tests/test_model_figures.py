"""Tests of the model's figures from code records"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import model_figures  # noqa: E402
from code_records import InputError  # noqa: E402


def quantized_sine(count, cycles, amplitude):
    return [math.floor(amplitude * math.sin(2 * math.pi * cycles * k / count) + 0.5) for k in range(count)]


def ideal_code(volts, step, rho):
    """Sign and magnitude with codes 0 and -1 each 1 - rho steps wide."""
    magnitude = max(0, math.floor(abs(volts) / step + rho))
    return magnitude if volts >= 0 else -1 - magnitude


def ramp(step, rho, count=4001, span=200.0):
    return [(volts, ideal_code(volts, step, rho), 0)
            for volts in (-span + 2 * span * k / (count - 1) for k in range(count))]


# Spectrum
def test_sinad_of_a_quantized_sine():
    # 15.5 LSB amplitude: 20 log10(15.5 sqrt(6)) = 31.59 dB, 4.955 bits
    codes = quantized_sine(1024, 509, 15.5)
    enob = model_figures.enob_bits(model_figures.sinad_db(codes, 509))
    print(f"quantized sine: {enob:.3f} bits")
    assert enob == pytest.approx(4.955, abs=0.06)


def test_sinad_follows_the_amplitude():
    # Twice the amplitude is one more bit
    small = model_figures.enob_bits(model_figures.sinad_db(quantized_sine(1024, 509, 15.5), 509))
    large = model_figures.enob_bits(model_figures.sinad_db(quantized_sine(1024, 509, 31.0), 509))
    assert large - small == pytest.approx(1.0, abs=0.1)


def test_sinad_at_the_wrong_bin_is_low():
    codes = quantized_sine(1024, 509, 15.5)
    assert model_figures.sinad_db(codes, 507) < 0


@pytest.mark.parametrize("count, cycles, reason", [
    (1024, 512, "below Nyquist"),
    (1024, 510, "not coherent"),
    (32, 5, "too few"),
])
def test_sinad_rejects_a_bad_record(count, cycles, reason):
    with pytest.raises(InputError, match=reason):
        model_figures.sinad_db(quantized_sine(count, 1, 10.0), cycles)


def test_sinad_rejects_a_record_without_error():
    with pytest.raises(InputError, match="no signal"):
        model_figures.sinad_db([0] * 1024, 509)


# Gain from the ramp's transitions
@pytest.mark.parametrize("rho", [-0.3, 0.0, 0.2])
def test_gain_from_a_ramp_ignores_the_zero(rho):
    # 10 mV steps of a 50 ps stage are 5 ps/mV, whatever the residual zero
    points = model_figures.transitions(ramp(10.0, rho))
    assert points[1] == pytest.approx(20.0 - 10.0 * rho, abs=0.2)
    assert points[-3] == pytest.approx(-20.0 + 10.0 * rho, abs=0.2)
    assert model_figures.gain_from_transitions(points, 50.0) == pytest.approx(5.0, rel=0.002)


def test_gain_doubles_with_half_the_step():
    points = model_figures.transitions(ramp(5.0, 0.0))
    assert model_figures.gain_from_transitions(points, 50.0) == pytest.approx(10.0, rel=0.002)


def test_transitions_do_not_depend_on_record_order():
    conversions = ramp(10.0, 0.1)
    assert model_figures.transitions(conversions[::-1]) == model_figures.transitions(conversions)


def test_falling_codes_fail():
    conversions = [(volts, -1 - code, over) for volts, code, over in ramp(10.0, 0.0)]
    with pytest.raises(InputError, match="codes fall"):
        model_figures.gain_from_transitions(model_figures.transitions(conversions), 50.0)


def test_one_sided_ramp_fails():
    conversions = [conversion for conversion in ramp(10.0, 0.0) if conversion[0] > 0]
    with pytest.raises(InputError, match="fewer than two transitions"):
        model_figures.gain_from_transitions(model_figures.transitions(conversions), 50.0)


def test_over_in_the_ramp_fails():
    conversions = ramp(10.0, 0.0)
    conversions[10] = (conversions[10][0], conversions[10][1], 1)
    with pytest.raises(InputError, match="over"):
        model_figures.transitions(conversions)


@pytest.mark.parametrize("model, reference", [(5.25, 5.0), (4.75, 5.0)])
def test_gain_error_either_side(model, reference):
    assert model_figures.gain_error_pct(model, reference) == pytest.approx(5.0, abs=1e-9)


def test_gain_error_needs_a_reference():
    with pytest.raises(InputError, match="not positive"):
        model_figures.gain_error_pct(5.0, 0.0)


# Code density
def test_code_density_finds_a_wide_code():
    conversions = []
    volts = 0.0
    for code in range(10):
        for _ in range(20 if code == 4 else 10):
            conversions.append((volts, code, 0))
            volts += 1.0
    inner, dnl, inl = model_figures.code_density(conversions)
    assert inner == list(range(1, 9))
    # 8 inner codes hold 90 conversions, so code 4 is 20 / 11.25 - 1 wide
    assert dnl[inner.index(4)] == pytest.approx(20 / 11.25 - 1, abs=1e-9)
    assert dnl[inner.index(3)] == pytest.approx(10 / 11.25 - 1, abs=1e-9)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert inl[inner.index(4)] > inl[inner.index(3)]


# Records
def test_read_conversions_keeps_valid_ones(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("# input_mv code over valid\n-200.0 -128 1 0\n-1.5 -1 0 1\n2.0 0 0 1\n")
    assert model_figures.read_conversions(path) == [(-1.5, -1, 0), (2.0, 0, 0)]


@pytest.mark.parametrize("text, reason", [
    ("1.0 3 0\n", "expected 4 fields"),
    ("1.0 x 0 1\n", "code 'x'"),
    ("1.0 3 0 0\n", "no valid conversion"),
])
def test_read_conversions_rejects_damage(tmp_path, text, reason):
    path = tmp_path / "records.txt"
    path.write_text(text)
    with pytest.raises(InputError, match=reason):
        model_figures.read_conversions(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        model_figures.read_conversions(tmp_path / "none.txt")
