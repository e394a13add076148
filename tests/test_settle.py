# ------------------------------------------------------------------------
# test_settle.py  Schedule and log readers of the settling record
# ------------------------------------------------------------------------
import importlib
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "top"))

top = importlib.import_module("top")
settle = importlib.import_module("settle")
TIMING = top.controller_timing()
VDD = 1.8


# ========================================================================
# Words and schedule
# ========================================================================

def test_words_have_their_weights():
    assert bin(settle.HEAVY_WORD).count("1") == TIMING["HEAVY_BITS"]
    for weight, word in settle.LIGHT_WORDS.items():
        assert bin(word).count("1") == weight
        assert top.settle_cycles(word, TIMING) == TIMING["LIGHT_WAIT"]
    assert top.settle_cycles(settle.HEAVY_WORD, TIMING) == TIMING["HEAVY_WAIT"]
    assert all(word < 1 << top.CELLS for word in [settle.HEAVY_WORD, *settle.LIGHT_WORDS.values()])


def test_first_request_follows_the_calibration():
    first_edge = top.RESET_CYCLES + 3
    last_search = top.search_cycles(first_edge, TIMING)[-1]
    start = first_edge + settle.calibration_cycles(TIMING) - 1
    assert start - last_search == TIMING["TIE_SETTLE"] + 1
    for plan in settle.PLANS.values():
        requests, _, _, _ = settle.record_schedule(TIMING, plan)
        assert requests[0][0] == start


@pytest.mark.parametrize("name", sorted(settle.PLANS))
def test_requests_follow_each_other(name):
    plan = settle.PLANS[name]
    requests, decisions, labels, end = settle.record_schedule(TIMING, plan)
    assert labels == [label for _, label in plan]
    for (cycle, slot, _), (following, _, _) in zip(requests, requests[1:]):
        assert following == cycle + slot
    assert end == requests[-1][0] + requests[-1][1]
    for cycle, slot, word in requests:
        fires = top.vote_cycles(cycle, word, TIMING)
        assert len(fires) == TIMING["VOTE_FIRES"]
        assert cycle < fires[0] and fires[-1] < cycle + slot
        assert set(fires) <= set(decisions)


def test_each_plan_repeats_its_first_word():
    for plan in settle.PLANS.values():
        assert plan[0][0] == plan[-1][0]
        assert plan[0][1].endswith("_first") and plan[-1][1].endswith("_later")


# ========================================================================
# Deck
# ========================================================================

def test_deck_reads_every_counted_fire():
    requests, decisions, _, end = settle.record_schedule(TIMING, settle.PLANS["heavy"])
    text = settle.record_deck(Path("header.spice"), Path("netlist.spice"), requests, decisions, end, VDD,
                              Path("wrapper.sv"), TIMING)
    stop = float(re.search(r"^tran 5n (\S+)n$", text, re.M)[1])
    assert stop > end * top.PERIOD_NS
    for index, (cycle, _, word) in enumerate(requests):
        for fire, counted in enumerate(top.vote_cycles(cycle, word, TIMING)):
            at = counted * top.PERIOD_NS + top.WINDOW_OPEN_NS - settle.SAMPLE_BEFORE_NS
            for side in "abpn":
                assert re.search(rf"^meas tran {side}{index}_{fire} find v\(\S+\) at={at:g}n$", text, re.M)


# ========================================================================
# Log readers
# ========================================================================

def measure_log(requests, outa, outb):
    lines = []
    for index in range(len(requests)):
        for fire in range(TIMING["VOTE_FIRES"]):
            lines += [f"a{index}_{fire} = {outa(index, fire):.9e}", f"b{index}_{fire} = {outb:.9e}"]
    return "\n".join(lines) + "\n"


def test_differences_in_millivolts():
    requests, _, _, _ = settle.record_schedule(TIMING, settle.PLANS["light"])
    log = measure_log(requests, lambda index, fire: 0.9 + 1e-4 * (index + fire), 0.9)
    found = settle.differences(log, requests, TIMING)
    assert sorted(found) == [0, 1, 2]
    assert found[2] == pytest.approx([0.1 * (2 + fire) for fire in range(TIMING["VOTE_FIRES"])])


def test_missing_measure_fails():
    requests, _, _, _ = settle.record_schedule(TIMING, settle.PLANS["heavy"])
    log = measure_log(requests, lambda index, fire: 0.9, 0.9).replace("a1_3 =", "a1_3 failed")
    with pytest.raises(top.BenchError):
        settle.differences(log, requests, TIMING)


@pytest.mark.parametrize("now, before, low", [(0.0, 1.8, True), (0.0, 0.0, False), (1.8, 1.8, False)])
def test_first_cycle_with_busy_low(now, before, low):
    log = f"busy0_now = {now:.6e}\nbusy0_before = {before:.6e}\n"
    assert settle.first_busy_low(log, 0, VDD) is low
