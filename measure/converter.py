# ==============================================================================
# converter.py    ideal transfer, endpoint line and sine fit
# ==============================================================================

import math

import numpy as np

from measure import MeasureError, finite_array

LSB_V = 1.6 / 1024
MID_CODE = 512


# ------------------------------------------------------------------------------
# Ideal transfer
# ------------------------------------------------------------------------------

def ideal_code(vdiff, lsb=LSB_V):
    """Offset-binary code of an ideal converter: floor(vdiff / lsb) + 512, clipped."""
    return int(min(1023, max(0, math.floor(vdiff / lsb) + MID_CODE)))


def code_volts(codes, lsb=LSB_V):
    """Differential input at the middle of each code's step, in volts."""
    values = finite_array(np.atleast_1d(codes), "codes", 1)
    return (values - MID_CODE + 0.5) * lsb


# ------------------------------------------------------------------------------
# Endpoint line
# ------------------------------------------------------------------------------

def endpoint_line(inputs_v, codes, lsb=LSB_V):
    """Largest code deviation from the line through the end points, and gain error.

    The ideal transfer has codes = vdiff / lsb + 511.5 on average (mid-tread
    floor), so the endpoint slope is compared with 1 / lsb. Returns
    (inl_lsb, gain_err_pct, deviations), with deviations in LSB, signed, in the
    order of the inputs given.
    """
    x = finite_array(inputs_v, "inputs", 3)
    y = finite_array(codes, "codes", 3)
    if x.size != y.size:
        raise MeasureError("inputs and codes differ in length")
    lo, hi = np.argmin(x), np.argmax(x)
    span = x[hi] - x[lo]
    if span <= 0:
        raise MeasureError("inputs do not span a range")
    slope = (y[hi] - y[lo]) / span
    if slope <= 0:
        raise MeasureError("codes fall as the input rises")
    line = y[lo] + slope * (x - x[lo])
    deviations = y - line
    gain_err_pct = (slope * lsb - 1.0) * 100.0
    return float(np.max(np.abs(deviations))), float(gain_err_pct), deviations


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

def sine_fit(times_s, codes, frequency_hz):
    """Three-parameter least-squares sine fit at a known frequency.

    Returns (amplitude, phase_rad, offset, residuals) for
    codes ~ offset + amplitude * sin(2 pi f t + phase).
    """
    t = finite_array(times_s, "times", 4)
    y = finite_array(codes, "codes", 4)
    if t.size != y.size:
        raise MeasureError("times and codes differ in length")
    if not (frequency_hz > 0 and math.isfinite(frequency_hz)):
        raise MeasureError("frequency must be positive")
    omega_t = 2 * math.pi * frequency_hz * t
    basis = np.column_stack([np.sin(omega_t), np.cos(omega_t), np.ones_like(t)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("sample times do not resolve the sine")
    (a, b, offset), *_ = np.linalg.lstsq(basis, y, rcond=None)
    residuals = y - basis @ np.array([a, b, offset])
    amplitude = math.hypot(a, b)
    phase = math.atan2(b, a)
    return amplitude, phase, float(offset), residuals


def sine_fit_error(times_s, codes, frequency_hz):
    """Largest deviation of the codes from their fitted sine, in codes (LSB)."""
    _, _, _, residuals = sine_fit(times_s, codes, frequency_hz)
    return float(np.max(np.abs(residuals)))
