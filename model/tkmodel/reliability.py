# ------------------------------------------------------------------------
# reliability.py  Bit-error rate against the typical response
# ------------------------------------------------------------------------
import numpy as np

from . import comparator, metrics

RESETS = 4


def responses(differentials, raw_offset_volts, noise_volts, step_volts, generator):
    """Voted response word after a fresh calibration, as the macro gives after reset."""
    _, residual = comparator.calibrate(raw_offset_volts, noise_volts, step_volts, generator)
    return comparator.vote(differentials, residual, noise_volts, generator)


def _pair(typical, point, resets):
    typical, point = np.asarray(typical, dtype=float), np.asarray(point, dtype=float)
    if typical.ndim != 1 or typical.shape != point.shape or typical.size == 0:
        raise ValueError("typical and point differentials must be equal, non-empty vectors")
    if resets < 1:
        raise ValueError("at least one observation is needed")
    return typical, point


def _noises(noise_volts):
    """Noise sigma at the typical condition and at the point, from one value or a pair."""
    pair = np.atleast_1d(np.asarray(noise_volts, dtype=float))
    if pair.shape == (1,):
        pair = np.repeat(pair, 2)
    if pair.shape != (2,):
        raise ValueError("the noise is one sigma or a (typical, point) pair")
    return float(pair[0]), float(pair[1])


def worst_error_rate(typical, point, typical_trim, point_trim, noise_volts, generator, resets=RESETS):
    """Worst share of bits at the point that differ from the typical response.

    typical_trim and point_trim are (raw offset, trim step) in volts, each
    at its own condition, and noise_volts one sigma or a (typical, point)
    pair. The typical response is enrolled once at 1.8 V and
    27 C. The point is observed after each of several resets, each with its
    own calibration, and the worst observation counts.
    """
    typical, point = _pair(typical, point, resets)
    (typical_raw, typical_step), (point_raw, point_step) = typical_trim, point_trim
    typical_noise, point_noise = _noises(noise_volts)
    reference = responses(typical, typical_raw, typical_noise, typical_step, generator)
    observations = [responses(point, point_raw, point_noise, point_step, generator) for _ in range(resets)]
    return metrics.worst_bit_error_rate(reference, observations)


def held_error_rate(typical, point, typical_residual_volts, point_residual_volts, noise_volts,
                    generator, resets=RESETS):
    """Worst share of bits that differ when the code found at 1.8 V and 27 C is kept.

    Each residual is the offset of that one code at its own condition. The
    observations at the point differ only in their noise.
    """
    typical, point = _pair(typical, point, resets)
    typical_noise, point_noise = _noises(noise_volts)
    reference = comparator.vote(typical, typical_residual_volts, typical_noise, generator)
    observations = [comparator.vote(point, point_residual_volts, point_noise, generator)
                    for _ in range(resets)]
    return metrics.worst_bit_error_rate(reference, observations)

