# ------------------------------------------------------------------------
# test_trim.py  Figures and log readers of the trim bench
# ------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from harness.characterise import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def trips(found=0.3, above=-0.5, below=1.0, low=2.0, high=1.2, held=-0.9):
    return {"found": found, "above": above, "below": below, "low": low, "high": high, "held": held}


# ========================================================================
# Figures
# ========================================================================

def test_known_figures():
    result = trim.figures(30, trips())
    assert result["vos_raw_mv"] == pytest.approx(1.6)
    assert result["vos_trimmed_mv"] == pytest.approx(0.3)
    assert result["trim_step_mv"] == pytest.approx(0.8)
    assert result["vos_held_mv"] == pytest.approx(0.9)
    assert result["trim_code"] == 30


def test_raw_offset_keeps_its_sign():
    result = trim.figures(33, trips(found=-0.3, above=-1.1, below=0.4, low=-1.2, high=-2.0))
    assert result["vos_raw_mv"] == pytest.approx(-1.6)
    assert result["vos_trimmed_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("above, below, step", [(-0.5, 1.0, 0.8), (-0.7, 0.9, 1.0), (-1.0, 0.6, 1.3)])
def test_step_is_the_larger_of_both_neighbours(above, below, step):
    result = trim.figures(30, trips(above=above, below=below))
    assert result["trim_step_mv"] == pytest.approx(step)


@pytest.mark.parametrize("code, above, below", [(30, 31, 29), (0, 1, 1), (63, 62, 62)])
def test_neighbour_codes(code, above, below):
    assert trim.neighbour_codes(code) == (above, below)


def test_trim_gain_known_answer():
    taps = np.column_stack([1.0 + 0.002 * np.arange(64), 1.0 + 0.002 * np.arange(64)[::-1]])
    # TRIMP - TRIMN moves 4 mV a code; the larger input step is 0.8 mV
    assert trim.trim_gain(30, trips(), taps) == pytest.approx(0.2)
    assert trim.trim_gain(30, trips(above=-0.6, below=0.5), taps) == pytest.approx(0.225)


def test_missing_trip_fails():
    partial = trips()
    del partial["above"]
    with pytest.raises(SimulationError, match="above"):
        trim.figures(30, partial)


@pytest.mark.parametrize("code", [-1, 64, 30.5])
def test_invalid_code_fails(code):
    with pytest.raises(SimulationError):
        trim.figures(code, trips())


def test_trip_at_bracket_end_fails():
    # found starts from -1.6 to 1.6 mV; a trip that never crossed ends at an end
    with pytest.raises(SimulationError, match="end of its bracket"):
        trim.figures(30, trips(found=1.58))
    # above is bracketed about found, 1.6 mV either side
    with pytest.raises(SimulationError, match="end of its bracket"):
        trim.figures(30, trips(found=0.3, above=-1.28))


def test_raw_codes_are_bracketed_from_the_found_code():
    # mean step 0.75 mV, code 30 one below code 31
    found = trips()
    assert trim.centre_mv(trim.JOBS[3], found, 30) == pytest.approx(-0.45)
    assert trim.centre_mv(trim.JOBS[4], found, 30) == pytest.approx(1.25)
    assert trim.centre_mv(trim.JOBS[3], found, 40) == pytest.approx(7.05)
    # a prediction that misses by more than the bracket fails the run
    with pytest.raises(SimulationError, match="job low"):
        trim.figures(30, trips(low=-7.0, high=-7.7))


def test_raw_code_centres_match_the_control_language():
    found = trips()
    for job in trim.JOBS[3:]:
        expression = trim.centre_expression(job).replace("abs", "np.abs")
        names = {f"trip_{name}": value for name, value in found.items()}
        assert eval(expression, {"np": np}, {**names, "code": 36}) == pytest.approx(trim.centre_mv(job, found, 36))


def test_held_record_switch(monkeypatch):
    monkeypatch.delenv(trim.HELD_VARIABLE, raising=False)
    assert not trim.held_record()
    monkeypatch.setenv(trim.HELD_VARIABLE, "1")
    assert trim.held_record()
    monkeypatch.setenv(trim.HELD_VARIABLE, "yes")
    with pytest.raises(SimulationError, match="TRIM_HELD"):
        trim.held_record()


def test_trip_not_finite_fails():
    with pytest.raises(SimulationError):
        trim.figures(30, trips(low=float("nan")))


# ========================================================================
# Time step
# ========================================================================

def test_window_source_caps_each_window():
    text = trim.window_source("bench", 2, limiter=False)
    times = [float(word[:-1]) for word in text.replace("+", " ").split() if word.endswith("n")]
    first = [t for t in times if t < 60]
    second = [t for t in times if t > 60]
    close = 20.0 + trim.WINDOW_AFTER_NS
    assert min(first) == pytest.approx(19.9) and max(first) == pytest.approx(close)
    assert min(second) == pytest.approx(99.9) and max(second) == pytest.approx(close + 80.0)
    assert np.max(np.diff(first)) == pytest.approx(trim.STEPS["bench"][0])


def test_bench_mode_limits_and_fine_mode_uses_corners():
    assert "Vgate" in trim.window_source("bench", 2) and "Vstep" not in trim.window_source("bench", 2)
    assert "Vstep" in trim.window_source("fine", 2)
    assert trim.solver_options("bench") == ".options bypass=1"
    assert trim.solver_options("fine") == ".options bypass=0"
    assert any("step_worst" in line for line in trim.transient_lines("bench", 100))
    assert trim.transient_lines("fine", 100) == [trim.tran_line("fine", 100)]


def test_longest_step_is_held_to_the_cap():
    cap = trim.STEPS["bench"][0]
    log = f"section search\nstep_worst = {cap * 0.5e-9}\nsection trips\nstep_worst = {cap * 0.7e-9}\n"
    assert trim.check_steps(log, "bench") == pytest.approx(cap * 0.7e-9)
    assert trim.check_steps(log.split("section trips")[0], "bench") == pytest.approx(cap * 0.5e-9)
    assert trim.check_steps(log, "fine") is None
    with pytest.raises(SimulationError, match="exceeds"):
        trim.check_steps(log.replace(f"{cap * 0.7e-9}", f"{cap * 1.1e-9}"), "bench")
    with pytest.raises(SimulationError, match="step_worst"):
        trim.check_steps("section search\ncode = 3\n", "bench")


def test_step_mode_refuses_an_unknown_mode(monkeypatch):
    monkeypatch.setenv(trim.STEP_MODE_VARIABLE, "coarse")
    with pytest.raises(SimulationError, match="TRIM_STEP"):
        trim.step_mode()
    monkeypatch.setenv(trim.STEP_MODE_VARIABLE, "fine")
    assert trim.step_mode() == "fine"


# ========================================================================
# Logs
# ========================================================================

def levels_log(common=1.2575, step=0.002, probe_rise=(0.0039, 0.0038), outputs=None, differential=0.006):
    nodes = [1.33 + step * k for k in range(trim.CODES)]
    outputs = outputs or (nodes[32], nodes[31])
    lines = ["section common", f"v(outa) = {common + differential / 2}", f"v(outb) = {common - differential / 2}",
             "section outputs", f"v(trimp) = {outputs[0]}", f"v(trimn) = {outputs[1]}", "section taps"]
    lines += [f"v(xdac.n{k}) = {value}" for k, value in enumerate(nodes)]
    lines += ["section probep", f"v(trimp) = {outputs[0] + probe_rise[0]}",
              "section proben", f"v(trimn) = {outputs[1] + probe_rise[1]}"]
    return "\n".join(lines) + "\n"


def test_levels_read():
    common, taps, ohms = trim.read_levels(levels_log())
    assert common == pytest.approx(1.2575)
    assert taps.shape == (64, 2)
    assert taps[63, 0] - taps[0, 0] == pytest.approx(0.126)
    assert taps[0, 1] == pytest.approx(taps[63, 0])
    assert taps[0, 1] > taps[63, 1]
    assert ohms == pytest.approx([390e3, 380e3])


def test_differential_read_with_its_sign():
    assert trim.read_differential(levels_log(differential=-0.0042)) == pytest.approx(-0.0042)


def test_levels_without_the_second_array_fail():
    text = "\n".join(line for line in levels_log().splitlines() if not line.startswith("v(outb)"))
    with pytest.raises(SimulationError, match="outb"):
        trim.read_levels(text)


def test_levels_missing_tap_fails():
    text = levels_log().replace("v(xdac.n17) =", "v(xdac.x17) =")
    with pytest.raises(SimulationError, match="n17"):
        trim.read_levels(text)


def test_levels_outputs_off_their_taps_fail():
    with pytest.raises(SimulationError, match="differ from their taps"):
        trim.read_levels(levels_log(outputs=(1.33 + 0.002 * 32 + 1e-4, 1.33 + 0.002 * 31)))


def test_levels_taps_out_of_order_fail():
    text = levels_log().replace(f"v(xdac.n40) = {1.33 + 0.002 * 40}", "v(xdac.n40) = 1.0")
    with pytest.raises(SimulationError, match="do not rise"):
        trim.read_levels(text)


def test_levels_probe_that_does_not_raise_fails():
    with pytest.raises(SimulationError, match="probe current"):
        trim.read_levels(levels_log(probe_rise=(0.0039, -0.001)))


def test_levels_common_mode_out_of_range_fails():
    with pytest.raises(SimulationError, match="common mode"):
        trim.read_levels(levels_log(common=0.05))


TRIM_LOG = """section search
code = 3.1000000000e+01
word_b5 = 2.5500000000e+02
word_b4 = 0.0000000000e+00
word_b3 = 3.1000000000e+01
word_b2 = 2.5500000000e+02
word_b1 = 2.5500000000e+02
word_b0 = 1.5000000000e+01
word_centre = 1.2700000000e+02
section trips
trip_found = 5.2734375000e-01
trip_above = -2.929687500e-01
trip_below = 1.3496093750e+00
trip_low = 5.0781250000e-01
trip_high = -2.890625000e-01
trip_held = -1.113281250e+00
word_found = 1.2000000000e+02
word_above = 3.0000000000e+00
word_below = 9.0000000000e+01
word_low = 6.0000000000e+02
word_high = 1.7000000000e+01
word_held = 2.0000000000e+00
"""


def test_trim_log_read():
    code, found = trim.read_trim(TRIM_LOG, held_code=29)
    assert code == 31
    assert found["found"] == pytest.approx(0.52734375)
    assert found["high"] == pytest.approx(-0.2890625)
    assert found["held"] == pytest.approx(-1.11328125)
    result = trim.figures(code, found)
    assert result["vos_raw_mv"] == pytest.approx(0.109375)
    assert result["trim_step_mv"] == pytest.approx(0.8222656)


def test_trim_log_without_a_held_code_has_no_held_trip():
    text = TRIM_LOG.replace("trip_held = -1.113281250e+00\n", "").replace("word_held = 2.0000000000e+00\n", "")
    code, found = trim.read_trim(text)
    assert "held" not in found
    assert "vos_held_mv" not in trim.figures(code, found)
    assert "held" not in trim.read_decisions(text)


def test_trim_log_without_held_fails_when_a_held_code_was_asked():
    text = TRIM_LOG.replace("trip_held = -1.113281250e+00\n", "")
    with pytest.raises(SimulationError, match="trip_held"):
        trim.read_trim(text, held_code=29)


def test_trim_log_garbled_fails():
    with pytest.raises(SimulationError):
        trim.read_trim(TRIM_LOG.replace("5.0781250000e-01", "5.07e-01x"), held_code=29)


def test_trim_log_without_search_fails():
    with pytest.raises(SimulationError, match="search"):
        trim.read_trim(TRIM_LOG.replace("section search\n", ""), held_code=29)


def test_decisions_read():
    words = trim.read_decisions(TRIM_LOG)
    assert words["search_b5"] == 255 and words["search_b0"] == 15
    assert words["search_centre"] == 127
    assert words["found"] == 120 and words["held"] == 2
    assert len(words) == 13


def test_decisions_missing_word_fails():
    with pytest.raises(SimulationError, match="word_b3"):
        trim.read_decisions(TRIM_LOG.replace("word_b3", "word_x3"))


def test_search_only_log_read():
    assert trim.read_search(TRIM_LOG.split("section trips")[0]) == 31
    with pytest.raises(SimulationError):
        trim.read_search(TRIM_LOG.replace("code = 3.1", "code = 7.1"))


def test_record_variables_are_read_in_millivolts(monkeypatch):
    monkeypatch.setenv(trim.TIE_VARIABLE, "36")
    monkeypatch.setenv(trim.SHIFT_VARIABLE, "-21")
    assert trim.tie_differential(0.004) == pytest.approx(0.036)
    assert trim.operating_shift() == pytest.approx(-0.021)
    monkeypatch.delenv(trim.TIE_VARIABLE)
    monkeypatch.delenv(trim.SHIFT_VARIABLE)
    assert trim.tie_differential(0.004) == pytest.approx(0.004)
    assert trim.operating_shift() == 0.0
    monkeypatch.setenv(trim.SHIFT_VARIABLE, "high")
    with pytest.raises(trim.SimulationError, match=trim.SHIFT_VARIABLE):
        trim.operating_shift()


# ========================================================================
# Span
# ========================================================================

def test_span_known_answer():
    # raw 1.6 mV and mean step 0.75 mV: codes 0 and 63 predicted 23.625 mV either side
    found = {**trips(), "zero": 25.0, "full": -22.3}
    assert trim.centre_mv(trim.SPAN_JOBS[0], found, 30) == pytest.approx(1.6 + 31.5 * 0.75)
    assert trim.centre_mv(trim.SPAN_JOBS[1], found, 30) == pytest.approx(1.6 - 31.5 * 0.75)
    result = trim.figures(30, found)
    assert result["trim_span_low_mv"] == pytest.approx(23.4)
    assert result["trim_span_high_mv"] == pytest.approx(23.9)
    assert result["trim_half_span_mv"] == pytest.approx(23.4)


def test_span_figures_need_both_ends():
    result = trim.figures(30, {**trips(), "zero": 25.0})
    assert "trim_half_span_mv" not in result


def test_span_trip_at_its_bracket_end_fails():
    with pytest.raises(SimulationError):
        trim.figures(30, {**trips(), "zero": 25.0, "full": 1.6 - 31.5 * 0.75 - 3.2})


@pytest.mark.parametrize("value, amps", [("", 1.0), ("0.8", 0.8), ("1.2", 1.2)])
def test_iref_override(monkeypatch, value, amps):
    monkeypatch.setenv(trim.IREF_VARIABLE, value)
    assert trim.iref_ua() == amps


@pytest.mark.parametrize("value", ["0.1", "x", "5"])
def test_iref_override_refused(monkeypatch, value):
    monkeypatch.setenv(trim.IREF_VARIABLE, value)
    with pytest.raises(SimulationError):
        trim.iref_ua()


def test_span_jobs_only_when_asked():
    assert [job.name for job in trim.session_jobs(None)] == ["found", "above", "below", "low", "high"]
    assert [job.name for job in trim.session_jobs(None, span=True)][-2:] == ["zero", "full"]
