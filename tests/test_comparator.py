# ------------------------------------------------------------------------
# test_comparator.py  Trim search and voted fires
# ------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tkmodel import comparator

STEP = 0.75e-3


def generator():
    return np.random.default_rng(11)


def test_trim_ends():
    assert comparator.trim_volts(0, STEP) == pytest.approx(-31.5 * STEP)
    assert comparator.trim_volts(63, STEP) == pytest.approx(31.5 * STEP)
    with pytest.raises(ValueError):
        comparator.trim_volts(64, STEP)


class Counting:
    """Noise source of zeros that counts the batches of fires drawn."""

    def __init__(self):
        self.batches = 0

    def normal(self, mean, sigma, shape):
        self.batches += 1
        return np.zeros(shape)


def crossing(code, fraction):
    """Raw offset whose residual crosses zero the given fraction of a step above code."""
    return -(code + fraction - 31.5) * STEP


# noise-free search and centring: the code whose residual is nearer zero
@pytest.mark.parametrize("offset, code, residual", [
    (3.2e-3, 27, -0.175e-3),
    (-3.2e-3, 36, 0.175e-3),
    (30e-3, 0, 30e-3 - 31.5 * STEP),
    (-30e-3, 63, -30e-3 + 31.5 * STEP),
])
def test_noise_free_search(offset, code, residual):
    found, left = comparator.calibrate(offset, 0.0, STEP, generator())
    assert found == code
    assert left == pytest.approx(residual, abs=1e-9)


# the search ends on code c; the centring step keeps c below the half step and takes c + 1 above it
@pytest.mark.parametrize("code", [17, 40])
@pytest.mark.parametrize("fractions", [(0.3, 0.7), (0.7, 0.3)])
def test_centring_takes_the_nearer_code(code, fractions):
    shared = generator()
    for fraction in fractions:
        nearer = code if fraction < 0.5 else code + 1
        found, left = comparator.calibrate(crossing(code, fraction), 0.0, STEP, shared)
        assert found == nearer
        assert left == pytest.approx((nearer - code - fraction) * STEP, abs=1e-9)


@pytest.mark.parametrize("code, fraction, nearer, batches", [
    (0, 0.3, 0, 7), (0, 0.7, 1, 7), (62, 0.3, 62, 7), (62, 0.7, 63, 7), (63, 0.3, 63, 6), (63, 0.7, 63, 6),
])
def test_centring_at_the_rails(code, fraction, nearer, batches):
    counting = Counting()
    found, left = comparator.calibrate(crossing(code, fraction), 0.7e-3, STEP, counting)
    assert found == nearer
    assert left == pytest.approx((nearer - code - fraction) * STEP, abs=1e-9)
    assert counting.batches == batches


# the grid holds exact half steps, where rounding may take either code
def test_noise_free_residual_within_half_a_step():
    offsets = np.linspace(-23e-3, 23e-3, 2001)
    residuals = np.array([comparator.calibrate(offset, 0.0, STEP, generator())[1] for offset in offsets])
    assert np.all(np.abs(residuals) <= STEP / 2 + 1e-12)
    assert np.max(np.abs(residuals)) > 0.49 * STEP


# without the centring step the mean sits near -0.32 mV
def test_noisy_search_is_centred():
    shared = generator()
    residuals = [comparator.calibrate(offset, 0.35e-3, STEP, shared)[1]
                 for offset in np.linspace(-10e-3, 10e-3, 400)]
    assert abs(np.mean(residuals)) < 0.15e-3
    assert 0.15e-3 < np.std(residuals) < 0.4e-3


def test_noise_free_vote_is_the_sign():
    inputs = np.array([2e-3, -2e-3, 0.5e-3, -0.2e-3])
    assert list(comparator.vote(inputs, 0.0, 0.0, generator())) == [1, 0, 1, 0]
    assert list(comparator.vote(inputs, -1e-3, 0.0, generator())) == [1, 0, 0, 0]


# one sigma above zero: a fire is 1 with p = 0.8413, the vote of 7 with 0.9852
def test_noisy_fire_and_vote_rates():
    inputs = np.full(40000, 0.7e-3)
    single = comparator.fires(inputs, 0.0, 0.7e-3, generator(), 1).mean()
    voted = comparator.vote(inputs, 0.0, 0.7e-3, generator()).mean()
    p = 0.841345
    expected = sum(math.comb(7, k) * p ** k * (1 - p) ** (7 - k) for k in range(4, 8))
    assert expected == pytest.approx(0.9852, abs=1e-4)
    assert single == pytest.approx(p, abs=0.006)
    assert voted == pytest.approx(expected, abs=0.003)


@pytest.mark.parametrize("inputs, offset, noise", [
    ([float("nan")], 0.0, 0.7e-3),
    ([0.0], float("inf"), 0.7e-3),
    ([0.0], 0.0, -0.7e-3),
])
def test_garbled_fire_fails(inputs, offset, noise):
    with pytest.raises(ValueError):
        comparator.fires(inputs, offset, noise, generator(), 7)


def test_bad_step_fails():
    with pytest.raises(ValueError):
        comparator.calibrate(1e-3, 0.7e-3, 0.0, generator())
