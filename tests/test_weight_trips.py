# ------------------------------------------------------------------------
# test_weight_trips.py  Bisection and log readers of the weight-trips record
# ------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

from harness.characterise import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("weight_trips", ROOT / "benches" / "trim" / "weight_trips.py")
weight_trips = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weight_trips)


def trial_log(q=(1.62,) * 7, dv_first=-0.0793, dv_last=-0.0795, level=0.9508, extra=""):
    lines = ["Circuit: trait-key weight trips", "a_first = 9.5e-01", "section trial"]
    lines += [f"q{k} = {value:.6e}" for k, value in enumerate(q)]
    lines += [f"dv_first = {dv_first:.6e}", f"dv_last = {dv_last:.6e}", f"level_first = {level:.6e}",
              "step_worst = 1.5e-11", extra, ""]
    return "\n".join(lines)


def simulated(trip_x_mv, centre_mv=10.4, dv_mv=-10.4):
    """Search whose trials vote high above trip_x_mv, with a fixed clocked differential."""
    low, high = weight_trips.bracket(centre_mv)
    trials = []
    for _ in range(weight_trips.trial_count()):
        x_mv = (low + high) / 2
        fires = "1111111" if x_mv > trip_x_mv else "0000000"
        trials.append(weight_trips.Trial(x_mv, fires, dv_mv, dv_mv + 0.3, 950.0))
        low, high = weight_trips.next_bracket(low, high, x_mv > trip_x_mv)
    return weight_trips.Search(60, centre_mv, tuple(trials))


# ========================================================================
# Controller timing
# ========================================================================

def localparam(name):
    text = (ROOT / "rtl" / "tk_ctrl.sv").read_text()
    return int(re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+);", text)[1])


def test_timing_is_the_controller_own():
    assert weight_trips.HEAVY_BITS == localparam("HEAVY_BITS")
    assert weight_trips.HEAVY_WAIT == localparam("HEAVY_WAIT")
    assert weight_trips.LIGHT_WAIT == localparam("LIGHT_WAIT")
    assert weight_trips.VOTE_FIRES == localparam("VOTE_FIRES")
    assert weight_trips.VOTE_ONES == localparam("VOTE_ONES")


@pytest.mark.parametrize("weight, first, last", [(1, 65, 71), (4, 65, 71), (8, 10, 16), (60, 10, 16)])
def test_counted_fires(weight, first, last):
    fires = weight_trips.counted_fires(weight)
    assert (fires[0], fires[-1], len(fires)) == (first, last, 7)
    assert weight_trips.request_fires(weight) == last


@pytest.mark.parametrize("ones, high", [(0, False), (3, False), (4, True), (7, True)])
def test_majority_vote(ones, high):
    assert weight_trips.vote(ones) is high


# ========================================================================
# Bracket and bisection
# ========================================================================

def test_bracket_is_centred_on_the_grid():
    low, high = weight_trips.bracket(-78.9034)
    assert (low + high) / 2 == pytest.approx(-78.9)
    assert high - low == pytest.approx(51.2)
    assert weight_trips.trial_count() == 10


def test_probe_centres_the_bracket_on_the_clocked_differential():
    assert weight_trips.probe_x(0.0021) == pytest.approx(0.0)
    assert weight_trips.probe_x(21.786) == pytest.approx(-21.8)
    probe = weight_trips.Trial(0.0, "0000000", -81.48, -81.88, 962.6)
    assert weight_trips.centre_x(probe) == pytest.approx(81.5)


def test_bisection_reaches_the_resolution():
    low, high = weight_trips.bracket(0.0)
    for _ in range(weight_trips.trial_count()):
        low, high = weight_trips.next_bracket(low, high, True)
    assert high - low == pytest.approx(weight_trips.RESOLUTION_MV)


@pytest.mark.parametrize("trip_x", [0.4, 13.33, -12.01])
def test_trip_known_answer(trip_x):
    search = simulated(trip_x)
    assert weight_trips.trip_mv(search) == pytest.approx(trip_x - 10.4, abs=weight_trips.RESOLUTION_MV / 2)


def test_trip_takes_the_clocked_differential_of_the_last_two_trials():
    search = simulated(0.4)
    trials = list(search.trials)
    trials[-1] = weight_trips.Trial(trials[-1].x_mv, trials[-1].fires, -10.0, -9.0, 950.0)
    moved = weight_trips.crossing(weight_trips.Search(60, search.centre_mv, tuple(trials)))
    assert moved.trip - weight_trips.trip_mv(search) == pytest.approx(0.2)
    assert moved.drift == pytest.approx(0.65)


@pytest.mark.parametrize("trip_x", [40.0, -50.0, 35.98])
def test_trip_at_bracket_end_fails(trip_x):
    with pytest.raises(SimulationError, match="end of its bracket"):
        weight_trips.trip_mv(simulated(trip_x))


def test_short_search_fails():
    search = simulated(0.4)
    with pytest.raises(SimulationError, match="trials"):
        weight_trips.trip_mv(weight_trips.Search(60, search.centre_mv, search.trials[:-1]))


def test_predicted_path_is_the_bisection():
    search = simulated(5.55)
    low, high = weight_trips.bracket(search.centre_mv)
    path = weight_trips.predicted_path(low, high, search.word())
    assert path == pytest.approx([trial.x_mv for trial in search.trials])


def test_word_out_of_range_fails():
    with pytest.raises(SimulationError):
        weight_trips.predicted_path(-1.0, 1.0, 1 << weight_trips.trial_count())


def test_shifts_from_weight_60():
    moved = weight_trips.shifts({1: -3.9, 16: -4.45, 60: -4.4})
    assert moved == pytest.approx({1: 0.5, 16: -0.05, 60: 0.0})
    with pytest.raises(SimulationError, match="weight 60"):
        weight_trips.shifts({1: -3.9})


# ========================================================================
# Log readers
# ========================================================================

def test_trial_read():
    trial = weight_trips.read_trial(trial_log(q=(1.62, 0, 1.62, 0, 1.62, 0, 1.62)), 74.9, 1.62)
    assert trial.fires == "1010101" and trial.high
    assert not weight_trips.read_trial(trial_log(q=(0, 0, 0, 1.62, 1.62, 1.62, 0)), 74.9, 1.62).high
    assert trial.dv_first_mv == pytest.approx(-79.3)
    assert trial.dv_last_mv == pytest.approx(-79.5)
    assert trial.level_mv == pytest.approx(950.8)
    assert weight_trips.read_worst_step(trial_log()) == pytest.approx(1.5e-11)


@pytest.mark.parametrize("log", ["", "section static_w1\nstatic_w1 = 1e-3\n",
                                 trial_log().replace("q3 = ", "x3 = "),
                                 trial_log().replace("dv_last = ", "dv_last = abc #"),
                                 trial_log(extra="section trial")])
def test_missing_or_garbled_trial_fails(log):
    with pytest.raises(SimulationError):
        weight_trips.read_trial(log, 0.0, 1.62)


def test_static_read():
    log = "section static_w1\nstatic_w1 = -7.89e-02\nsection static_w60\nstatic_w60 = -4.6e-03\n"
    assert weight_trips.read_static(log, (1, 60)) == pytest.approx({1: -78.9, 60: -4.6})
    with pytest.raises(SimulationError, match="static_w8"):
        weight_trips.read_static(log, (1, 8))


def test_followed_read():
    text = "trip_w1_mv = -4.1\ncentre_w1_mv = 81.50\nword_w1 = 693\nword_w60 = 12\ncentre_w60_mv = -4.05\n"
    assert weight_trips.read_followed(text, (1, 60)) == {1: (81.5, 693), 60: (-4.05, 12)}


@pytest.mark.parametrize("text", ["trip_w1_mv = -4.1\n", "word_w1 = 6.5\n", "word_w1 = 3\nword_w1 = 3\n"])
def test_missing_or_garbled_word_fails(text):
    with pytest.raises(SimulationError, match="word_w1"):
        weight_trips.read_followed(text + "centre_w1_mv = 0.00\n", (1,))


@pytest.mark.parametrize("text", ["", "centre_w1_mv = x\n", "centre_w1_mv = 1.5\ncentre_w1_mv = 1.5\n"])
def test_missing_or_garbled_centre_fails(text):
    with pytest.raises(SimulationError, match="centre_w1_mv"):
        weight_trips.read_followed(text + "word_w1 = 3\n", (1,))


# ========================================================================
# Settings
# ========================================================================

def test_weights_and_seeds_listed(monkeypatch):
    monkeypatch.setenv("TRIP_WEIGHTS", "60,1")
    assert weight_trips.selected_weights() == (1, 60)
    monkeypatch.setenv("TRIP_SEEDS", "1")
    assert weight_trips.seed_searched(1) and not weight_trips.seed_searched(2)


@pytest.mark.parametrize("variable, value, reader", [
    ("TRIP_WEIGHTS", "3", lambda: weight_trips.selected_weights()),
    ("TRIP_WEIGHTS", "1;60", lambda: weight_trips.selected_weights()),
    ("TRIP_SEEDS", "one", lambda: weight_trips.seed_searched(1)),
    ("TRIP_JOBS", "4", lambda: weight_trips.jobs()),
    ("TRIP_JOBS", "0", lambda: weight_trips.jobs())])
def test_bad_setting_fails(monkeypatch, variable, value, reader):
    monkeypatch.setenv(variable, value)
    with pytest.raises(SimulationError, match=variable):
        reader()


# ========================================================================
# Whole bench on a stand-in simulator
# ========================================================================

STATIC_MV = {1: -0.1, 2: -27.2, 4: 14.1, 8: 27.0, 16: -8.6, 30: 7.8, 60: -4.6}
TRIP_MV = {1: -4.1, 2: -4.3, 4: -4.4, 8: -8.0, 16: -4.4, 30: -4.5, 60: -4.4}


def clocked_mv(weight):
    """Clocked differential, 81 mV below the static one at weight 1 and 0.4 mV above it elsewhere."""
    return STATIC_MV[weight] + (-81.0 if weight == 1 else 0.4)


def fake_run(text, folder, name):
    """Logs of a die whose vote flips at TRIP_MV, with a clocked differential that does not follow x."""
    if name == "static":
        return "".join(f"section static_w{weight}\nstatic_w{weight} = {value / 1e3:.9e}\n"
                       for weight, value in STATIC_MV.items())
    weight = int(re.match(r"w(\d+)_", name)[1])
    x_mv = float(re.search(r"(?m)^Vxa\s+muxa\s+outa\s+(\S+)", text)[1]) * 2000
    dv_mv = clocked_mv(weight)
    q = (1.62,) * 7 if x_mv + dv_mv > TRIP_MV[weight] else (0.0,) * 7
    return trial_log(q=q, dv_first=dv_mv / 1e3, dv_last=(dv_mv + 0.1) / 1e3)


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 reltol=1e-4\n.temp 0\n.param vdd=1.62\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0",
                        "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(weight_trips.characterise, "run", fake_run)
    return tmp_path


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_bench_prints_every_weight(signoff_run, capsys):
    weight_trips.main()
    figures = printed(capsys)
    for weight, trip in TRIP_MV.items():
        assert figures[f"trip_w{weight}_mv"] == pytest.approx(trip, abs=0.03)
        assert figures[f"shift_w{weight}_mv"] == pytest.approx(trip - TRIP_MV[60], abs=0.051)
        assert figures[f"dv_w{weight}_mv"] == pytest.approx(clocked_mv(weight))
        assert figures[f"centre_w{weight}_mv"] == pytest.approx(-clocked_mv(weight), abs=0.026)
        assert figures[f"drift_w{weight}_mv"] == pytest.approx(0.1)
    assert figures["shift_worst_mv"] == pytest.approx(3.6, abs=0.051)
    assert figures["shifts_over_limit"] == 1
    lines = (signoff_run / weight_trips.TRIALS_FILE).read_text().splitlines()
    assert len(lines) == len(TRIP_MV) * (1 + weight_trips.trial_count())
    assert sum(line.startswith("probe_w1 0.100 ") for line in lines) == 1


def test_bench_follows_a_word(signoff_run, capsys, monkeypatch):
    weight_trips.main()
    first = capsys.readouterr().out
    (signoff_run / "bench.log").write_text(first)
    names = []
    monkeypatch.setattr(weight_trips.characterise, "run",
                        lambda text, folder, name: names.append(name) or fake_run(text, folder, name))
    monkeypatch.setenv("TRIP_FOLLOW", str(signoff_run / "bench.log"))
    monkeypatch.setenv("TRIP_JOBS", "3")
    monkeypatch.setenv("TRIP_WEIGHTS", "1")
    weight_trips.main()
    figures = printed(capsys)
    assert f"word_w1 = {int(figures['word_w1'])}" in first
    assert f"centre_w1_mv = {figures['centre_w1_mv']:.2f}" in first
    assert "shift_w1_mv" not in figures
    assert len(names) == 1 + weight_trips.trial_count()


def test_fine_step_follows_its_own_bench_search(signoff_run, capsys, monkeypatch):
    names = []
    monkeypatch.setattr(weight_trips.characterise, "run",
                        lambda text, folder, name: names.append(name) or fake_run(text, folder, name))
    monkeypatch.setenv("TRIM_STEP", "fine")
    monkeypatch.setenv("TRIP_FOLLOW", "bench")
    monkeypatch.setenv("TRIP_JOBS", "2")
    monkeypatch.setenv("TRIP_WEIGHTS", "1")
    weight_trips.main()
    figures = printed(capsys)
    assert figures["word_w1"] == figures["bench_word_w1"]
    assert figures["trip_w1_mv"] == figures["bench_trip_w1_mv"]
    count = weight_trips.trial_count()
    assert sum(name.endswith("_fine") for name in names) == count
    assert len(names) == 2 + 2 * count and "w1_probe" in names
    text = (signoff_run / weight_trips.TRIALS_FILE).read_text()
    assert text.count("bench_probe_w1 ") == 1 and "\nprobe_w1 " not in text
    assert text.count("bench_w1 ") == count and text.count("\nw1 ") == count


def test_following_the_bench_at_the_bench_step_fails(signoff_run, monkeypatch):
    monkeypatch.setenv("TRIP_FOLLOW", "bench")
    with pytest.raises(SimulationError, match="another step mode"):
        weight_trips.main()


def test_bench_leaves_out_an_unlisted_seed(signoff_run, capsys, monkeypatch):
    monkeypatch.setenv("TRIP_SEEDS", "2")
    weight_trips.main()
    assert printed(capsys) == {"seed_left_out": 1}


def test_bench_without_a_trip_fails_after_every_other_weight(signoff_run, capsys, monkeypatch):
    monkeypatch.setitem(TRIP_MV, 4, 40.0)
    with pytest.raises(SimulationError, match="weight 4 .* end of its bracket"):
        weight_trips.main()
    figures = printed(capsys)
    assert "trip_w4_mv" not in figures
    assert figures["trip_w1_mv"] == pytest.approx(TRIP_MV[1], abs=0.03)
    assert figures["shift_w8_mv"] == pytest.approx(-3.6, abs=0.051)


def test_bench_with_a_garbled_log_fails(signoff_run, monkeypatch):
    monkeypatch.setattr(weight_trips.characterise, "run",
                        lambda text, folder, name: fake_run(text, folder, name).replace("dv_first", "dv_frist"))
    with pytest.raises(SimulationError, match="dv_first"):
        weight_trips.main()
