# ------------------------------------------------------------------------
# test_stepcap.py  Step cap over the decision windows
# ------------------------------------------------------------------------
import math
import re

import numpy as np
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


def sines(lines):
    """(node, omega, phase as a sine) of every limiter source."""
    found = []
    for line in lines:
        match = re.match(r"B(\w+)\s+(\w+)\s+0\s+V = v\(gate\)\*(sin|cos)\(([0-9.e+]+)\*time \+ ([0-9.]+)\)", line)
        if match:
            shift = math.pi / 2 if match.group(3) == "cos" else 0.0
            found.append((match.group(2), float(match.group(4)), float(match.group(5)) + shift))
    return found


def test_gate_leads_each_window_and_closes_after_it():
    lines = stepcap.limiter_lines(WINDOWS, 0.04)
    times = pwl_times(lines[0])
    assert times == pytest.approx([39.7, 39.75, 42.5, 42.55, 119.7, 119.75, 122.5, 122.55])


def test_sines_spread_evenly_over_half_a_period():
    lines = stepcap.limiter_lines(WINDOWS, 0.04)
    found = sines(lines)
    assert len(found) == 2 * stepcap.LIMITER_PAIRS == 8
    assert all(omega == pytest.approx(6.8e9) for _, omega, _ in found)
    phases = sorted(phase for _, _, phase in found)
    assert np.allclose(np.diff(phases), math.pi / len(found))
    for node, _, _ in found:
        assert f"C{node}  {node}  0  1p" in lines
    assert len(lines) == 1 + 2 * len(found)


def test_faster_sine_for_the_finer_cap():
    assert stepcap.limiter_omega(0.02) == pytest.approx(2 * stepcap.limiter_omega(0.04))
    with pytest.raises(ValueError, match="no limiter"):
        stepcap.limiter_omega(0.03)


def test_held_step_sits_under_the_cap():
    # held step of the sines at reltol 1e-4 and trtol 7, and the most ngspice accepts over it
    for cap in stepcap.LIMITER_RAD_PER_S:
        held = math.sqrt(72 * 7 * 1e-4) / stepcap.limiter_omega(cap) * 1e9
        assert 0.75 * cap < held and held / 0.9 < 0.97 * cap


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
