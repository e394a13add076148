# ------------------------------------------------------------------------
# test_top.py  Decision windows and time-step record of the top bench
# ------------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "top"))

top = importlib.import_module("top")
timestep = importlib.import_module("timestep")
TIMING = top.controller_timing()


# ========================================================================
# Decision windows
# ========================================================================

# six search steps and the centring step
def test_search_fires_known():
    search, votes = top.decision_cycles([], TIMING)
    assert len(search) == 56
    assert search[:8] == list(range(55, 63))
    assert search[40:48] == list(range(175, 183))
    assert search[-8:] == list(range(199, 207))
    assert votes == []


def test_vote_fires_known():
    light, heavy = 1 << 17, (1 << 20) - 1
    _, votes = top.decision_cycles([(190, 78, light), (268, 21, heavy), (289, 4, 0)], TIMING)
    assert votes == [list(range(255, 262)), list(range(278, 285))]


def test_missing_constant_fails(monkeypatch, tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    text = (ROOT / "rtl/tk_ctrl.sv").read_text()
    (rtl / "tk_ctrl.sv").write_text(re.sub(r"localparam int VOTE_FIRES .*", "", text))
    monkeypatch.setattr(top, "ROOT", tmp_path)
    with pytest.raises(top.BenchError, match="VOTE_FIRES"):
        top.controller_timing()


def test_step_cap_corners():
    text = top.step_cap_source([10, 12], 0.02, limiter=False)
    times = [float(value) for value in re.findall(r"([\d.]+)n ", text)]
    corners = round(top.WINDOW_NS / 0.02) + 1
    assert len(times) == 2 * corners
    window = np.array(times[:corners])
    assert window[0] == pytest.approx(10 * top.PERIOD_NS + top.WINDOW_OPEN_NS)
    assert np.allclose(np.diff(window), 0.02)
    assert np.all(np.diff(times) > 0)
    assert "Rstep  tick  0" in text


def test_step_limiter_gates_each_window():
    text = top.step_cap_source([12, 10, 12], 0.02)
    times = [float(value) for value in re.findall(r"([\d.]+)n ", text.split("Bsin")[0])]
    opening = 10 * top.PERIOD_NS + top.WINDOW_OPEN_NS
    assert len(times) == 8
    assert times[0] == pytest.approx(opening - 0.2)
    assert times[2] == pytest.approx(opening + top.WINDOW_NS)
    assert times[4] == pytest.approx(opening + 2 * top.PERIOD_NS - 0.2)
    assert "Bsin" in text and "Bcos" in text


def test_longest_windowed_step_over_the_cap_fails():
    assert top.STEP_CAP_NS in (0.02, 0.04)
    with pytest.raises(ValueError, match="exceeds"):
        top.stepcap.check_cap(top.STEP_CAP_NS * 1.2e-9, top.STEP_CAP_NS)


# Q stays high, so the search ends at code 0 and the centring step runs.
FIRES_BENCH = """`timescale 1ns/1ps
module fires_tb;
    logic clk = 0, rst_n = 0, recal = 0, start = 0, q = 1;
    logic [59:0] challenge = '0;
    logic [59:0] seln;
    logic [5:0] trimp, trimn;
    logic cal, caln, response, valid, busy, cal_done, cal_rail, err, clk_en;
    tk_ctrl dut (.*);
    always begin #40 clk = 1; #40 clk = 0; end
    always @(posedge clk) if (dut.state == 3'd2) $display("fire %0d", $rtoi(($realtime - 40) / 80));
    always @(posedge clk) if (clk_en) $display("enabled %0d", $rtoi(($realtime - 40) / 80));
    initial begin
        #{release} rst_n = 1;
{requests}
        #200 $finish;
    end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_transient_keeps_the_tolerance():
    options = top.TRANSIENT_OPTIONS.split()
    assert options[0] == ".options"
    assert not any(option.startswith(("reltol", "abstol", "vntol", "chgtol")) for option in options)


def test_record_reference_is_finer():
    (fine, fine_cap, fine_options, fine_limiter), (bench, bench_cap, bench_options, bench_limiter) = timestep.RUNS
    assert bench_cap == top.STEP_CAP_NS and bench_options == top.TRANSIENT_OPTIONS
    assert fine_cap < bench_cap
    assert "xtrtol" not in fine_options and "bypass=0" in fine_options
    assert bench_limiter and not fine_limiter


def test_windows_follow_the_controller(tmp_path):
    requests, end_cycle = top.schedule(top.challenges(), TIMING)
    lines, now = [], top.RESET_CYCLES * top.PERIOD_NS + top.EDGE_NS
    for cycle, _, word in requests:
        at = (cycle - 2) * top.PERIOD_NS + top.EDGE_NS
        lines.append(f"        #{at - now:g} challenge = 60'h{word:015x};")
        lines.append(f"        #{2 * top.PERIOD_NS:g} start = 1;")
        lines.append(f"        #{top.PERIOD_NS:g} start = 0;")
        now = at + 3 * top.PERIOD_NS
    lines.append(f"        #{end_cycle * top.PERIOD_NS - now:g};")
    bench = tmp_path / "fires_tb.sv"
    bench.write_text(FIRES_BENCH.format(release=top.RESET_CYCLES * top.PERIOD_NS + top.EDGE_NS,
                                        requests="\n".join(lines)))
    binary = tmp_path / "fires.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "fires_tb", "-o", str(binary), str(bench),
                    str(ROOT / "rtl/tk_ctrl.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    counted = [int(value) for value in re.findall(r"^fire (\d+)", output, re.M)]
    enabled = {int(value) for value in re.findall(r"^enabled (\d+)", output, re.M)}
    search, votes = top.decision_cycles(requests, TIMING)
    assert counted == search + sum(votes, [])
    # every counted decision is fired, and nothing fires before the search
    assert set(counted) <= enabled
    assert min(enabled) == search[0] - TIMING["WARMUP_FIRES"]


# ========================================================================
# Time-step record
# ========================================================================

# the search keeps 0b010111; five ones of eight at the half step keep it, four raise it
@pytest.mark.parametrize("centring, code", [([1, 1, 1, 1, 1, 0, 0, 0], 0b010111),
                                            ([1, 1, 1, 1, 0, 0, 0, 0], 0b011000)])
def test_search_code_known(centring, code):
    answers = [1] * 8 + [0] * 8 + [1, 1, 1, 1, 1, 0, 0, 0] + [1, 1, 1, 1, 0, 0, 0, 0] + [0] * 16 + centring
    assert timestep.search_code(answers, TIMING) == code


@pytest.mark.parametrize("centring", [[0] * 8, [1] * 8])
def test_search_code_skips_centring_at_the_top(centring):
    assert timestep.search_code([0] * 48 + centring, TIMING) == 63


def test_search_code_short_fails():
    with pytest.raises(top.BenchError):
        timestep.search_code([0] * 48, TIMING)


def fire(label, q, difference):
    return {"label": label, "q": q, "difference": difference}


@pytest.mark.parametrize("order", [0, 1])
def test_compare_flags_either_order(order):
    first = [fire("a", 1, 0.9), fire("b", 0, -0.9), fire("c", 1, 0.9)]
    second = [fire("a", 1, 0.9), fire("b", 1, 0.9), fire("c", 1, -0.9)]
    runs = (first, second) if order == 0 else (second, first)
    assert timestep.compare(*runs) == ["b", "c"]


def test_compare_different_fires_fails():
    with pytest.raises(top.BenchError):
        timestep.compare([fire("a", 1, 0.9)], [fire("b", 1, 0.9)])


def wave_file(path, time, columns):
    rows = []
    for index, moment in enumerate(time):
        row = []
        for column in columns:
            row += [moment, column[index]]
        rows.append(" ".join(f"{value:.6e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def test_decisions_from_waves(tmp_path):
    cycle = 3
    opening = cycle * top.PERIOD_NS + top.WINDOW_OPEN_NS
    steps = round(top.WINDOW_NS / 0.02)
    time = np.concatenate([np.linspace(0, opening, 50),
                           opening + np.arange(1, steps + 1) * 0.02,
                           np.linspace(opening + top.WINDOW_NS + 0.1, (cycle + 1) * top.PERIOD_NS + 5, 30)])
    lp = np.full_like(time, 1.8)
    ln = np.where(time < opening + 0.5, 1.8, np.maximum(0.0, 1.8 - (time - opening - 0.5) * 4))
    q = np.where(time < opening + 0.8, 0.0, 1.8)
    wave_file(tmp_path / "waves.txt", time * 1e-9, [lp, ln, q])
    time_ns, values = timestep.read_waves(tmp_path / "waves.txt")
    found = timestep.decisions(time_ns, values, [("search0.0", cycle)], 1.8)[0]
    assert found["q"] == 1
    assert found["difference"] == pytest.approx(1.8)
    assert found["resolved"]
    assert found["points"] == steps + 1
    assert found["max_step_ps"] == pytest.approx(20.0, abs=0.01)
    assert found["growth_step_ps"] == pytest.approx(20.0, abs=0.01)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "waves.txt").write_text("0 1 0\n1e-9 1\n")
    with pytest.raises(top.BenchError):
        timestep.read_waves(tmp_path / "waves.txt")


def test_short_run_fails(tmp_path):
    time = np.linspace(0, 100e-9, 20)
    wave_file(tmp_path / "waves.txt", time, [time * 0, time * 0, time * 0])
    time_ns, values = timestep.read_waves(tmp_path / "waves.txt")
    with pytest.raises(top.BenchError, match="does not reach"):
        timestep.decisions(time_ns, values, [("search0.0", 3)], 1.8)


def test_mismatch_header():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 70\n"
    text = timestep.mismatch_header(header, 1)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=1 reltol=1e-4" in text
    with pytest.raises(top.BenchError):
        timestep.mismatch_header(".temp 70\n", 1)


# ========================================================================
# Controller in co-simulation
# ========================================================================

def kit_header(folder):
    """The kit at typical, as the sign-off header loads it, for a deck of standard cells."""
    library = Path(top.os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.param vdd=1.8\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no macro cells\n")
    return header, netlist


def prepared_run(folder):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    header, netlist = kit_header(folder)
    return header, netlist, top.build_controller(folder)


def test_wrapper_names_the_controller_in_the_run_folder():
    text = (ROOT / "benches/include/tk_ctrl_cosim.spice").read_text()
    assert f'sim_args=["{top.CONTROLLER}"]' in text
    assert "/" not in top.CONTROLLER


def test_controller_loads_under_a_folder_with_capitals(tmp_path, monkeypatch):
    folder = tmp_path / "Projects" / "TraitKey" / "Run"
    header, netlist, wrapper = prepared_run(folder)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    values = top.check_controller(header, netlist, 1.8, wrapper, folder)
    assert values["busy_v"] > 0.9


def test_missing_controller_stops_naming_it(tmp_path):
    folder = tmp_path / "Projects" / "TraitKey" / "Run"
    header, netlist, wrapper = prepared_run(folder)
    (folder / top.CONTROLLER).unlink()
    with pytest.raises(top.BenchError, match=re.escape(top.CONTROLLER)):
        top.check_controller(header, netlist, 1.8, wrapper, folder)


def test_unloadable_controller_stops_naming_it(tmp_path, monkeypatch):
    folder = tmp_path / "Projects" / "TraitKey" / "Run"
    header, netlist, wrapper = prepared_run(folder)
    (folder / top.CONTROLLER).write_text("not a compiled design\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    with pytest.raises(top.BenchError, match=re.escape(top.CONTROLLER)):
        top.check_controller(header, netlist, 1.8, wrapper, folder)


def test_controller_held_in_reset_stops_naming_it(tmp_path, monkeypatch):
    folder = tmp_path / "Projects" / "TraitKey" / "Run"
    header, netlist, wrapper = prepared_run(folder)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    monkeypatch.setattr(top, "RESET_CYCLES", 100)
    with pytest.raises(top.BenchError, match=re.escape(top.CONTROLLER)):
        top.check_controller(header, netlist, 1.8, wrapper, folder)


def test_wrong_design_stops_naming_the_controller(tmp_path, monkeypatch):
    folder = tmp_path / "Projects" / "TraitKey" / "Run"
    header, netlist, wrapper = prepared_run(folder)
    source = folder / "other.sv"
    source.write_text("module other(input logic a, output logic b);\n    assign b = a;\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / top.CONTROLLER), str(source)], check=True)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    with pytest.raises(top.BenchError, match=re.escape(top.CONTROLLER)):
        top.check_controller(header, netlist, 1.8, wrapper, folder)


class StopAfterCheck(Exception):
    pass


def test_top_bench_gets_past_the_controller_check_under_capitals(tmp_path, monkeypatch):
    folder = tmp_path / "Projects" / "TraitKey" / "Run"
    folder.mkdir(parents=True)
    header, netlist = kit_header(folder)
    checked = []

    def stop(*_):
        checked.append((folder / "controller_check.log").is_file())
        raise StopAfterCheck

    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(top, "characterise", stop)
    with pytest.raises(StopAfterCheck):
        top.main()
    assert checked == [True]


def test_clock_edge_is_centred_on_the_window_opening():
    line = top.clock_source("Vclk", "clk", 1.8)
    rise, ramp = (float(value) for value in re.search(r"PULSE\(0 1\.8 ([\d.]+)n ([\d.]+)n", line).groups())
    assert rise + ramp / 2 == pytest.approx(top.WINDOW_OPEN_NS)
    assert ramp <= 0.2


def test_every_wrapper_output_has_one_driver():
    text = (ROOT / "benches/include/tk_ctrl_cosim.spice").read_text()
    resistive = ([f"SELN{i}" for i in range(60)] + [f"D{side}{bit}" for side in "PN" for bit in range(6)]
                 + ["RESPONSE", "VALID", "BUSY", "CAL_DONE", "CAL_RAIL", "ERR"])
    buffered = ["CAL", "CLK_EN"]
    for pin in resistive + buffered:
        resistors = re.findall(rf"(?m)^Rdrv_\w+\s+\w+\s+{pin}\s+1k\s*$", text)
        cells = re.findall(rf"(?m)^Xbuf_\w+\s+\w+\s+VSSD VSSD VDDD VDDD\s+{pin}\s+sky130_fd_sc_hd__buf_2\s*$", text)
        assert (len(resistors), len(cells)) == ((1, 0) if pin in resistive else (0, 1)), pin
    assert re.search(r"(?m)^X\w+\s+\w+\s+VSSD VSSD VDDD VDDD\s+CALN\s+sky130_fd_sc_hd__inv_2", text)


# ========================================================================
# Near-margin words
# ========================================================================

def random_cells(seed, shift_volts=0.0):
    generator = np.random.default_rng(seed)
    volts = {array: 1.3 + 0.02 * generator.standard_normal(top.CELLS) for array in "ab"}
    volts["a"] = volts["a"] + shift_volts
    amps = {array: 40e-9 * np.exp(0.3 * generator.standard_normal(top.CELLS)) for array in "ab"}
    return volts, amps, {"a": 0.035, "b": 0.035}


def test_near_words_lie_in_the_band_at_both_conditions():
    point, nominal = random_cells(1), random_cells(1)
    nominal[0]["a"] = nominal[0]["a"] + 0.0005
    words = top.near_margin_words(point, nominal)
    assert len(words) == top.NEAR_WORDS == len(set(words))
    low, high = top.NEAR_BAND_MV
    for word in words:
        at_point = top.model_differential_mv(point, word)
        at_nominal = top.model_differential_mv(nominal, word)
        assert low < abs(at_point) <= high and low < abs(at_nominal) <= high
        assert at_point * at_nominal > 0


def test_near_words_missing_fails():
    far = random_cells(2, shift_volts=0.05)
    with pytest.raises(top.BenchError, match="model margin"):
        top.near_margin_words(far, far, count=2)


def test_near_words_follow_the_eight():
    timing = TIMING
    near = [(1 << 30) - 1, (1 << 40) - 1]
    requests, _ = top.schedule(top.challenges(), timing, near)
    assert [word for _, _, word in requests][-2:] == near
    assert [word for _, _, word in requests][3] == 0
    assert len(requests) == 11


def test_settled_deck_selects_each_word():
    text = top.settled_deck("header.spice", "cells.spice", [0b101, 1 << 59], 1.8)
    assert text.count("\nop\n") == 3
    assert "alter vs0 dc = 0\nalter vs1 dc = 1.8\nalter vs2 dc = 0" in text
    assert "alter vs59 dc = 0\nop\nlet settled1" in text
