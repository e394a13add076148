# ------------------------------------------------------------------------
# test_logic_bench.py  Readers of the logic bench and flow logs
# ------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("run_logic", "benches/logic/run_logic.py")
flow = load("run_flow", "flow/run_flow.py")


# ========================================================================
# Logic bench
# ========================================================================

def test_count_read_from_log():
    text = "FAIL 120 ns: vote on 4 ones of 7\nfailures = 2\n$finish called\n"
    assert logic.read_count(text, "failures") == 2
    assert logic.read_count("reset_unknown_outputs = 0\n", "reset_unknown_outputs") == 0


def test_count_needs_exact_name():
    text = "reset_failures = 3\nfailures = 1\n"
    assert logic.read_count(text, "failures") == 1


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = x\n", "failures = -1\n",
                                  "failures = 1.5\n", "failures = 0\nfailures = 0\n"])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")


def test_lint_messages_counted():
    text = ("%Warning-WIDTHTRUNC: a.sv:3:5: truncated\n"
            "   note: in instance\n"
            "%Error: a.sv:9:1: syntax\n"
            "- V e r i l a t i o n   R e p o r t\n")
    assert logic.lint_messages(text) == 2
    assert logic.lint_messages("- V e r i l a t i o n   R e p o r t\n") == 0


# ========================================================================
# Flow
# ========================================================================

def test_derate_is_smaller_side():
    assert flow.derate_percent("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n") \
        == pytest.approx(5.0)
    assert flow.derate_percent("set_timing_derate -early 0.97\nset_timing_derate -late 1.10\n") \
        == pytest.approx(3.0)
    assert flow.derate_percent("set_timing_derate -early 0.90\nset_timing_derate -late 1.04\n") \
        == pytest.approx(4.0)


def test_derate_missing_fails():
    with pytest.raises(ValueError):
        flow.derate_percent("set_timing_derate -late 1.05\n")


def test_slack_read_at_each_corner():
    text = ("sta slow setup 12.2031\nsta slow hold  0.4150\n"
            "sta fast setup 41.0090\nsta fast hold  0.0940\n"
            "Endpoint  Slack\n")
    assert flow.corner_slacks(text) == {("slow", "setup"): pytest.approx(12.2031),
                                        ("slow", "hold"): pytest.approx(0.415),
                                        ("fast", "setup"): pytest.approx(41.009),
                                        ("fast", "hold"): pytest.approx(0.094)}


def test_worst_slack_in_both_orders():
    slow_worse = ("sta slow setup 1.5000\nsta slow hold  0.3000\n"
                  "sta fast setup 9.0000\nsta fast hold  -0.0200\n")
    assert flow.worst_slacks(flow.corner_slacks(slow_worse)) == pytest.approx((1.5, -0.02))
    fast_worse = ("sta slow setup 9.0000\nsta slow hold  -0.0200\n"
                  "sta fast setup 1.5000\nsta fast hold  0.3000\n")
    assert flow.worst_slacks(flow.corner_slacks(fast_worse)) == pytest.approx((1.5, -0.02))


@pytest.mark.parametrize("text", ["", "sta slow setup 1.0\nsta slow hold  1.0\n",
                                  "sta slow setup 1.0\nsta slow hold  1.0\nsta fast setup 1.0\n",
                                  "sta slow setup 1.0\nsta slow hold  1.0\nsta fast setup 1.0\n"
                                  "sta fast hold  1.0\nsta fast hold  2.0\n"])
def test_missing_corner_fails(text):
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("value", ["INF?", "nan", "inf", "1e+30", "1000000000000000019884624838656.0000"])
def test_garbled_slack_fails(value):
    text = f"sta slow setup 1.0\nsta slow hold  {value}\nsta fast setup 1.0\nsta fast hold  1.0\n"
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks({})


def test_route_violations_read():
    metrics = {"detailedroute__route__drc_errors__iter:0": 207,
               "detailedroute__route__drc_errors": 3}
    assert flow.route_violations(json.dumps(metrics)) == 3


def test_route_violations_missing_fails():
    with pytest.raises(ValueError):
        flow.route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    with pytest.raises(ValueError):
        flow.route_violations("{ not json")
