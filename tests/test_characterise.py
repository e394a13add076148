# ------------------------------------------------------------------------
# test_characterise.py  Characterisation decks, runs and readers
# ------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from harness import characterise

CASES = Path(__file__).parent / "cases"
HEADER = """* tt
.param MC_MM_SWITCH=1
.option seed=2 reltol=1e-4
.temp 0
.param vdd=1.62
"""


# ========================================================================
# Synthetic logs
# ========================================================================

def array_log(volts, amps, conductance, slope, array="xarra"):
    """A log of the three sections for one array, stepped by exactly IREF_STEP."""
    ratio = characterise.IREF_STEP
    lines = []
    for label, scale in (("nominal", 1.0), ("stepped", ratio)):
        lines.append(f"{characterise.MARKER} {label}")
        for i, (volt, amp) in enumerate(zip(volts, amps)):
            lines.append(f"v({array}.x{i}.node) = {volt - slope * math.log(scale):.10e}")
            lines.append(f"@m.{array}.x{i}.{characterise.TAIL}[id] = {amp * scale:.10e}")
    lines.append(f"{characterise.MARKER} selected")
    for i, value in enumerate(conductance):
        lines.append(f"@m.{array}.x{i}.{characterise.SWITCH}[gds] = {value:.10e}")
    return "\n".join(lines) + "\n"


def cells(seed=1):
    generator = np.random.default_rng(seed)
    return (1.26 + generator.normal(0, 0.03, 60), 40e-9 * np.exp(generator.normal(0, 0.3, 60)),
            np.full(60, 5e-5))


def test_known_cells_and_slope():
    volts, amps, conductance = cells()
    found = characterise.sections(array_log(volts, amps, conductance, 0.0650))
    got = characterise.array_cells(found, "xarra")
    assert got.volts == pytest.approx(volts, abs=1e-9)
    assert got.amps == pytest.approx(amps, rel=1e-9)
    assert got.ohms == pytest.approx(np.full(60, 2e4))
    stepped = characterise.array_cells(found, "xarra", "stepped")
    assert characterise.slope_volts([got], [stepped]) == pytest.approx(0.0650, rel=1e-6)


def test_swapped_steps_fail():
    volts, amps, conductance = cells()
    found = characterise.sections(array_log(volts, amps, conductance, 0.0650))
    nominal = characterise.array_cells(found, "xarra")
    stepped = characterise.array_cells(found, "xarra", "stepped")
    with pytest.raises(characterise.SimulationError):
        characterise.slope_volts([stepped], [nominal])


def test_rising_node_fails():
    volts, amps, conductance = cells()
    found = characterise.sections(array_log(volts, amps, conductance, -0.0650))
    nominal = characterise.array_cells(found, "xarra")
    stepped = characterise.array_cells(found, "xarra", "stepped")
    with pytest.raises(characterise.SimulationError):
        characterise.slope_volts([nominal], [stepped])


def test_real_log_of_a_pair():
    found = characterise.sections((CASES / "characterise_tt_seed1.log").read_text())
    instance = characterise.instance(found, "xarra", "xarrb")
    assert 0.060 < instance.slope_volts < 0.075
    for array in (instance.array_a, instance.array_b):
        assert np.all((array.volts > 1.1) & (array.volts < 1.4))
        assert np.all((array.amps > 5e-9) & (array.amps < 200e-9))
        assert np.all((array.ohms > 5e3) & (array.ohms < 100e3))
    assert abs(np.mean(instance.array_a.volts - instance.array_b.volts)) < 0.02


# missing or garbled output
def test_missing_vector_fails():
    volts, amps, conductance = cells()
    text = array_log(volts, amps, conductance, 0.065).replace("v(xarra.x7.node)", "v(xarra.x77.node)", 1)
    with pytest.raises(characterise.SimulationError, match="x7.node"):
        characterise.array_cells(characterise.sections(text), "xarra")


@pytest.mark.parametrize("old, new", [
    ("@m.xarra.x3.xmt.msky130_fd_pr__nfet_01v8[id] = ", "@m.xarra.x3.xmt.msky130_fd_pr__nfet_01v8[id] = -"),
    ("@m.xarra.x3.xms.msky130_fd_pr__pfet_01v8[gds] = ", "@m.xarra.x3.xms.msky130_fd_pr__pfet_01v8[gds] = -"),
    ("v(xarra.x3.node) = ", "v(xarra.x3.node) = nan #"),
])
def test_bad_values_fail(old, new):
    volts, amps, conductance = cells()
    text = array_log(volts, amps, conductance, 0.065).replace(old, new, 1)
    with pytest.raises(characterise.SimulationError):
        characterise.array_cells(characterise.sections(text), "xarra")


def test_garbled_number_fails():
    with pytest.raises(characterise.SimulationError):
        characterise.sections("section nominal\nv(outa) = 1.2e+0x\n")


def test_missing_or_repeated_section_fails():
    volts, amps, conductance = cells()
    text = array_log(volts, amps, conductance, 0.065)
    with pytest.raises(characterise.SimulationError):
        characterise.array_cells(characterise.sections(text.replace("section selected", "")), "xarra")
    with pytest.raises(characterise.SimulationError):
        characterise.sections(text + "section nominal\n")
    with pytest.raises(characterise.SimulationError):
        characterise.pair_differentials(characterise.sections("section challenge0\nv(outa) = 1.2\n"), 1)


# ========================================================================
# Headers, challenges and control
# ========================================================================

def test_header_condition_and_replacement():
    assert characterise.header_condition(HEADER) == (1.62, 0.0)
    typical = characterise.header_at(HEADER, 1.8, 27)
    assert characterise.header_condition(typical) == (1.8, 27.0)
    assert ".option seed=2 reltol=1e-4" in typical
    assert ".option seed=1002 reltol=1e-4" in characterise.header_seeded(HEADER, 1002)


@pytest.mark.parametrize("text", [HEADER.replace(".temp 0\n", ""), HEADER + ".temp 27\n"])
def test_garbled_header_fails(text):
    with pytest.raises(characterise.SimulationError):
        characterise.header_at(text, 1.8, 27)
    with pytest.raises(characterise.SimulationError):
        characterise.header_condition(text)


def test_challenge_weights_and_repeatability():
    weights = [1, 2, 30, 60]
    first = characterise.random_challenges(4, weights, 9)
    assert list(first.sum(axis=1)) == weights
    assert np.array_equal(first, characterise.random_challenges(4, weights, 9))
    uniform = characterise.uniform_challenges(1024, 9)
    assert uniform.any(axis=1).all()
    assert 0.47 < uniform.mean() < 0.53
    with pytest.raises(ValueError):
        characterise.random_challenges(2, [0, 61], 9)


def test_control_alters_only_changed_bits():
    rows = np.zeros((2, 60), dtype=np.uint8)
    rows[0, 0] = 1
    rows[1, [0, 1]] = 1
    alters = [line for line in characterise.challenge_control(rows, 1.8) if line.startswith("alter")]
    assert alters == ["alter vsel0 dc = 0", "alter vsel1 dc = 0"]


# ========================================================================
# ngspice runs
# ========================================================================

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_run_reads_a_deck(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho section divider\nprint v(b)\n.endc\n.end\n"
    found = characterise.sections(characterise.run(deck, tmp_path, "divider"))
    assert found["divider"]["v(b)"] == pytest.approx(0.75)


@needs_ngspice
def test_run_fails_on_a_missing_vector(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(characterise.SimulationError):
        characterise.run(deck, tmp_path, "missing")
