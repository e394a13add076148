#!/usr/bin/env python3
# ------------------------------------------------------------------------
# top.py  Whole-macro bench: calibration and voted responses
# ------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from harness.characterise import (NOMINAL_TEMP, NOMINAL_VDD, SimulationError,  # noqa: E402
                                  header_at, header_condition, run, wrap)
from harness import stepcap  # noqa: E402
from tkmodel.divider import output_voltage  # noqa: E402

CELLS = 60
PERIOD_NS = 80.0
EDGE_NS = 45.0
RESET_CYCLES = 5
SEARCH_STEPS = 7
REQUEST_GAP_CYCLES = 1
MARGIN_MV = 3.0
# Near-margin words: model margin within this band at the point and at
# 1.8 V and 27 C, where a shift of the clocked differential from the
# settled one first turns bits.
NEAR_BAND_MV = (3.0, 4.5)
NEAR_WORDS = 8
NEAR_CANDIDATES = 20000
IREF_STEP = 1.1
# Decision windows. The latch grows by e every 27 ps at ff_hot, 31 ps at tt
# and 76 ps at ss_cold, and the drawn comparator decides 3.7 ns after the
# clock at ss_cold, so the slow process takes a longer window at a wider cap.
SLOW_PROCESS = os.environ.get("SIGNOFF_PROCESS", "") == "ss"
STEP_CAP_NS = 0.04 if SLOW_PROCESS else 0.02
WINDOW_OPEN_NS = 40.5
WINDOW_NS = 4.5 if SLOW_PROCESS else 2.5
# Clock source. A fast ramp into the kit's clock buffer, as a clock tree
# delivers it, with its midpoint where the decision window opens. With a
# 1 ns ramp the buffer sat in its linear region through each edge, which
# cost a fifth of the transient's Newton iterations.
CLOCK_RAMP_NS = 0.2
CLOCK_RISE_NS = WINDOW_OPEN_NS - CLOCK_RAMP_NS / 2
# KLU solves the same matrices as Sparse, about 1.5 times faster on this
# netlist. The XSPICE bridges lower trtol to 1, and xtrtol sets ngspice's
# own 7 back. Device bypass skips a device whose terminal voltages moved by
# less than the convergence tolerance since its last evaluation, which
# spares the arrays and the DAC's trees between their edges. Both are safe
# at reltol 1e-4 with every counted decision under the cap, and the
# time-step record compares them with a finer run that has neither.
TRANSIENT_OPTIONS = ".options klu xtrtol=7 bypass=1"
STANDARD_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2",
                  "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_4",
                  "sky130_fd_sc_hd__dlclkp_1"]
CONTROLLER = "tk_ctrl.vvp"
LOAD_CHECK_NS = 1000.0


class BenchError(RuntimeError):
    pass


# ========================================================================
# Challenges and schedule
# ========================================================================

def challenges():
    """Eight challenges: one bit straight after calibration, then seven of 20 to 40 bits."""
    generator = np.random.default_rng(20261222)
    words = [1 << 17]
    while len(words) < 8:
        weight = int(generator.integers(20, 41))
        bits = generator.choice(CELLS, size=weight, replace=False)
        words.append(sum(1 << int(b) for b in bits))
    return words


def near_margin_words(cells_point, cells_nominal, count=NEAR_WORDS, seed=20261226):
    """The first count words of a fixed random stream whose model margin lies in NEAR_BAND_MV at both conditions.

    Both margins must have the same sign. Fewer than count such words among
    NEAR_CANDIDATES fails the bench.
    """
    low, high = NEAR_BAND_MV
    generator = np.random.default_rng(seed)
    words = []
    for _ in range(NEAR_CANDIDATES):
        word = int.from_bytes(generator.bytes(8), "little") & ((1 << CELLS) - 1)
        if bin(word).count("1") < 8:
            continue
        point = model_differential_mv(cells_point, word)
        nominal = model_differential_mv(cells_nominal, word)
        if low < abs(point) <= high and low < abs(nominal) <= high and point * nominal > 0:
            words.append(word)
            if len(words) == count:
                return words
    raise BenchError(f"only {len(words)} of {count} words with {low:g} to {high:g} mV of model margin "
                     f"among {NEAR_CANDIDATES} candidates")


def first_request_cycle(timing):
    """A few cycles after the tie has settled, when BUSY has fallen."""
    calibration = timing["STARTUP_CYCLES"] + SEARCH_STEPS * (timing["STEP_WAIT"] + timing["STEP_FIRES"])
    return RESET_CYCLES + 3 + calibration + timing["TIE_SETTLE"] + REQUEST_GAP_CYCLES


def schedule(words, timing, near=()):
    """Requests as (start cycle, slot cycles, challenge); the all-zero request sits fourth.

    The near-margin words follow the eight challenges. A slot ends a few
    cycles after the vote's last fire, so VALID is read and the next START
    is taken in IDLE.
    """
    requests = []
    cycle = first_request_cycle(timing)
    order = words[:3] + [0] + words[3:] + list(near)
    for word in order:
        slot = 4 if word == 0 else 2 + settle_cycles(word, timing) + timing["VOTE_FIRES"] + REQUEST_GAP_CYCLES
        requests.append((cycle, slot, word))
        cycle += slot
    return requests, cycle


# ========================================================================
# Decision windows
# ========================================================================

def controller_timing():
    """Timing constants of the controller, read from its RTL."""
    text = (ROOT / "rtl/tk_ctrl.sv").read_text()
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    names = ["STARTUP_CYCLES", "STEP_WAIT", "STEP_FIRES", "STEP_ONES", "HEAVY_BITS",
             "HEAVY_WAIT", "LIGHT_WAIT", "VOTE_FIRES", "WARMUP_FIRES", "TIE_SETTLE"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"rtl/tk_ctrl.sv lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def settle_cycles(word, timing):
    heavy = bin(word).count("1") >= timing["HEAVY_BITS"]
    return timing["HEAVY_WAIT"] if heavy else timing["LIGHT_WAIT"]


def search_cycles(first_edge, timing):
    """Counted rising edges of a calibration whose first STARTUP tick is the falling edge of first_edge.

    Six search steps and the centring step are alike in timing.
    """
    cycles = []
    for step in range(SEARCH_STEPS):
        count = (first_edge + timing["STARTUP_CYCLES"]
                 + step * (timing["STEP_WAIT"] + timing["STEP_FIRES"]) + timing["STEP_WAIT"])
        cycles += [count - 1 + fire for fire in range(timing["STEP_FIRES"])]
    return cycles


def vote_cycles(cycle, word, timing):
    """Counted rising edges of a request whose START is sampled at the end of cycle."""
    count = cycle + 2 + settle_cycles(word, timing)
    return [count - 1 + fire for fire in range(timing["VOTE_FIRES"])]


def decision_cycles(requests, timing):
    """Cycles whose rising edge takes a decision that the controller counts.

    Reset is released on the second falling edge after RST_N rises, and the
    sequencer first runs on the third. The falling edge that closes cycle k
    samples the decision taken at the rising edge of cycle k.
    """
    search = search_cycles(RESET_CYCLES + 3, timing)
    votes = [vote_cycles(cycle, word, timing) for cycle, _, word in requests if word != 0]
    return search, votes


def step_cap_source(cycles, cap_ns, limiter=True):
    """Circuit that bounds the time step over each decision window, tied to nothing else.

    The step limiter holds the step under cap_ns by the truncation error
    of its own capacitors, and the transient measures the longest step it
    took there. Without it a corner every cap_ns does the same by
    breakpoints, at about three times the time points.
    """
    windows = [(cycle * PERIOD_NS + WINDOW_OPEN_NS, cycle * PERIOD_NS + WINDOW_OPEN_NS + WINDOW_NS)
               for cycle in sorted(set(cycles))]
    lines = stepcap.limiter_lines(windows, cap_ns) if limiter else stepcap.corner_lines(windows, cap_ns)
    return "\n".join(lines)


# ========================================================================
# Netlist pieces
# ========================================================================

def standard_cell_text():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"standard-cell netlist missing: {library}")
    text = library.read_text()
    pieces = []
    for name in STANDARD_CELLS:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise BenchError(f"{name} not in {library}")
        pieces.append(found.group(0))
    return "\n".join(pieces)


def core_instance(enable="clk_en"):
    ports = ["vdda", "0", "iref", "clk", enable, "cal", "caln"] + [f"dp{i}" for i in range(6)]
    ports += [f"dn{i}" for i in range(6)]
    ports += [f"seln{i}" for i in range(CELLS)] + ["q", "qn", "tk_core"]
    return wrap(["Xcore"] + ports)


def preamble(header, netlist):
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        standard_cell_text(),
        f".include {ROOT}/cells/tk_array.spice",
        f".include {ROOT}/cells/tk_core.spice",
    ])


# ========================================================================
# Characterisation
# ========================================================================

def characterisation_deck(header, netlist, iref_ua):
    """Every cell unselected, so each diode node sits at its own one-hot voltage."""
    drivers = [f"Xs{i} hi 0 0 vddd vddd seln{i} sky130_fd_sc_hd__buf_1" for i in range(CELLS)]
    drivers += [f"Xdp{i} lo 0 0 vddd vddd dp{i} sky130_fd_sc_hd__buf_1" for i in range(6)]
    drivers += [f"Xdn{i} lo 0 0 vddd vddd dn{i} sky130_fd_sc_hd__buf_1" for i in range(6)]
    probes = []
    for array in "ab":
        for i in range(CELLS):
            probes.append(f"print v(xcore.xarr{array}.x{i}.node)")
            probes.append(f"print @m.xcore.xarr{array}.x{i}.xmt.msky130_fd_pr__nfet_01v8[id]")
    return "\n".join([
        "trait-key top: one-hot characterisation of the core's arrays",
        preamble(header, netlist),
        core_instance("vdda"),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        f"Iref vdda iref {iref_ua}u",
        "Vclk clk 0 0",
        "Vlo lo 0 0",
        "Vhi hi 0 {vdd}",
        "Xcal hi 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1",
        "Xcaln lo 0 0 vddd vddd caln sky130_fd_sc_hd__buf_1",
        *drivers,
        ".control",
        "op",
        *probes,
        ".endc",
        ".end",
    ]) + "\n"


def read_cells(log):
    volts = {"a": [None] * CELLS, "b": [None] * CELLS}
    amps = {"a": [None] * CELLS, "b": [None] * CELLS}
    for match in re.finditer(r"^v\(xcore\.xarr([ab])\.x(\d+)\.node\)\s*=\s*(\S+)", log, re.M):
        volts[match.group(1)][int(match.group(2))] = float(match.group(3))
    pattern = r"^@m\.xcore\.xarr([ab])\.x(\d+)\.xmt\.msky130_fd_pr__nfet_01v8\[id\]\s*=\s*(\S+)"
    for match in re.finditer(pattern, log, re.M):
        amps[match.group(1)][int(match.group(2))] = float(match.group(3))
    for table in (volts, amps):
        for array in "ab":
            if any(value is None for value in table[array]):
                raise BenchError("characterisation output lacks a cell value")
    return ({k: np.array(v) for k, v in volts.items()},
            {k: np.array(v) for k, v in amps.items()})


def characterise(header, netlist, workdir):
    volts, amps = read_cells(run(characterisation_deck(header, netlist, 1.0),
                                 workdir, "char_iref"))
    stepped, _ = read_cells(run(characterisation_deck(header, netlist, IREF_STEP),
                                workdir, "char_iref_step"))
    slopes = {}
    for array in "ab":
        slope = float(np.mean(volts[array] - stepped[array]) / np.log(IREF_STEP))
        if not 0.01 < slope < 0.1:
            raise BenchError(f"array {array} slope n*VT of {slope * 1e3:.1f} mV is not credible")
        slopes[array] = slope
    return volts, amps, slopes


def settled_deck(header, netlist, words, vdd):
    """The core idle, clock low and tie open, at one operating point for each word."""
    drivers = [f"Xs{i} s{i} 0 0 vddd vddd seln{i} sky130_fd_sc_hd__buf_1" for i in range(CELLS)]
    drivers += [f"Vs{i} s{i} 0 {{vdd}}" for i in range(CELLS)]
    drivers += [f"Xdp{i} lo 0 0 vddd vddd dp{i} sky130_fd_sc_hd__buf_1" for i in range(6)]
    drivers += [f"Xdn{i} lo 0 0 vddd vddd dn{i} sky130_fd_sc_hd__buf_1" for i in range(6)]
    control = []
    for index, word in enumerate(words):
        for i in range(CELLS):
            control.append(f"alter vs{i} dc = {0 if (word >> i) & 1 else vdd:g}")
        control += ["op", f"let settled{index} = v(xcore.outa) - v(xcore.outb)", f"print settled{index}"]
    return "\n".join([
        "trait-key top: settled array differential of each word",
        preamble(header, netlist),
        core_instance("vdda"),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Iref vdda iref 1u",
        "Vclk clk 0 0",
        "Vlo lo 0 0",
        "Vhi hi 0 {vdd}",
        "Xcal lo 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1",
        "Xcaln hi 0 0 vddd vddd caln sky130_fd_sc_hd__buf_1",
        *drivers,
        ".control",
        "op",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def settled_differentials_mv(header, netlist, words, vdd, workdir, name):
    log = run(settled_deck(header, netlist, words, vdd), workdir, name)
    values = read_measures(log, [f"settled{index}" for index in range(len(words))])
    return [1e3 * values[f"settled{index}"] for index in range(len(words))]


def model_differential_mv(cells, word):
    volts, amps, slopes = cells
    return 1e3 * (output_voltage(volts["a"], amps["a"], word, slopes["a"])
                  - output_voltage(volts["b"], amps["b"], word, slopes["b"]))


# ========================================================================
# Transient with the controller
# ========================================================================

def pwl(name, node, events, vdd):
    """Logic source from (cycle, level) events with 1 ns edges after the rising clock edge."""
    level = 0
    points = [(0.0, 0)]
    for cycle, value in events:
        if value == level:
            continue
        time = cycle * PERIOD_NS + EDGE_NS
        points.append((time, level))
        points.append((time + 1.0, value))
        level = value
    text = " ".join(f"{t:g}n {vdd if v else 0:g}" for t, v in points)
    return f"{name} {node} 0 PWL({text})"


def clock_source(name, node, vdd):
    high_ns = PERIOD_NS / 2 - CLOCK_RAMP_NS
    return (f"{name} {node} 0 PULSE(0 {vdd:g} {CLOCK_RISE_NS:g}n {CLOCK_RAMP_NS:g}n {CLOCK_RAMP_NS:g}n "
            f"{high_ns:g}n {PERIOD_NS:g}n)")


def transient_circuit(header, netlist, requests, vdd, wrapper, cap_ns=STEP_CAP_NS,
                      options=TRANSIENT_OPTIONS, limiter=True, recal_cycles=(), decisions=None):
    """The macro, its controller and the stimulus; cap_ns None leaves the step free.

    decisions, when given, lists the counted cycles to cap instead of those
    of one calibration and the requests.
    """
    recal_events = [(0, 0)] + [event for cycle in recal_cycles for event in ((cycle, 1), (cycle + 1, 0))]
    stimulus = [pwl("Vrstn", "rst_n", [(0, 0), (RESET_CYCLES, 1)], vdd),
                pwl("Vrecal", "recal", recal_events, vdd)]
    start_events, bit_events = [(0, 0)], {i: [(0, 0)] for i in range(CELLS)}
    for cycle, _, word in requests:
        start_events += [(cycle, 1), (cycle + 1, 0)]
        for i in range(CELLS):
            bit_events[i].append((cycle - 2, (word >> i) & 1))
    stimulus.append(pwl("Vstart", "start", start_events, vdd))
    for i in range(CELLS):
        stimulus.append(pwl(f"Vch{i}", f"ch{i}", bit_events[i], vdd))

    control = wrap(["Xctrl", "vddd", "0", "clk", "rst_n", "recal", "start"]
                   + [f"ch{i}" for i in range(CELLS)] + ["q"]
                   + [f"seln{i}" for i in range(CELLS)]
                   + ["cal", "caln"] + [f"dp{i}" for i in range(6)] + [f"dn{i}" for i in range(6)]
                   + ["response", "valid", "busy", "cal_done", "cal_rail", "err", "clk_en",
                      "tk_ctrl_cosim", f"supply={vdd:g}"])

    lines = [preamble(header, netlist),
             core_instance(),
             f".include {wrapper}",
             "Vdda vdda 0 {vdd}",
             "Vddd vddd 0 {vdd}",
             "Iref vdda iref 1u",
             clock_source("Vclkin", "clkin", vdd),
             "Xclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4",
             *stimulus,
             control,
             options]
    if cap_ns:
        if decisions is None:
            search, votes = decision_cycles(requests, controller_timing())
            decisions = search + sum(votes, [])
        lines.append(step_cap_source(decisions, cap_ns, limiter))
    return "\n".join(lines)


def transient_deck(header, netlist, requests, end_cycle, vdd, wrapper):
    timing = controller_timing()
    calibrated_ns = first_request_cycle(timing) * PERIOD_NS
    measures = [f"meas tran cal_done_v find v(cal_done) at={calibrated_ns:g}n",
                f"meas tran cal_rail_v find v(cal_rail) at={calibrated_ns:g}n"]
    measures += [f"meas tran code{i}_v find v(dp{i}) at={calibrated_ns:g}n" for i in range(6)]
    measures += [f"meas tran coden{i}_v find v(dn{i}) at={calibrated_ns:g}n" for i in range(6)]
    for index, (cycle, slot, word) in enumerate(requests):
        at = (cycle + slot) * PERIOD_NS
        for signal in ("valid", "response", "err"):
            measures.append(f"meas tran {signal}{index}_v find v({signal}) at={at:g}n")

        # arrays read in the low phase before the fourth fire
        firing = (cycle + settle_cycles(word, timing) + 4) * PERIOD_NS + 30
        measures.append(f"meas tran outa{index}_v find v(xcore.outa) at={firing:g}n")
        measures.append(f"meas tran outb{index}_v find v(xcore.outb) at={firing:g}n")
    stop_ns = end_cycle * PERIOD_NS + 10
    saved = ["cal_done", "cal_rail", "valid", "response", "err", "xcore.outa", "xcore.outb", "gate"]
    saved += [f"dp{i}" for i in range(6)] + [f"dn{i}" for i in range(6)]

    return "\n".join([
        "trait-key top: calibration and voted responses",
        transient_circuit(header, netlist, requests, vdd, wrapper),
        ".control",
        wrap(["save", *saved]),
        "esave none",
        f"let {stepcap.WORST_VECTOR} = 0",
        f"tran 5n {stop_ns:g}n",
        *stepcap.check_lines(),
        f"print {stepcap.WORST_VECTOR}",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def read_measures(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise BenchError(f"measure {name} missing from the transient log")
        values[name] = float(match.group(1))
    return values


def responses(log, requests, vdd):
    names = ["cal_done_v", "cal_rail_v", stepcap.WORST_VECTOR] + [f"code{i}_v" for i in range(6)]
    names += [f"coden{i}_v" for i in range(6)]
    for index in range(len(requests)):
        names += [f"valid{index}_v", f"response{index}_v", f"err{index}_v",
                  f"outa{index}_v", f"outb{index}_v"]
    values = read_measures(log, names)
    try:
        stepcap.check_cap(values[stepcap.WORST_VECTOR], STEP_CAP_NS)
    except ValueError as error:
        raise BenchError(str(error)) from None
    level = lambda name: int(values[name] > vdd / 2)  # noqa: E731
    result = {"cal_done": level("cal_done_v"), "cal_rail": level("cal_rail_v"),
              "step_max_ps": values[stepcap.WORST_VECTOR] * 1e12,
              "code": sum(level(f"code{i}_v") << i for i in range(6)), "requests": []}
    # both trees hold the found code once the centring step is over
    if result["code"] != sum(level(f"coden{i}_v") << i for i in range(6)):
        raise BenchError("TRIMP and TRIMN hold different codes after calibration")
    for index, (_, _, word) in enumerate(requests):
        result["requests"].append({
            "word": word, "valid": level(f"valid{index}_v"),
            "bit": level(f"response{index}_v"), "err": level(f"err{index}_v"),
            "dv_mv": 1e3 * (values[f"outa{index}_v"] - values[f"outb{index}_v"])})
    return result


# ========================================================================
# Running
# ========================================================================

def build_controller(workdir):
    """Compile the RTL into the run folder, beside a copy of the co-simulation wrapper.

    The wrapper names the controller relative to ngspice's working folder,
    which is the run folder, so no path above it reaches ngspice.
    """
    workdir = Path(workdir)
    vvp = workdir / CONTROLLER
    status = subprocess.run(["iverilog", "-g2012", "-s", "tk_ctrl_cosim", "-o", str(vvp),
                             str(ROOT / "benches/include/tk_ctrl_cosim.sv"),
                             str(ROOT / "rtl/tk_ctrl.sv")])
    if status.returncode != 0 or not vvp.is_file():
        raise BenchError("controller build for co-simulation failed")
    wrapper = (ROOT / "benches/include/tk_ctrl_cosim.spice").read_text()
    if f'sim_args=["{CONTROLLER}"]' not in wrapper:
        raise BenchError(f"co-simulation wrapper does not name {CONTROLLER} in its run folder")
    local = workdir / "tk_ctrl_cosim.spice"
    local.write_text(wrapper)
    return local


def load_check_deck(header, netlist, vdd, wrapper):
    """The controller alone through reset, to show that d_cosim loaded it."""
    control = wrap(["Xctrl", "vddd", "0", "clk", "rst_n", "lo", "lo"] + ["lo"] * CELLS + ["lo"]
                   + [f"seln{i}" for i in range(CELLS)]
                   + ["cal", "caln"] + [f"dp{i}" for i in range(6)] + [f"dn{i}" for i in range(6)]
                   + ["response", "valid", "busy", "cal_done", "cal_rail", "err", "clk_en",
                      "tk_ctrl_cosim", f"supply={vdd:g}"])
    return "\n".join([
        "trait-key top: controller load check",
        f".include {header}",
        f".include {netlist}",
        standard_cell_text(),
        f".include {wrapper}",
        "Vddd vddd 0 {vdd}",
        "Vlo lo 0 0",
        clock_source("Vclk", "clk", vdd),
        pwl("Vrstn", "rst_n", [(0, 0), (RESET_CYCLES, 1)], vdd),
        control,
        ".control",
        "save busy caln",
        f"tran 5n {LOAD_CHECK_NS:g}n",
        f"meas tran busy_v find v(busy) at={LOAD_CHECK_NS - 20:g}n",
        f"meas tran caln_v find v(caln) at={LOAD_CHECK_NS - 20:g}n",
        "print busy_v caln_v",
        ".endc",
        ".end",
    ]) + "\n"


def check_controller(header, netlist, vdd, wrapper, workdir):
    """Fail within seconds, naming the controller, when d_cosim has not loaded it.

    ngspice reports a missing or unreadable controller and then runs on
    without it, so the check reads both the log and the controller's
    levels once calibration has started: BUSY high, and CALN low, which
    the controller leaves high until it runs.
    """
    vvp = Path(workdir) / CONTROLLER
    if not vvp.is_file():
        raise BenchError(f"controller {vvp} is missing")
    try:
        log = run(load_check_deck(header, netlist, vdd, wrapper), workdir, "controller_check")
    except SimulationError as error:
        raise BenchError(f"controller {CONTROLLER} did not load in d_cosim: {error}") from None
    if re.search(r"mismatched XSPICE/co-simulator|unable to open", log, re.I):
        raise BenchError(f"controller {CONTROLLER} did not load in d_cosim")
    values = read_measures(log, ["busy_v", "caln_v"])
    if not values["busy_v"] > 0.75 * vdd:
        raise BenchError(f"controller {CONTROLLER} did not load (BUSY at {values['busy_v']:.3f} V)")
    if not values["caln_v"] < 0.25 * vdd:
        raise BenchError(f"controller {CONTROLLER} did not start calibration (CALN at {values['caln_v']:.3f} V)")
    return values


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                        "set ng_nomodcheck\n")
    os.environ["SPICE_USERINIT_DIR"] = str(workdir)
    header_text = header_path.read_text()
    wrapper = build_controller(workdir)
    check_controller(header_path, netlist, vdd, wrapper, workdir)

    # point and typical condition, same process and seed
    # The two transients are independent, so they run side by side.
    jobs = {"point": (header_path, vdd)}
    cells = characterise(header_path, netlist, workdir)
    cells_nominal = cells
    if header_condition(header_text) != (NOMINAL_VDD, NOMINAL_TEMP):
        nominal_path = workdir / "header_nominal.spice"
        nominal_path.write_text(header_at(header_text, NOMINAL_VDD, NOMINAL_TEMP))
        jobs["nominal"] = (nominal_path, NOMINAL_VDD)
        nominal_dir = workdir / "nominal"
        nominal_dir.mkdir(exist_ok=True)
        cells_nominal = characterise(nominal_path, netlist, nominal_dir)

    words = challenges()
    near = near_margin_words(cells, cells_nominal)
    requests, end_cycle = schedule(words, controller_timing(), near)
    settled = {name: settled_differentials_mv(header, netlist, near, supply, workdir, f"settled_{name}")
               for name, (header, supply) in jobs.items()}
    settled.setdefault("nominal", settled["point"])
    before = cpu_seconds()
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        logs = {name: pool.submit(run, transient_deck(header, netlist, requests, end_cycle, supply, wrapper),
                                  workdir, f"top_{name}")
                for name, (header, supply) in jobs.items()}
        found = {name: responses(log.result(), requests, jobs[name][1]) for name, log in logs.items()}
    point = found["point"]
    typical = found.get("nominal", point)

    print(f"# transients took {cpu_seconds() - before:.0f} s of CPU")

    # figures
    count = len(words) + 1
    answered = misses = flipped = 0
    word_bits = []
    for request, nominal in zip(point["requests"][:count], typical["requests"][:count]):
        word = request["word"]
        if word == 0:
            refused = request["err"] == 1 and request["valid"] == 0
            print(f"all_zero_refused = {int(refused)}")
            if not refused:
                answered -= 1
            continue
        model_mv = model_differential_mv(cells, word)
        bit = request["bit"]
        confident = abs(model_mv) > MARGIN_MV
        if request["valid"] and not request["err"]:
            answered += 1
        if confident and bit != int(model_mv > 0):
            misses += 1
        if confident and bit != nominal["bit"]:
            flipped += 1
        word_bits.append(bit)
        print(f"# challenge {word:015x}: bit {bit}, typical {nominal['bit']}, "
              f"model {model_mv:+.2f} mV, transistors {request['dv_mv']:+.2f} mV")

    # near-margin words, judged like the eight
    # The shift is the differential read before the fourth counted fire
    # less the settled one of the same word with the comparator idle.
    near_misses = near_flipped = 0
    shifts = []
    for index, (request, nominal) in enumerate(zip(point["requests"][count:], typical["requests"][count:])):
        word = request["word"]
        model_mv = model_differential_mv(cells, word)
        model_nominal_mv = model_differential_mv(cells_nominal, word)
        answered_near = request["valid"] and not request["err"]
        bit = request["bit"] if answered_near else -1
        near_misses += int(bit != int(model_mv > 0))
        near_flipped += int(bit != nominal["bit"] or not nominal["valid"])
        shift = request["dv_mv"] - settled["point"][index]
        shift_nominal = nominal["dv_mv"] - settled["nominal"][index]
        shifts += [shift, shift_nominal]
        print(f"# near-margin challenge {word:015x}: bit {bit}, typical {nominal['bit']}, "
              f"model {model_mv:+.2f} mV ({model_nominal_mv:+.2f} mV typical), "
              f"settled {settled['point'][index]:+.2f} mV ({settled['nominal'][index]:+.2f} mV typical), "
              f"clocked {request['dv_mv']:+.2f} mV ({nominal['dv_mv']:+.2f} mV typical), "
              f"shift {shift:+.2f} mV ({shift_nominal:+.2f} mV typical)")

    print(f"step_max_ps = {max(one['step_max_ps'] for one in found.values()):.1f}")
    print(f"trim_code = {point['code']}")
    print(f"cal_done = {point['cal_done']}")
    print(f"cal_rail = {point['cal_rail']}")
    print(f"answered = {answered}")
    print(f"model_misses = {misses}")
    print(f"flipped_bits = {flipped}")
    print(f"response_word = {sum(b << i for i, b in enumerate(word_bits))}")
    print(f"near_model_misses = {near_misses}")
    print(f"near_flipped_bits = {near_flipped}")
    print(f"near_shift_max_mv = {max(abs(value) for value in shifts):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
