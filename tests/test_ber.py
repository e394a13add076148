# ------------------------------------------------------------------------
# test_ber.py  Comparator figures and error rates of the model bench
# ------------------------------------------------------------------------
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from harness.characterise import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ber_bench", ROOT / "benches" / "model" / "ber.py")
ber = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ber)

MV = 1e-3
SPREAD = np.array([-1.0, 0.1, 0.3, 0.4, 0.45, 0.6, 0.7, 1.2]) * MV


def trips(found=0.3, above=-0.5, below=1.0, low=2.0, high=1.2, held=-0.9):
    return {"found": found, "above": above, "below": below, "low": low, "high": high, "held": held}


TRIM_LOG = """section search
code = 3.0000000000e+01
section trips
trip_found = 3.0000000000e-01
trip_above = -5.000000000e-01
trip_below = 1.0000000000e+00
trip_low = 2.0000000000e+00
trip_high = 1.2000000000e+00
trip_held = -9.000000000e-01
step_worst = 1.5000000000e-11
"""


# ========================================================================
# Comparator figures
# ========================================================================

def test_trip_points_become_offsets_of_opposite_sign():
    figures = ber.comparator_figures(30, trips())
    assert figures.code == 30
    assert figures.raw_offset_volts == pytest.approx(-1.6 * MV)
    assert figures.step_volts == pytest.approx(0.8 * MV)
    assert figures.residual_volts == pytest.approx(-0.3 * MV)
    assert figures.held_residual_volts == pytest.approx(0.9 * MV)


def test_negative_trip_points_become_positive_offsets():
    figures = ber.comparator_figures(33, trips(found=-0.3, above=-1.1, below=0.4, low=-2.0, high=-2.8, held=0.7))
    assert figures.raw_offset_volts == pytest.approx(2.4 * MV)
    assert figures.step_volts == pytest.approx(0.8 * MV)
    assert figures.residual_volts == pytest.approx(0.3 * MV)
    assert figures.held_residual_volts == pytest.approx(-0.7 * MV)


@pytest.mark.parametrize("above, below, step", [(-0.5, 0.9, 0.8), (-0.3, 1.2, 0.9)])
def test_step_is_the_larger_neighbour(above, below, step):
    figures = ber.comparator_figures(30, trips(above=above, below=below))
    assert figures.step_volts == pytest.approx(step * MV)


def test_trim_against_the_model_fails():
    with pytest.raises(SimulationError, match="against the model"):
        ber.comparator_figures(30, trips(low=1.2, high=1.5))


def test_missing_or_bad_trip_fails():
    partial = trips()
    del partial["above"]
    with pytest.raises(SimulationError, match="above"):
        ber.comparator_figures(30, partial)
    with pytest.raises(SimulationError):
        ber.comparator_figures(30, trips(found=float("nan")))
    with pytest.raises(SimulationError):
        ber.comparator_figures(30, trips(found=3.99))
    with pytest.raises(SimulationError):
        ber.comparator_figures(64, trips())


def test_comparator_read_from_the_trim_log():
    figures = ber.read_comparator(TRIM_LOG, held_code=29)
    assert figures.code == 30
    assert figures.raw_offset_volts == pytest.approx(-1.6 * MV)
    assert figures.held_residual_volts == pytest.approx(0.9 * MV)
    nominal = ber.read_comparator(TRIM_LOG.replace("trip_held = -9.000000000e-01\n", ""))
    assert nominal.held_residual_volts is None
    assert nominal.residual_volts == pytest.approx(-0.3 * MV)


@pytest.mark.parametrize("old, new", [
    ("section trips\n", ""),
    ("section search\n", ""),
    ("trip_held = -9.000000000e-01\n", ""),
    ("trip_low = 2.0000000000e+00", "trip_low = 2.0x"),
    ("trip_high = 1.2000000000e+00", "trip_high = nan"),
])
def test_garbled_trim_log_fails(old, new):
    with pytest.raises(SimulationError):
        ber.read_comparator(TRIM_LOG.replace(old, new), held_code=29)


def levels_log():
    nodes = [1.33 + 0.002 * k for k in range(64)]
    lines = ["section common", "v(outa) = 1.2575", "v(outb) = 1.2515", "section outputs", f"v(trimp) = {nodes[32]}",
             f"v(trimn) = {nodes[31]}", "section taps", *[f"v(xdac.n{k}) = {value}" for k, value in enumerate(nodes)],
             "section probep", f"v(trimp) = {nodes[32] + 0.0039}", "section proben", f"v(trimn) = {nodes[31] + 0.0038}",
             "section clocked_cal", "clocked_cal = 1.2512", "section clocked_op", "clocked_op = 1.2498"]
    return "\n".join(lines) + "\n"


# the session's decks are built by the trim bench's own functions, with the held code asked for
def test_trim_session_reads_both_runs(monkeypatch, tmp_path):
    decks = {}

    def run(text, folder, name):
        decks[name] = text
        return levels_log() if name.startswith("levels_") else TRIM_LOG

    monkeypatch.setattr(ber.characterise, "run", run)
    setting = SimpleNamespace(netlist=tmp_path / "cells.spice", folder=tmp_path)
    figures = ber.trim_session(setting, tmp_path / "header.spice", 1.62, "point", held_code=29)
    assert sorted(decks) == ["levels_point", "trim_point"]
    assert "let jcode = 29" in decks["trim_point"]
    assert "1.2498" in decks["trim_point"]
    assert figures.held_residual_volts == pytest.approx(0.9 * MV)
    decks.clear()
    ber.trim_session(setting, tmp_path / "header.spice", 1.8, "typical")
    assert "trip_held" not in decks["trim_typical"]


def test_trim_session_without_clocked_levels_fails(monkeypatch, tmp_path):
    def run(text, folder, name):
        return levels_log().split("section clocked_op")[0] if name.startswith("levels_") else TRIM_LOG

    monkeypatch.setattr(ber.characterise, "run", run)
    setting = SimpleNamespace(netlist=tmp_path / "cells.spice", folder=tmp_path)
    with pytest.raises(SimulationError, match="clocked_op"):
        ber.trim_session(setting, tmp_path / "header.spice", 1.8, "typical")


# ========================================================================
# Noise
# ========================================================================

def test_noise_read():
    assert ber.read_noise("noise1.vn_rms_mv = 4.100000e-01\n") == pytest.approx(0.41 * MV)
    assert ber.read_noise("vn_rms_mv = 2.500000e-01\n") == pytest.approx(0.25 * MV)


@pytest.mark.parametrize("log", ["", "vn_rms_mv = 0.4\nvn_rms_mv = 0.4\n", "vn_rms_mv = 0.4x\n",
                                 "vn_rms_mv = 0\n", "vn_rms_mv = 12\n", "vn_rms_mv = nan\n"])
def test_bad_noise_log_fails(log):
    with pytest.raises(ValueError):
        ber.read_noise(log)


# ========================================================================
# Error rates
# ========================================================================

# typical raw offset 0 and point +0.25 mV, 1 mV steps: residuals +0.5 and -0.25 mV
def test_fresh_rate_calibrates_from_each_condition():
    typical = ber.comparator_figures(31, trips(found=0.5, above=-0.5, below=1.5, low=0.5, high=-0.5, held=0.5))
    point = ber.comparator_figures(32, trips(found=-0.75, above=-1.75, below=0.25, low=0.25, high=-0.75,
                                             held=0.25))
    assert point.raw_offset_volts == pytest.approx(0.25 * MV)
    forward = ber.fresh_error_rate(SPREAD, SPREAD, typical, point, 0.0, np.random.default_rng(1))
    backward = ber.fresh_error_rate(SPREAD, SPREAD, point, typical, 0.0, np.random.default_rng(1))
    assert forward == pytest.approx(1 / 8)
    assert backward == pytest.approx(1 / 8)


# a held trip point of +0.5 mV turns exactly the bits between 0 and +0.5 mV to 0
def test_held_rate_flips_the_bits_below_the_held_trip():
    typical = ber.comparator_figures(31, trips(found=0.0, above=-1.0, below=1.0, low=0.0, high=-1.0, held=0.0))
    point = ber.comparator_figures(31, trips(found=-1.5, above=-2.5, below=-0.5, low=-1.5, high=-2.5, held=0.5))
    held = ber.held_error_rate(SPREAD, SPREAD, typical, point, 0.0, np.random.default_rng(1))
    assert held == pytest.approx(4 / 8)
    flipped = (SPREAD > 0) != (SPREAD > 0.5 * MV)
    assert np.count_nonzero(flipped) == 4
    reverse = ber.comparator_figures(31, trips(found=-1.5, above=-2.5, below=-0.5, low=-1.5, high=-2.5, held=-0.5))
    assert ber.held_error_rate(SPREAD, SPREAD, typical, reverse, 0.0, np.random.default_rng(1)) == 0.0
