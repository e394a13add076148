# ------------------------------------------------------------------------
# test_weights.py  Challenges and deck of the weights record
# ------------------------------------------------------------------------
import importlib.util
import re
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "trim"))
spec = importlib.util.spec_from_file_location("weights", ROOT / "benches" / "trim" / "weights.py")
weights = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weights)

VDD = 1.8


# ========================================================================
# Challenges
# ========================================================================

@pytest.mark.parametrize("weight", weights.WEIGHTS)
def test_challenge_has_its_weight(weight):
    cells = weights.challenge_cells(weight)
    assert len(cells) == len(set(cells)) == weight
    assert cells == sorted(cells)
    assert all(0 <= cell < weights.CELLS for cell in cells)


def test_challenges_repeat_between_runs():
    assert weights.challenge_cells(16) == weights.challenge_cells(16)
    assert weights.challenge_cells(weights.CELLS) == list(range(weights.CELLS))


def test_calibration_weight_comes_first():
    assert weights.WEIGHTS[0] == weights.CELLS


# ========================================================================
# Deck and control
# ========================================================================

def test_deck_drives_every_select():
    text = weights.deck(types.SimpleNamespace(vdd=VDD))
    for cell in range(weights.CELLS):
        assert re.search(rf"^Vsel{cell} chal{cell} 0 0$", text, re.M)
    assert text.count("tk_array") == 2
    assert "Xcmp" in text and "Xmux" in text


def selects_low(block):
    return sorted(int(index) for index in re.findall(r"^alter vsel(\d+) dc = 0$", "\n".join(block), re.M))


def test_control_selects_each_challenge():
    lines = weights.control(VDD)
    starts = [index for index, line in enumerate(lines) if line.startswith("alter vsel0 ")]
    assert len(starts) == len(weights.WEIGHTS)
    for weight, start in zip(weights.WEIGHTS, starts):
        block = lines[start:start + weights.CELLS]
        assert selects_low(block) == weights.challenge_cells(weight)


def test_calibration_closes_the_tie_then_opens_it():
    lines = weights.control(VDD)
    assert lines[:2] == [f"alter vcal dc = {VDD:g}", "alter vcaln dc = 0"]
    opened = lines.index("alter vcal dc = 0")
    assert lines[opened + 1] == f"alter vcaln dc = {VDD:g}"
    assert opened < lines.index("alter vsel0 dc = 0")


def test_reads_lie_inside_the_transient():
    lines = weights.control(VDD)
    stop = float(re.search(r"^tran \S+ (\S+)n", "\n".join(lines), re.M)[1])
    reads = [float(value) for value in re.findall(r"find v\(out[ab]\) at=(\S+)n", "\n".join(lines))]
    assert len(reads) == 4 * (len(weights.WEIGHTS) + 1)
    assert 0 < min(reads) < max(reads) < stop


def test_every_section_is_printed():
    text = "\n".join(weights.control(VDD))
    for name in ["cal"] + [f"w{weight}" for weight in weights.WEIGHTS]:
        assert f"echo section {name}\n" in text
        assert f"echo section {name}_static\n" in text


def test_lead_is_the_heavy_request_wait():
    text = (ROOT / "rtl" / "tk_ctrl.sv").read_text()
    wait = int(re.search(r"localparam\s+int\s+HEAVY_WAIT\s*=\s*(\d+);", text)[1])
    assert weights.LEAD_FIRES == wait
