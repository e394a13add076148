# ------------------------------------------------------------------------
# test_curve.py  Log reader and fit of the trim curve record
# ------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from harness.characterise import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_curve", ROOT / "benches" / "trim" / "curve.py")
curve = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curve)


def line_trips(gain=-0.7, offset=2.5):
    return {code: offset + gain * (code - 31.5) for code in curve.CURVE_CODES}


def curve_log(trips, extra=""):
    lines = ["Circuit: trait-key trim", "section curve"]
    lines += [f"trip_code_{code} = {value:.6e}" for code, value in trips.items()]
    return "\n".join(lines + ["vcm_op = 1.257000e+00", extra, ""])


# ========================================================================
# Reader
# ========================================================================

def test_curve_read():
    trips = line_trips()
    read = curve.read_curve(curve_log(trips))
    assert list(read) == list(curve.CURVE_CODES)
    assert read[0] == pytest.approx(24.55)
    assert read[63] == pytest.approx(-19.55)


def test_curve_codes():
    assert curve.CURVE_CODES[:3] == (0, 4, 8)
    assert {31, 32, 60, 63} <= set(curve.CURVE_CODES)
    assert len(curve.CURVE_CODES) == 18


def test_missing_code_fails():
    trips = line_trips()
    del trips[36]
    with pytest.raises(SimulationError, match="trip_code_36"):
        curve.read_curve(curve_log(trips))


@pytest.mark.parametrize("log", ["", "section search\ncode = 3\n", "section curve\ntrip_code_0 = abc\n"])
def test_garbled_log_fails(log):
    with pytest.raises(SimulationError):
        curve.read_curve(log)


@pytest.mark.parametrize("end", [-49.976, 49.976])
def test_trip_at_bracket_end_fails(end):
    trips = line_trips()
    trips[0] = end
    with pytest.raises(SimulationError, match="end of its bracket"):
        curve.read_curve(curve_log(trips))


# ========================================================================
# Fit
# ========================================================================

@pytest.mark.parametrize("gain", [-0.7, 0.35])
def test_fit_known_answer(gain):
    fitted, span = curve.fit(line_trips(gain=gain))
    assert fitted == pytest.approx(gain)
    assert span == pytest.approx(gain * 63 / 2)


def test_span_is_from_the_end_codes():
    trips = line_trips()
    trips[63] += 1.0
    fitted, span = curve.fit(trips)
    assert span == pytest.approx(-0.7 * 63 / 2 + 0.5)
    assert fitted == pytest.approx(-0.7, abs=0.05)


@pytest.mark.parametrize("code", [0, 63])
def test_fit_without_an_end_code_fails(code):
    trips = line_trips()
    del trips[code]
    with pytest.raises(SimulationError):
        curve.fit(trips)


def test_fit_of_a_nan_fails():
    trips = line_trips()
    trips[20] = float("nan")
    with pytest.raises(SimulationError):
        curve.fit(trips)
