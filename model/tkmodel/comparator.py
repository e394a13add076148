# ------------------------------------------------------------------------
# comparator.py  Trimmed comparator: offset search and voted fires
# ------------------------------------------------------------------------
"""Behaviour of the trimmed comparator as the controller uses it.

A fire decides 1 when V(INP) - V(INN) plus the residual offset plus a
Gaussian noise sample is above zero. The trim adds (code - 31.5) steps to
the raw offset, so no code gives zero trim. In the centring step of the
calibration TRIMP sits one code above TRIMN, which trims half a step
more than the lower code.
"""

import numpy as np

from . import metrics

TRIM_BITS = 6
CAL_FIRES = 8
CAL_KEEP = 5
VOTE_FIRES = 7


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive")
    return float(value)


def trim_volts(code, step_volts, bits=TRIM_BITS):
    """Input-referred trim of a code."""
    if not 0 <= code < 1 << bits:
        raise ValueError(f"code {code} is outside {bits} bits")
    return (code - ((1 << bits) - 1) / 2) * step_volts


def fires(inputs, offset_volts, noise_volts, generator, count):
    """count noisy decisions for each input, as 0/1 along the last axis."""
    inputs = np.asarray(inputs, dtype=float)
    if not np.all(np.isfinite(inputs)) or not np.isfinite(offset_volts):
        raise ValueError("comparator inputs and offset must be finite")
    if noise_volts < 0 or not np.isfinite(noise_volts):
        raise ValueError("the noise sigma must be finite and not negative")
    shape = inputs.shape + (count,)
    noise = generator.normal(0.0, noise_volts, shape) if noise_volts else np.zeros(shape)
    return ((inputs[..., None] + offset_volts + noise) > 0).astype(np.uint8)


def calibrate(raw_offset_volts, noise_volts, step_volts, generator,
              bits=TRIM_BITS, fires_per_step=CAL_FIRES, keep_at=CAL_KEEP):
    """Binary search of the trim with both inputs on one array, then centring.

    Each step sets the next code bit and fires; keep_at or more ones of
    fires_per_step say the residual is positive, and the bit is cleared.
    Without noise the search ends on the code c whose residual is not
    above zero while that of c + 1 is. Unless c is the top code, one more
    step fires at the half step between c and c + 1 and keeps c on
    keep_at or more ones, or takes c + 1. The residual left without noise
    then lies within half a step of zero, except beyond the trim range.
    Returns the code and its residual offset.
    """
    step_volts = _positive(step_volts, "the trim step")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        residual = raw_offset_volts + trim_volts(trial, step_volts, bits)
        ones = fires(0.0, residual, noise_volts, generator, fires_per_step).sum()
        if ones < keep_at:
            code = trial

    # centring
    if code < (1 << bits) - 1:
        half_step = raw_offset_volts + trim_volts(code, step_volts, bits) + step_volts / 2
        ones = fires(0.0, half_step, noise_volts, generator, fires_per_step).sum()
        if ones < keep_at:
            code += 1
    return code, raw_offset_volts + trim_volts(code, step_volts, bits)


def vote(inputs, offset_volts, noise_volts, generator, count=VOTE_FIRES):
    """Majority of count fires for each input."""
    return metrics.majority(fires(inputs, offset_volts, noise_volts, generator, count))
