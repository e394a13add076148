# ------------------------------------------------------------------------
# test_reliability.py  Bit-error rate against the typical response
# ------------------------------------------------------------------------
import numpy as np
import pytest

from tkmodel import reliability

STEP = 0.75e-3
NOISE = 0.7e-3
MV = 1e-3

# Noise-free with a 1 mV step, a raw offset of 0 calibrates to +0.5 mV, since
# the half step between codes 31 and 32 is exactly zero and decides 0.
SPREAD = np.array([-1.0, 0.1, 0.3, 0.4, 0.45, 0.6, 0.7, 1.2]) * MV


def differentials(count=1000, seed=5):
    generator = np.random.default_rng(seed)
    return np.where(generator.integers(0, 2, count) == 1, 10e-3, -10e-3)


class Scripted:
    """Noise source that returns zeros, or the next scripted draw for a vote."""

    def __init__(self, votes):
        self.votes = iter(votes)

    def normal(self, mean, sigma, shape):
        return next(self.votes) if len(shape) == 2 else np.zeros(shape)


def votes(count, flipped):
    """Vote noise that pulls the first bits of each observation 5 mV down."""
    draws = []
    for bits in flipped:
        draw = np.zeros((count, 7))
        draw[:bits] = -5 * MV
        draws.append(draw)
    return draws


# ========================================================================
# Fresh calibration at each reset
# ========================================================================

def test_same_condition_far_from_zero_has_no_errors():
    typical = differentials()
    rate = reliability.worst_error_rate(typical, typical, (2e-3, STEP), (2e-3, STEP), NOISE,
                                        np.random.default_rng(1))
    assert rate == 0.0


def test_known_share_of_flipped_bits():
    typical = differentials()
    point = typical.copy()
    point[::10] *= -1
    rate = reliability.worst_error_rate(typical, point, (-4e-3, STEP), (-4e-3, STEP), NOISE,
                                        np.random.default_rng(1))
    assert rate == pytest.approx(0.10)
    inverted = reliability.worst_error_rate(typical, -typical, (0.0, STEP), (0.0, STEP), NOISE,
                                            np.random.default_rng(1))
    assert inverted == 1.0


# With 1 mV steps a point at +0.25 mV calibrates to -0.25 mV, +0.1 mV to
# -0.4 mV and -0.25 mV to +0.25 mV; with a 2 mV step +0.2 mV calibrates to -0.8 mV.
@pytest.mark.parametrize("point_trim, rate", [((0.25 * MV, 1 * MV), 1 / 8), ((0.1 * MV, 1 * MV), 3 / 8),
                                              ((0.2 * MV, 2 * MV), 6 / 8), ((-0.25 * MV, 1 * MV), 0.0),
                                              ((0.0, 1 * MV), 0.0)])
def test_point_calibrates_from_its_own_trim(point_trim, rate):
    typical_trim = (0.0, 1 * MV)
    forward = reliability.worst_error_rate(SPREAD, SPREAD, typical_trim, point_trim, 0.0,
                                           np.random.default_rng(1))
    backward = reliability.worst_error_rate(SPREAD, SPREAD, point_trim, typical_trim, 0.0,
                                            np.random.default_rng(1))
    assert forward == pytest.approx(rate)
    assert backward == pytest.approx(rate)


@pytest.mark.parametrize("flipped", [(2, 5), (5, 2)])
def test_fresh_rate_is_the_worst_reset(flipped):
    point = np.full(10, 1 * MV)
    rate = reliability.worst_error_rate(point, point, (0.0, 1 * MV), (0.0, 1 * MV), NOISE,
                                        Scripted(votes(10, (0, *flipped))), resets=2)
    assert rate == pytest.approx(0.5)


# the worst of several resets is never below the first of them
def test_worst_of_resets():
    typical = differentials()
    point = typical.copy()
    point[:200] = 0.0
    one = reliability.worst_error_rate(typical, point, (0.0, STEP), (0.0, STEP), NOISE,
                                       np.random.default_rng(2), resets=1)
    four = reliability.worst_error_rate(typical, point, (0.0, STEP), (0.0, STEP), NOISE,
                                        np.random.default_rng(2), resets=4)
    assert 0.02 < one < 0.2
    assert four >= one


@pytest.mark.parametrize("typical, point", [
    ([1e-3, 2e-3], [1e-3]),
    ([], []),
    ([[1e-3]], [[1e-3]]),
    ([1e-3, float("nan")], [1e-3, 1e-3]),
])
def test_garbled_differentials_fail(typical, point):
    with pytest.raises(ValueError):
        reliability.worst_error_rate(typical, point, (0.0, STEP), (0.0, STEP), NOISE, np.random.default_rng(1))
    with pytest.raises(ValueError):
        reliability.held_error_rate(typical, point, 0.0, 0.0, NOISE, np.random.default_rng(1))


def test_garbled_trim_fails():
    typical = differentials(10)
    with pytest.raises(ValueError):
        reliability.worst_error_rate(typical, typical, (0.0, STEP), (float("nan"), STEP), NOISE,
                                     np.random.default_rng(1))
    with pytest.raises(ValueError):
        reliability.worst_error_rate(typical, typical, (0.0, STEP), (0.0, 0.0), NOISE, np.random.default_rng(1))


def test_no_observation_fails():
    typical = differentials(10)
    with pytest.raises(ValueError):
        reliability.worst_error_rate(typical, typical, (0.0, STEP), (0.0, STEP), NOISE,
                                     np.random.default_rng(1), resets=0)
    with pytest.raises(ValueError):
        reliability.held_error_rate(typical, typical, 0.0, 0.0, NOISE, np.random.default_rng(1), resets=0)


# ========================================================================
# Code held from 1.8 V and 27 C
# ========================================================================

# an offset of -0.5 mV turns the bits between 0 and +0.5 mV to 0
@pytest.mark.parametrize("point_residual, rate", [(-0.5 * MV, 4 / 8), (-1.0 * MV, 6 / 8), (0.5 * MV, 0.0)])
def test_held_residual_flips_the_bits_it_crosses(point_residual, rate):
    held = reliability.held_error_rate(SPREAD, SPREAD, 0.0, point_residual, 0.0, np.random.default_rng(1))
    assert held == pytest.approx(rate)


@pytest.mark.parametrize("flipped", [(2, 5), (5, 2)])
def test_held_rate_is_the_worst_observation(flipped):
    point = np.full(10, 1 * MV)
    rate = reliability.held_error_rate(point, point, 0.0, 0.0, NOISE, Scripted(votes(10, (0, *flipped))),
                                       resets=2)
    assert rate == pytest.approx(0.5)


def test_noise_pair_applies_each_sigma_to_its_own_condition():
    typical = np.linspace(-3e-3, 3e-3, 64)
    clean = reliability.worst_error_rate(typical, typical, (0.0, STEP), (0.0, STEP), (0.0, 0.0),
                                         np.random.default_rng(1))
    noisy_point = reliability.held_error_rate(typical, typical, 0.0, 0.0, (0.0, 20e-3),
                                              np.random.default_rng(1))
    noisy_typical = reliability.held_error_rate(typical, typical, 0.0, 0.0, (20e-3, 0.0),
                                                np.random.default_rng(1))
    assert clean == 0.0
    assert noisy_point > 0.2
    assert noisy_typical > 0.2


def test_noise_of_three_values_fails():
    typical = np.linspace(-3e-3, 3e-3, 8)
    with pytest.raises(ValueError, match="noise"):
        reliability.held_error_rate(typical, typical, 0.0, 0.0, (1e-4, 1e-4, 1e-4), np.random.default_rng(1))
