# ------------------------------------------------------------------------
# test_timestep.py  Decision readers of the step check
# ------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("timestep", ROOT / "benches" / "trim" / "timestep.py")
timestep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timestep)

DECISIONS = "search_b5 16777215\nsearch_b4 0\nfound 230\nabove 78\n"


def test_decisions_read():
    words = timestep.read_decisions(DECISIONS)
    assert words == {"search_b5": 16777215, "search_b4": 0, "found": 230, "above": 78}


@pytest.mark.parametrize("text", ["", "found\n", "found 2.5\n", "found 1\nfound 2\n", "found -3\n"])
def test_garbled_decisions_fail(text):
    with pytest.raises(timestep.CheckError):
        timestep.read_decisions(text)


def test_same_words_differ_nowhere():
    words = timestep.read_decisions(DECISIONS)
    assert timestep.differing(words, dict(words)) == []


def test_differing_words_in_either_order():
    bench = timestep.read_decisions(DECISIONS)
    fine = {**bench, "found": 231}
    assert timestep.differing(bench, fine) == ["found"]
    assert timestep.differing(fine, bench) == ["found"]


def test_word_held_by_one_run_only_differs():
    bench = timestep.read_decisions(DECISIONS)
    fine = {**bench, "held": 5}
    assert timestep.differing(bench, fine) == ["held"]
    assert timestep.differing(fine, bench) == ["held"]


def test_fires_counted():
    # two search steps of 7 fires; found and above bisect 3.2 mV to
    # 0.05 mV in 6 trials each
    assert timestep.fires(timestep.read_decisions(DECISIONS)) == 2 * 7 + 6 + 6
    with pytest.raises(timestep.CheckError):
        timestep.fires({"unknown": 3})


def test_figure_read_takes_the_last_print():
    log = "q_word = 1.0\nother = 3\nconst.q_word = 4.3690000000e+04\n"
    assert timestep.read_figure(log, "q_word") == 43690
    assert timestep.read_figure("const.not_q_word = 2\nq_word = 5\n", "q_word") == 5


def test_missing_or_garbled_figure_fails():
    with pytest.raises(timestep.CheckError, match="prints no q_word"):
        timestep.read_figure("q_errors = 0\n", "q_word")
    with pytest.raises(timestep.CheckError, match="not a number"):
        timestep.read_figure("q_word = 4x\n", "q_word")


def test_judge_separates_near_trips_from_changed_decisions():
    # found resolves to 0.05 mV, so two runs 0.08 mV apart are near
    near, changed = timestep.judge(["found", "low", "search_b3"],
                                   {"found": 0.31, "low": 2.50}, {"found": 0.23, "low": 2.90})
    assert near == pytest.approx({"found": 0.08})
    assert changed == ["low", "search_b3"]


def test_judge_in_either_order():
    near, changed = timestep.judge(["high"], {"high": 1.85}, {"high": 1.70})
    assert near == pytest.approx({"high": 0.15}) and changed == []
    near, changed = timestep.judge(["high"], {"high": 1.70}, {"high": 1.85})
    assert near == pytest.approx({"high": 0.15}) and changed == []
    near, changed = timestep.judge(["high"], {"high": 1.70}, {"high": 1.95})
    assert near == {} and changed == ["high"]


def test_judge_without_trip_points_counts_as_changed():
    near, changed = timestep.judge(["held"], {}, {"held": 0.5})
    assert near == {} and changed == ["held"]


def test_divergence_known_answer():
    # low bisects -6.4 to 6.4 mV in 7 trials; 0111011 and 0111100 part at
    # the fifth trial, whose input is 0.4 mV
    assert timestep.divergence_mv("low", 0b0111011, 0b0111100, 0.0) == pytest.approx(0.4)
    assert timestep.divergence_mv("low", 0b0111100, 0b0111011, 0.0) == pytest.approx(0.4)
    # high is bracketed 1.6 mV about its centre and parts at its last trial
    assert timestep.divergence_mv("high", 0b10011, 0b10010, 1.0) == pytest.approx(0.7)


def test_divergence_of_equal_words_fails():
    with pytest.raises(timestep.CheckError):
        timestep.divergence_mv("found", 120, 120, 0.0)


def test_fine_window_corners():
    times = [float(word[:-1]) for word in timestep.fine_window().replace("+", " ").split()
             if word.endswith("n")]
    assert times[0] == pytest.approx(19.9) and times[-2] == pytest.approx(22.0) and times[-1] == 80
    assert len(times) == 2.1 / 0.005 + 2


def test_fine_comparator_replaces_step_and_window(tmp_path, monkeypatch):
    monkeypatch.setattr(timestep, "ROOT", tmp_path)
    deck = tmp_path / "comparator.sp"
    deck.write_text("t\n.include ../cells/tk_array.spice\nVstep tick 0 PWL(0 0 19.90n 0\n+ 80n 0) r=0\n"
                    "tran 0.5n 1305n 0 1n\n")
    monkeypatch.setattr(timestep, "COMPARATOR_DECK", deck)
    folder = tmp_path / "build"
    folder.mkdir()
    timestep.fine_comparator(folder)
    text = (folder / "comparator_fine.sp").read_text()
    assert "tran 0.5n 1305n 0 0.25n" in text and "19.905n" in text
    assert ".include ../cells/tk_array.spice" in text
    deck.write_text("t\ntran 0.5n 1305n 0 1n\n")
    with pytest.raises(timestep.CheckError, match="Vstep"):
        timestep.fine_comparator(folder)


MISSED_ROW = "row offset_raw, missed on the schematic: 7.34 mV (at most 6) at ff_hot\n"
MET_ROW = "row offset_trimmed, met on the schematic: 0.3 mV (at most 1.2) at ff_hot\n"


@pytest.mark.parametrize("code, text, rows, fails", [
    (1, MET_ROW + MISSED_ROW, False, False),   # a row's verdict over two samples is not judged
    (1, MET_ROW + MISSED_ROW, True, True),
    (0, MET_ROW, True, False),
    (1, "1 of 2 runs failed: ngspice exited with 1\n" + MET_ROW, False, True),
    (1, "row offset_raw, not measured\n", False, True),
    (1, "bench trim: could not start\n", False, True),
    (0, "comparator_fine ff_hot: q_word=61680\n", True, False),   # a bench that no row names
    (1, "comparator_fine ff_hot: q_word=61680\n", True, True),
])
def test_record_runs_judged_by_their_runs(monkeypatch, code, text, rows, fails):
    done = timestep.subprocess.CompletedProcess([], code, text)
    monkeypatch.setattr(timestep.subprocess, "run", lambda *args, **kwargs: done)
    if fails:
        with pytest.raises(timestep.CheckError):
            timestep.signoff("c.toml", "trim", "ff_hot", Path("out"), 2, rows=rows)
    else:
        timestep.signoff("c.toml", "trim", "ff_hot", Path("out"), 2, rows=rows)
