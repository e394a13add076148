# ------------------------------------------------------------------------
# test_dac_loop.py  Loop-gain reader of the DAC's sink amplifier
# ------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dac_loop", ROOT / "benches" / "dac_loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def two_pole(gain, first_hz, second_hz, points=400):
    rows = []
    for k in range(points):
        frequency = 10 ** (k * 9 / (points - 1))
        value = gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
        rows.append((frequency, value.real, value.imag))
    return rows


def test_two_pole_known_answer():
    margin, crossing, dc = loop.margin(two_pole(100.0, 1e3, 1e6))
    expected_crossing = 1e5 * 0.995
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6)), abs=0.2)
    assert dc == pytest.approx(100.0, rel=1e-3)


def test_close_second_pole_gives_small_margin():
    margin, _, _ = loop.margin(two_pole(1000.0, 1e3, 1e5))
    assert margin < 30


def test_positive_feedback_fails():
    rows = [(f, -re, -im) for f, re, im in two_pole(100.0, 1e3, 1e6)]
    with pytest.raises(SystemExit):
        loop.margin(rows)


def test_gain_below_one_fails():
    with pytest.raises(SystemExit):
        loop.margin(two_pole(0.5, 1e3, 1e6))


def test_gain_that_never_falls_fails():
    rows = [(10 ** k, 10.0, 0.0) for k in range(10)]
    with pytest.raises(SystemExit):
        loop.margin(rows)


DAC = """.subckt tk_dac VDDA VSSA
XAIA   aa    vref  atail atail sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1
XAIB   ag    xs    atail atail sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1
.ends tk_dac
.subckt other A
XAIB   ag    xs    atail atail sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1
.ends other
"""


def test_loop_opened_inside_the_dac_only():
    text = loop.broken_netlist(DAC)
    dac, other = text.split(".ends tk_dac")
    assert "XAIB   ag    xsb " in dac and "Lbreak xs xsb 1e9" in dac
    assert "XAIB   ag    xs    atail" in other and "Lbreak" not in other


def test_missing_feedback_input_fails():
    with pytest.raises(SystemExit):
        loop.broken_netlist(DAC.replace("XAIB   ag    xs ", "XAIB   ag    xq "))
