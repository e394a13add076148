# ------------------------------------------------------------------------
# test_stepcap.py  Step cap over the decision windows
# ------------------------------------------------------------------------
import math
import re

import pytest

from harness import stepcap

WINDOWS = [(39.9, 42.5), (119.9, 122.5)]


def pwl_times(text):
    return [float(word[:-1]) for word in text.replace("+", " ").split() if word.endswith("n")]


def test_corners_every_cap_over_each_window():
    times = pwl_times(stepcap.corner_lines(WINDOWS, 0.02)[0])
    first = [t for t in times if t < 80]
    assert min(first) == pytest.approx(39.9) and max(first) == pytest.approx(42.5)
    assert max(b - a for a, b in zip(first, first[1:])) == pytest.approx(0.02)
    assert len(times) == 2 * (round(2.6 / 0.02) + 1)


def test_gate_leads_each_window_and_closes_after_it():
    lines = stepcap.limiter_lines(WINDOWS, 0.04)
    times = pwl_times(lines[0])
    assert times == pytest.approx([39.7, 39.75, 42.5, 42.55, 119.7, 119.75, 122.5, 122.55])
    omega = float(re.search(r"sin\(([0-9.e+]+)\*time\)", lines[1]).group(1))
    assert omega == pytest.approx(1.4e10)
    assert "cos(" in lines[2]


def test_faster_sine_for_the_finer_cap():
    assert stepcap.limiter_omega(0.02) == pytest.approx(2 * stepcap.limiter_omega(0.04))
    with pytest.raises(ValueError, match="no limiter"):
        stepcap.limiter_omega(0.03)


def test_windows_too_close_for_one_gate_fail():
    with pytest.raises(ValueError, match="overlap"):
        stepcap.limiter_lines([(39.9, 42.5), (42.6, 45.0)], 0.02)


@pytest.mark.parametrize("worst, ok", [(19e-12, True), (20e-12, True), (21e-12, False)])
def test_cap_checked_in_both_directions(worst, ok):
    if ok:
        assert stepcap.check_cap(worst, 0.02) == worst
    else:
        with pytest.raises(ValueError, match="exceeds"):
            stepcap.check_cap(worst, 0.02)


@pytest.mark.parametrize("worst", [0.0, math.nan, -1e-12])
def test_unmeasured_step_fails(worst):
    with pytest.raises(ValueError, match="not measured"):
        stepcap.check_cap(worst, 0.02)
