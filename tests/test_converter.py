# ==============================================================================
# test_converter.py    ideal code, endpoint line and sine fit
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasureError, converter

LSB = converter.LSB_V


# ------------------------------------------------------------------------------
# Ideal code
# ------------------------------------------------------------------------------

def test_ideal_code_ends_and_sign():
    assert converter.ideal_code(0.0) == 512
    assert converter.ideal_code(-1e-6) == 511
    assert converter.ideal_code(10 * LSB + 1e-9) == 522
    assert converter.ideal_code(-10 * LSB + 1e-9) == 502
    assert converter.ideal_code(5.0) == 1023
    assert converter.ideal_code(-5.0) == 0


# ------------------------------------------------------------------------------
# Endpoint line
# ------------------------------------------------------------------------------

def test_endpoint_line_ideal_converter():
    inputs = np.linspace(-0.72, 0.72, 8)
    codes = [converter.ideal_code(v) for v in inputs]
    inl, gain, _ = converter.endpoint_line(inputs, codes)
    assert inl < 1.0
    assert abs(gain) < 0.2


def test_endpoint_line_gain_error_sign_and_size():
    inputs = np.linspace(-0.72, 0.72, 8)
    big = [v / LSB * 1.04 + 512 for v in inputs]
    small = [v / LSB * 0.96 + 512 for v in inputs]
    assert converter.endpoint_line(inputs, big)[1] == pytest.approx(4.0, abs=1e-6)
    assert converter.endpoint_line(inputs, small)[1] == pytest.approx(-4.0, abs=1e-6)


def test_endpoint_line_finds_bow_and_keeps_order():
    inputs = np.linspace(-0.72, 0.72, 9)
    bow = 3.0 * (1 - (inputs / 0.72) ** 2)
    codes = inputs / LSB + 512 + bow
    inl, gain, deviations = converter.endpoint_line(inputs, codes)
    assert inl == pytest.approx(3.0, abs=1e-9)
    assert deviations[4] == pytest.approx(3.0, abs=1e-9)
    shuffled = [8, 0, 3, 5, 1, 7, 2, 6, 4]
    again = converter.endpoint_line(inputs[shuffled], codes[shuffled])
    assert again[0] == pytest.approx(inl)
    # each deviation stays with its own input
    assert again[2] == pytest.approx(deviations[shuffled], abs=1e-9)
    assert again[2][8] == pytest.approx(3.0, abs=1e-9)


def test_endpoint_line_worst_either_sign():
    inputs = np.linspace(-0.72, 0.72, 7)
    up = inputs / LSB + 512
    down = up.copy()
    up[2] += 1.0
    up[4] -= 2.5
    down[2] -= 2.5
    down[4] += 1.0
    assert converter.endpoint_line(inputs, up)[0] == pytest.approx(2.5)
    assert converter.endpoint_line(inputs, down)[0] == pytest.approx(2.5)


def test_endpoint_line_rejects_bad_input():
    with pytest.raises(MeasureError):
        converter.endpoint_line([0.1, 0.2], [1, 2])
    with pytest.raises(MeasureError):
        converter.endpoint_line([0.1, 0.2, 0.3], [1, 2])
    with pytest.raises(MeasureError):
        converter.endpoint_line([0.1, 0.2, 0.3], [1, float("nan"), 3])
    with pytest.raises(MeasureError):
        converter.endpoint_line([0.1, 0.2, 0.3], ["a", "b", "c"])
    with pytest.raises(MeasureError):
        converter.endpoint_line([0.1, 0.2, 0.3], [30, 20, 10])


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

def test_sine_fit_recovers_amplitude_phase_offset():
    f = 4.375e6
    t = np.arange(16) / 10e6 + 3e-9
    codes = 500.0 + 456.0 * np.sin(2 * math.pi * f * t + 0.7)
    amplitude, phase, offset, residuals = converter.sine_fit(t, codes, f)
    assert amplitude == pytest.approx(456.0, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)
    assert offset == pytest.approx(500.0, abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-6


def test_sine_fit_error_finds_one_bad_code():
    f = 4.375e6
    t = np.arange(16) / 10e6
    codes = np.round(512 + 456 * np.sin(2 * math.pi * f * t))
    clean = converter.sine_fit_error(t, codes, f)
    assert clean <= 0.6
    spoiled = codes.copy()
    spoiled[5] += 8
    error = converter.sine_fit_error(t, spoiled, f)
    assert 5.0 < error < 8.0


def test_sine_fit_rejects_bad_input():
    t = np.arange(16) / 10e6
    with pytest.raises(MeasureError):
        converter.sine_fit(t[:3], [1, 2, 3], 1e6)
    with pytest.raises(MeasureError):
        converter.sine_fit(t, np.ones(15), 1e6)
    with pytest.raises(MeasureError):
        converter.sine_fit(t, np.ones(16), 0.0)
    with pytest.raises(MeasureError):
        converter.sine_fit(np.zeros(16), np.ones(16), 1e6)
