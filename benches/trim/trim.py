#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim.py  Trim search and trip points of the comparator
# ------------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from harness import characterise, stepcap  # noqa: E402
from harness.characterise import SimulationError  # noqa: E402

BITS = 6
CODES = 1 << BITS
PERIOD_NS = 80.0
FIRST_RISE_NS = 20.0
# The controller waits 16 fires after each code change and counts 8. A
# noiseless transient decides every settled fire alike, so the bench's
# search step is a trial of TRIAL_FIRES fires that decides on its last.
# The controller's counts stay for the stand-in check, which runs them.
SEARCH_WAIT_FIRES = 16
SEARCH_FIRES = 8
SEARCH_KEEP_AT_MOST = 4
TRIAL_FIRES = 7
SOURCE_OHMS = 30e3
SOURCE_FARADS = 200e-15
PROBE_AMPS = 10e-9
PROBE_CODE = 32
RAW_CODES = (31, 32)
TAP_TOLERANCE_V = 20e-6
# The clocked level of the real array settles within 0.1 mV by the third
# fire at ss_cold, so its deck stops after the fourth.
CLOCKED_FIRES = 4

# Time step. A StrongARM regenerates with a time constant of tens of
# picoseconds, so the step is capped at STEPS[mode][0] from just before
# each rising CLK edge until the decision is latched, and at
# STEPS[mode][1] elsewhere. The fine mode is the step check's reference.
# The drawn comparator decides 3.7 ns after the clock at ss_cold, where the
# latch grows by e every 76 ps, so the slow process takes a longer window
# at a wider cap. The bench mode holds its cap with the step limiter and
# device bypass, and the fine mode with a corner every 5 ps and every
# device evaluated at every iteration.
SLOW_PROCESS = os.environ.get("SIGNOFF_PROCESS", "") == "ss"
WINDOW_BEFORE_NS = 0.1
WINDOW_AFTER_NS = 4.5 if SLOW_PROCESS else 2.5
STEPS = {"bench": (0.04 if SLOW_PROCESS else 0.02, 1.0), "fine": (0.005, 0.02)}
STEP_MODE_VARIABLE = "TRIM_STEP"
DECISIONS_FILE = "decisions.txt"


@dataclass(frozen=True)
class Job:
    """One bisection of the trip point, INP - INN in mV, at one trim code."""
    name: str
    width_mv: float
    resolution_mv: float


# Brackets. The centred search leaves the found code within half a step
# of zero, and its neighbours a step either side. Code 31 is predicted
# from the found code and the mean step of its neighbours, and code 32
# one step below code 31. A trip point at an end of its bracket fails the
# run. The held job bisects the code that the search found at the nominal
# supply and temperature, and runs only in the held-code record.
JOBS = (Job("found", 3.2, 0.05), Job("above", 3.2, 0.05), Job("below", 3.2, 0.05),
        Job("low", 12.8, 0.1), Job("high", 3.2, 0.1))
HELD_JOB = Job("held", 16.0, 0.05)
# The trim's reach, at codes 0 and 63, 31.5 mean steps either side of the
# raw offset. Only the trim bench runs them.
SPAN_JOBS = (Job("zero", 6.4, 0.1), Job("full", 6.4, 0.1))
SPAN_CODES = {"zero": 0, "full": CODES - 1}
ALL_JOBS = JOBS + (HELD_JOB,) + SPAN_JOBS
BASE = {"above": "found", "below": "found", "low": "found", "high": "low", "held": "found"}
HELD_VARIABLE = "TRIM_HELD"
TIE_VARIABLE = "TRIM_TIE_DV_MV"
SHIFT_VARIABLE = "TRIM_OP_SHIFT_MV"
IREF_VARIABLE = "TRIM_IREF_UA"


def step_estimate(trips):
    """Mean trip-point step, in mV, between the found code and its neighbours."""
    return (abs(trips["found"] - trips["above"]) + abs(trips["below"] - trips["found"])) / 2


def raw_mv(trips):
    return (trips["low"] + trips["high"]) / 2


def centre_mv(job, trips, code):
    """Centre of the bracket of job, from the trip points bisected before it."""
    if job.name in SPAN_CODES:
        return raw_mv(trips) - (SPAN_CODES[job.name] - (CODES - 1) / 2) * step_estimate(trips)
    if job.name == "low":
        return trips["found"] + (code - RAW_CODES[0]) * step_estimate(trips)
    if job.name == "high":
        return trips["low"] - (RAW_CODES[1] - RAW_CODES[0]) * step_estimate(trips)
    return trips[BASE[job.name]] if job.name in BASE else 0.0


def centre_expression(job):
    """centre_mv in the control language, over the vectors of the session."""
    step = "((abs(trip_found - trip_above) + abs(trip_below - trip_found))/2)"
    if job.name in SPAN_CODES:
        return f"(trip_low + trip_high)/2 - {SPAN_CODES[job.name] - (CODES - 1) / 2:g}*{step}"
    if job.name == "low":
        return f"trip_found + (code - {RAW_CODES[0]})*{step}"
    if job.name == "high":
        return f"trip_low - {RAW_CODES[1] - RAW_CODES[0]}*{step}"
    return f"trip_{BASE[job.name]}" if job.name in BASE else "0"


def bracket(job, trips, code):
    """(low, high) in mV that the bisection of job starts from."""
    centre = centre_mv(job, trips, code)
    return centre - job.width_mv / 2, centre + job.width_mv / 2


def check_trip(job, trip_mv, trips, code=None):
    """A trip point at an end of its bracket was never crossed, so it is refused."""
    if not np.isfinite(trip_mv):
        raise SimulationError(f"trip point of job {job.name} is not finite")
    low, high = bracket(job, trips, code)
    if not low + job.resolution_mv < trip_mv < high - job.resolution_mv:
        raise SimulationError(f"trip point of job {job.name} ({trip_mv:.3f} mV) is at the end of "
                              f"its bracket {low:g} to {high:g} mV")


def check_code(code, what="the search"):
    if not 0 <= code < CODES or code != int(code):
        raise SimulationError(f"{what} gave no valid code ({code})")


def neighbour_codes(code):
    """Codes bisected above and below the found code; at an end, the one inside twice."""
    above = code + 1 if code < CODES - 1 else code - 1
    below = code - 1 if code > 0 else code + 1
    return above, below


def figures(code, trips):
    """Bench figures from the found code and the trip points of every job, in mV.

    The trim step is the larger of the steps to the two neighbouring codes,
    the codes that a search can end on for this die.
    """
    check_code(code)
    missing = [job.name for job in JOBS if job.name not in trips]
    if missing:
        raise SimulationError(f"no trip point for {', '.join(missing)}")
    jobs = JOBS + tuple(job for job in (HELD_JOB,) + SPAN_JOBS if job.name in trips)
    for job in jobs:
        check_trip(job, trips[job.name], trips, code)
    result = {
        "vos_raw_mv": raw_mv(trips),
        "vos_trimmed_mv": abs(trips["found"]),
        "trim_code": int(code),
        "trim_step_mv": max(abs(trips["above"] - trips["found"]), abs(trips["found"] - trips["below"])),
    }
    if "held" in trips:
        result["vos_held_mv"] = abs(trips["held"])
    if all(job.name in trips for job in SPAN_JOBS):
        result["trim_span_low_mv"] = abs(trips["zero"] - result["vos_raw_mv"])
        result["trim_span_high_mv"] = abs(result["vos_raw_mv"] - trips["full"])
        result["trim_half_span_mv"] = min(result["trim_span_low_mv"], result["trim_span_high_mv"])
    return result


def trim_gain(code, trips, taps):
    """Input-referred step over the step of TRIMP - TRIMN, both between the found code and its neighbours."""
    above, below = neighbour_codes(code)
    difference = (taps[:, 0] - taps[:, 1]) * 1e3
    steps = [abs(trips["above"] - trips["found"]) / abs(difference[above] - difference[code]),
             abs(trips["found"] - trips["below"]) / abs(difference[code] - difference[below])]
    return max(steps)


# ========================================================================
# Reading the logs
# ========================================================================

def read_levels(log):
    """Array common mode, both DAC outputs at every code, and the outputs' resistance.

    Each output is probed alone, since a probe current into one tap also
    flows through the string segments above the other.
    """
    found = characterise.sections(log)
    common = float(np.mean(characterise.pick(characterise.section(found, "common"), ["v(outa)", "v(outb)"],
                                             "common")))
    nodes = characterise.pick(characterise.section(found, "taps"), tap_names(), "taps")
    taps = np.column_stack([nodes, nodes[::-1]])
    outputs = characterise.pick(characterise.section(found, "outputs"), ["v(trimp)", "v(trimn)"], "outputs")
    if np.any(np.abs(outputs - taps[PROBE_CODE]) > TAP_TOLERANCE_V):
        raise SimulationError(f"the DAC outputs at code {PROBE_CODE} differ from their taps")
    probed = np.array([characterise.pick(characterise.section(found, "probep"), ["v(trimp)"], "probep")[0],
                       characterise.pick(characterise.section(found, "proben"), ["v(trimn)"], "proben")[0]])
    ohms = (probed - outputs) / PROBE_AMPS
    if not 0.5 < common < 2.0:
        raise SimulationError(f"array common mode of {common:.3f} V is out of range")
    if np.any(ohms <= 0):
        raise SimulationError("a DAC output did not rise with the probe current")
    if np.any(np.diff(nodes) <= 0):
        raise SimulationError("the DAC taps do not rise from tap 0 to tap 63")
    return common, taps, ohms


def read_differential(log):
    """The die's all-selected differential OUTA - OUTB, in volts, from the levels deck."""
    found = characterise.sections(log)
    outa, outb = characterise.pick(characterise.section(found, "common"), ["v(outa)", "v(outb)"], "common")
    return outa - outb


def read_clocked(log):
    """Mean level of OUTA and OUTB just before a rising CLK edge while the comparator fires.

    The input switches' own charge and the part of each fire's kick that
    reaches the arrays move their outputs, and the arrays rectify it, so
    the clocked level can sit off the operating point. The stand-ins are
    set to these levels, with the tie closed and then open.
    """
    found = characterise.sections(log)
    levels = {mode: characterise.pick(characterise.section(found, f"clocked_{mode}"), [f"clocked_{mode}"],
                                      f"clocked_{mode}")[0] for mode in ("cal", "op")}
    for mode, level in levels.items():
        if not 0.5 < level < 2.0:
            raise SimulationError(f"clocked level of OUTA in {mode} mode ({level:.3f} V) is out of range")
    return levels["cal"], levels["op"]


def tie_drop(log):
    """OUTA - OUTB with the tie closed on the stand-ins' differential, in volts."""
    found = characterise.sections(log)
    return characterise.pick(characterise.section(found, "search"), ["tie_drop"], "search")[0]


def read_search(log):
    """The code that a search-only run found."""
    found = characterise.sections(log)
    code = characterise.pick(characterise.section(found, "search"), ["code"], "search")[0]
    check_code(code)
    return int(code)


def read_trim(log, held_code=None, span=False):
    """The found code and the trip point of every job, from the trim core's log.

    The held job is there only when a held code was asked for, and the
    span jobs only when the span was.
    """
    found = characterise.sections(log)
    code = characterise.pick(characterise.section(found, "search"), ["code"], "search")[0]
    names = [job.name for job in session_jobs(held_code, span)]
    values = characterise.pick(characterise.section(found, "trips"), [f"trip_{name}" for name in names], "trips")
    return code, dict(zip(names, values))


def session_jobs(held_code, span=False):
    return JOBS + ((HELD_JOB,) if held_code is not None else ()) + (SPAN_JOBS if span else ())


def check_steps(log, mode):
    """In the bench mode, the longest step inside a decision window, in seconds, held to the cap.

    The search section prints it after the search, and the trips section
    again after every bisection, so the last section covers the session.
    """
    if not limited(mode):
        return None
    found = characterise.sections(log)
    label = "trips" if "trips" in found else "search"
    worst = characterise.pick(characterise.section(found, label), [stepcap.WORST_VECTOR], label)[0]
    try:
        return stepcap.check_cap(worst, STEPS[mode][0])
    except ValueError as error:
        raise SimulationError(str(error)) from None


def read_decisions(log):
    """Every decision of a run: words of every fire of each search step and of each bisection.

    A word packs the decisions in order, the first in the highest bit, so
    two runs decided alike exactly where their words are equal.
    """
    found = characterise.sections(log)
    words = {}
    if "search" in found:
        names = [f"word_b{b}" for b in range(BITS - 1, -1, -1)] + ["word_centre"]
        for name, value in zip(names, characterise.pick(found["search"], names, "search")):
            words[f"search_{name[5:]}"] = int(value)
    if "trips" in found:
        jobs = [job.name for job in ALL_JOBS if job in JOBS or f"word_{job.name}" in found["trips"]]
        names = [f"word_{name}" for name in jobs]
        for name, value in zip(jobs, characterise.pick(found["trips"], names, "trips")):
            words[name] = int(value)
    if not words:
        raise SimulationError("the log holds no decisions")
    return words


# ========================================================================
# Decks
# ========================================================================

def array_line(name="Xarr", out="outa"):
    return characterise.wrap([name, "vdda", "0", "vb", "vc", *["seln"] * characterise.CELLS,
                              out, "tk_array"])


def tap_names():
    return [f"v(xdac.n{k})" for k in range(CODES)]


def sample_ns(fires):
    """Just before the rising CLK edge of the last of fires."""
    return FIRST_RISE_NS + PERIOD_NS * (fires - 1) - 1.0


def clocked_lines():
    """Mux, comparator and latch on both arrays, tie open for the operating points.

    The comparator takes the DAC's outputs at PROBE_CODE. These fires are
    read for a level, not a decision, so their step is left to the
    truncation error.
    """
    return [
        "Vcal   calin   0  0", "Vcaln  calnin  0  {vdd}",
        "Xdcal  calin  0 0 vddd vddd cal   sky130_fd_sc_hd__buf_1",
        "Xdcaln calnin 0 0 vddd vddd caln  sky130_fd_sc_hd__buf_1",
        "Xmux   vdda 0 outa outb cal caln clk inp inn  tk_inmux",
        f"Vclk   clkin  0  PULSE(0 {{vdd}} {FIRST_RISE_NS:g}n 0.2n 0.2n {PERIOD_NS / 2 - 0.2:g}n {PERIOD_NS:g}n)",
        "Xdclk  clkin vddd 0 0 vddd vddd clk  sky130_fd_sc_hd__dlclkp_1",
        "Xcmp   vdda 0 clk inp inn trimp trimn outp_n outn_n  tk_comparator",
        "Xlat   vdda 0 outp_n outn_n q qn  tk_latch",
        "Xdq    q  0 0 vddd vddd qin  sky130_fd_sc_hd__buf_1", ""]


def clocked_control(vdd, mode):
    """Mean level of the arrays before the last fire, tie closed and then open."""
    sample = sample_ns(CLOCKED_FIRES)
    lines = []
    for name, cal in (("cal", True), ("op", False)):
        lines += [f"alter vcal dc = {vdd if cal else 0:g}", f"alter vcaln dc = {0 if cal else vdd:g}",
                  tran_line(mode, fall_ns(CLOCKED_FIRES - 1) + 2),
                  f"meas tran clocked_{name}_a find v(outa) at={sample:g}n",
                  f"meas tran clocked_{name}_b find v(outb) at={sample:g}n",
                  f"let clocked_{name} = (clocked_{name}_a + clocked_{name}_b)/2",
                  f"echo {characterise.MARKER} clocked_{name}", f"print clocked_{name}"]
    return lines


def levels_deck(setting, header, vdd):
    """Bias and one array with every bit set, and the DAC's taps.

    The switch trees carry no DC current, so the outputs at code k are taps
    k and 63-k, and one operating point gives every code. The outputs at
    PROBE_CODE are printed as a check on that.
    """
    body = "\n".join([
        "* supplies", "Vdda   vdda  0  {vdd}", "Vddd   vddd  0  {vdd}", "",
        "* array common mode", f"Iref   vdda  iref  {iref_ua():g}u", "Xbias  vdda 0 iref vb vc  tk_bias",
        "Vsel   selin  0  0", "Xdsel  selin 0 0 vddd vddd seln  sky130_fd_sc_hd__buf_1",
        array_line(), "",
        f"* DAC at code {PROBE_CODE}, with a probe current into each output",
        *[f"Vc{j}    k{j}  0  {vdd * (PROBE_CODE >> j & 1):g}" for j in range(BITS)],
        *[f"Xd{j}    k{j}  0 0 vddd vddd d{j}  sky130_fd_sc_hd__buf_1" for j in range(BITS)],
        "Xdac   vdda 0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 trimp trimn  tk_dac",
        "Iprp   0  trimp  0", "Iprn   0  trimn  0", "",
        "* clocked comparator on the arrays, second array last so that the draws above stay",
        *clocked_lines(),
        array_line("Xarrb", "outb"), "",
        "* KLU solves the same matrices as Sparse, faster on the full array",
        ".options klu", solver_options(step_mode()), ""])
    control = ["op", f"echo {characterise.MARKER} common", "print v(outa) v(outb)",
               f"echo {characterise.MARKER} outputs", "print v(trimp) v(trimn)",
               f"echo {characterise.MARKER} taps"]
    names = tap_names()
    control += ["print " + " ".join(names[k:k + 8]) for k in range(0, CODES, 8)]
    control += [f"alter iprp dc = {PROBE_AMPS:g}", "op", f"echo {characterise.MARKER} probep", "print v(trimp)",
                "alter iprp dc = 0", f"alter iprn dc = {PROBE_AMPS:g}", "op",
                f"echo {characterise.MARKER} proben", "print v(trimn)", "alter iprn dc = 0"]
    control += clocked_control(vdd, step_mode())
    return characterise.deck("trait-key trim: array common mode and DAC levels", header,
                             setting.netlist, body, control)


# ========================================================================
# Time step
# ========================================================================

def step_mode():
    mode = os.environ.get(STEP_MODE_VARIABLE, "bench")
    if mode not in STEPS:
        raise SimulationError(f"{STEP_MODE_VARIABLE} must be one of {', '.join(STEPS)}, not {mode}")
    return mode


def windows(fires):
    """(open, close) in ns of the decision window of each fire."""
    return [(FIRST_RISE_NS + PERIOD_NS * fire - WINDOW_BEFORE_NS, FIRST_RISE_NS + PERIOD_NS * fire + WINDOW_AFTER_NS)
            for fire in range(fires)]


def limited(mode):
    return mode == "bench"


def window_source(mode, fires, limiter=None):
    """Circuit that caps the step at STEPS[mode][0] over every decision window.

    The bench mode uses the step limiter, whose cap the control script
    measures after each transient; the fine mode, or limiter=False, uses
    a corner every STEPS[mode][0].
    """
    use_limiter = limited(mode) if limiter is None else limiter
    if use_limiter:
        return "\n".join(stepcap.limiter_lines(windows(fires), STEPS[mode][0]))
    return "\n".join(stepcap.corner_lines(windows(fires), STEPS[mode][0]))


def solver_options(mode):
    """Device bypass in the bench mode; the fine mode evaluates every device at every iteration."""
    return ".options bypass=1" if limited(mode) else ".options bypass=0"


def tran_line(mode, stop_ns):
    return f"tran 1n {stop_ns:g}n 0 {STEPS[mode][1]:g}n"


def transient_lines(mode, stop_ns):
    """A trial's transient, and in the bench mode the measurement of its longest windowed step."""
    lines = [tran_line(mode, stop_ns)]
    if limited(mode):
        lines += stepcap.check_lines()
    return lines


def core_body(common, taps, ohms, mode):
    """Mux, comparator and latch, fed from array-like sources and the DAC's levels.

    Every difference is a small source in series with a common level, so
    that ngspice's six-digit substitution keeps microvolts.
    """
    tap_common = float(np.mean(taps))
    return "\n".join([
        "* supplies", "Vdda   vdda  0  {vdd}", "Vddd   vddd  0  {vdd}", "",
        "* array-like sources, OUTA at +vin/2 and OUTB at -vin/2",
        f"Vcm    cm    0     {common:.9g}",
        "Vda    sa    cm    0", "Vdb    cm    sb    0",
        f"Rsa    sa    outa  {SOURCE_OHMS:g}", f"Rsb    sb    outb  {SOURCE_OHMS:g}",
        f"Csa    outa  0     {SOURCE_FARADS:g}", f"Csb    outb  0     {SOURCE_FARADS:g}", "",
        "* calibration select",
        "Vcal   calin   0  {vdd}", "Vcaln  calnin  0  0",
        "Xdcal  calin  0 0 vddd vddd cal   sky130_fd_sc_hd__buf_1",
        "Xdcaln calnin 0 0 vddd vddd caln  sky130_fd_sc_hd__buf_1",
        "Xmux   vdda 0 outa outb cal caln clk inp inn  tk_inmux", "",
        "* DAC outputs at the code's levels, behind its own resistance and hold capacitors",
        f"Vtc    tc  0   {tap_common:.9g}",
        "Vtpd   tp  tc  0", "Vtnd   tn  tc  0",
        f"Rtp    tp  trimp  {ohms[0]:.6g}", f"Rtn    tn  trimn  {ohms[1]:.6g}",
        "XCtp   trimp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "XCtn   trimn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "Cwtp   trimp 0 5f", "Cwtn   trimn 0 5f", "",
        "* clock, 12.5 MHz, through the macro's clock gate held enabled",
        f"Vclk   clkin  0  PULSE(0 {{vdd}} {FIRST_RISE_NS:g}n 0.2n 0.2n {PERIOD_NS / 2 - 0.2:g}n {PERIOD_NS:g}n)",
        "Xdclk  clkin vddd 0 0 vddd vddd clk  sky130_fd_sc_hd__dlclkp_1", "",
        "* step cap over the decision windows",
        window_source(mode, TRIAL_FIRES), solver_options(mode), "",
        "* comparator, latch and the controller input",
        "Xcmp   vdda 0 clk inp inn trimp trimn outp_n outn_n  tk_comparator",
        "Xlat   vdda 0 outp_n outn_n q qn  tk_latch",
        "Xdq    q  0 0 vddd vddd qin  sky130_fd_sc_hd__buf_1", ""]), tap_common


def fall_ns(fire):
    """Falling CLK edge that ends fire number fire, where the controller samples Q."""
    return FIRST_RISE_NS + PERIOD_NS * fire + PERIOD_NS / 2


def set_code_lines(code_vector):
    return [f"let tpd = tapp[{code_vector}]", f"let tnd = tapn[{code_vector}]",
            "alter vtpd dc = $&tpd", "alter vtnd dc = $&tnd"]


def fire_word_lines(word):
    """Q of every fire of the last transient, packed first fire highest; qs keeps the last."""
    return [
        f"let {word} = 0",
        "let j = 0",
        f"while j < {TRIAL_FIRES}",
        f"  let tsample = {fall_ns(0):g}n + {PERIOD_NS:g}n*j",
        "  meas tran qs find v(qin) at=$&tsample",
        f"  let {word} = 2*{word}",
        "  if qs > half",
        f"    let {word} = {word} + 1",
        "  end",
        "  let j = j + 1",
        "end",
    ]


def bisection_lines(job, code_expression, mode):
    """Control lines of one bisection. Each trial starts from the operating
    point and reads Q after the last of TRIAL_FIRES fires.
    """
    last = fall_ns(TRIAL_FIRES - 1)
    centre = centre_expression(job)
    word = f"word_{job.name}"
    return [
        f"* {job.name} code",
        f"let jcode = {code_expression}",
        *set_code_lines("jcode"),
        f"let lo = {centre} - {job.width_mv / 2:g}",
        f"let hi = {centre} + {job.width_mv / 2:g}",
        f"while hi - lo > {job.resolution_mv:g}",
        "  let mid = (lo + hi)/2",
        "  let halfin = mid/2000",
        "  alter vda dc = $&halfin",
        "  alter vdb dc = $&halfin",
        *["  " + line for line in transient_lines(mode, last + 2)],
        f"  meas tran qs find v(qin) at={last:g}n",
        "  if qs > half",
        "    let hi = mid",
        f"    let {word} = 2*{word} + 1",
        "  else",
        "    let lo = mid",
        f"    let {word} = 2*{word}",
        "  end",
        "end",
        f"let trip_{job.name} = (lo + hi)/2",
        "",
    ]


def align_lines(target, mode, half_dv=0.0):
    """Move the stand-ins' common level so that their mean sits at the clocked arrays' level.

    One transient at code PROBE_CODE, with the stand-ins half_dv volts
    either side of their common level, reads the stand-ins' mean before
    the last fire of a trial, and the source moves by the difference.
    OUTA - OUTB at that instant is kept as v_drop.
    """
    return [
        *set_code_lines(str(PROBE_CODE)),
        f"alter vda dc = {half_dv:.9g}", f"alter vdb dc = {half_dv:.9g}",
        *transient_lines(mode, fall_ns(TRIAL_FIRES - 1) + 2),
        f"meas tran v_standin_a find v(outa) at={sample_ns(TRIAL_FIRES):g}n",
        f"meas tran v_standin_b find v(outb) at={sample_ns(TRIAL_FIRES):g}n",
        "let v_drop = v_standin_a - v_standin_b",
        f"let vcmset = vcmset + {target:.9g} - (v_standin_a + v_standin_b)/2",
        "alter vcm dc = $&vcmset",
    ]


def core_control(vdd, taps, tap_common, mode, clocked, held_code=None, search_only=False, span=False):
    """Search with the tie closed, then the trip point of every job with it open.

    clocked holds the stand-ins' operating level, the clocked arrays' mean
    level with the tie closed and open, and optionally the die's
    all-selected differential, in volts. The stand-ins carry that
    differential through the search, so the tie's share of it is trimmed
    in as it is in the macro.
    """
    common, level_cal, level_op, *rest = clocked
    level_op += operating_shift()
    half_dv = tie_differential(rest[0] if rest else 0.0) / 2
    # the control language takes no continuation lines, so one element a line
    deltas = taps - tap_common
    table = [f"let tapp = vector({CODES})", f"let tapn = vector({CODES})"]
    for code in range(CODES):
        table += [f"let tapp[{code}] = {deltas[code, 0]:.7g}", f"let tapn[{code}] = {deltas[code, 1]:.7g}"]
    jobs = [] if search_only else list(session_jobs(held_code, span))
    last = fall_ns(TRIAL_FIRES - 1)
    lines = [
        "* working vectors, in the constant plot",
        *table,
        "compose weight values 1 2 4 8 16 32",
        f"let words = vector({BITS})",
        f"let half = {vdd / 2:g}",
        "let code = 0", "let trial = 0", "let word = 0", "let b = 0", "let j = 0",
        "let tpd = 0", "let tnd = 0", "let jcode = 0", "let lo = 0", "let hi = 0",
        "let mid = 0", "let halfin = 0", "let tsample = 0", f"let vcmset = {common:.9g}", "let vcm_cal = 0", "let vcm_op = 0",
        "let qs = 0", "let cup = 0", "let word_centre = 0", "let tie_drop = 0",
        *[f"let trip_{job.name} = 0" for job in jobs],
        *[f"let word_{job.name} = 0" for job in jobs],
        "save v(qin) v(outa) v(outb)" + (" v(gate)" if limited(mode) else ""),
        f"let {stepcap.WORST_VECTOR} = 0",
        "",
        "* stand-in level, tie closed, the die's differential on the stand-ins",
        *align_lines(level_cal, mode, half_dv),
        "let vcm_cal = vcmset",
        "let tie_drop = v_drop",
        "",
        "* search, tie closed",
        "* a settled fire low keeps the bit under test",
        f"let b = {BITS - 1}",
        "while b >= 0",
        "  let trial = code + weight[b]",
        *["  " + line for line in set_code_lines("trial")],
        *["  " + line for line in transient_lines(mode, last + 2)],
        *["  " + line for line in fire_word_lines("word")],
        "  let words[b] = word",
        "  if qs <= half",
        "    let code = trial",
        "  end",
        "  let b = b - 1",
        "end",
        "",
        "* centring at the half step between code and code + 1",
        "* TRIMP at code + 1 and TRIMN at code. A fire high there puts the",
        "* crossing below the half step, so code is the nearer.",
        f"if code < {CODES - 1}",
        "  let cup = code + 1",
        "  let tpd = tapp[cup]", "  let tnd = tapn[code]",
        "  alter vtpd dc = $&tpd", "  alter vtnd dc = $&tnd",
        *["  " + line for line in transient_lines(mode, last + 2)],
        *["  " + line for line in fire_word_lines("word_centre")],
        "  if qs <= half",
        "    let code = cup",
        "  end",
        "end",
        *[f"let word_b{b} = words[{b}]" for b in range(BITS - 1, -1, -1)],
        f"echo {characterise.MARKER} search",
        # one vector a print, or ngspice prefixes each name with its plot
        "print code", "print vcm_cal", "print tie_drop", *[f"print word_b{b}" for b in range(BITS - 1, -1, -1)],
        "print word_centre",
        f"print {stepcap.WORST_VECTOR}",
        "",
    ]
    if not jobs:
        return lines
    lines += ["* trip points, tie open", "alter vcal dc = 0", f"alter vcaln dc = {vdd:g}",
              *align_lines(level_op, mode), "let vcm_op = vcmset"]
    above = f"code + 1 - 2*floor(code/{CODES - 1})"
    below = "code - 1 + 2*floor(1/(code + 1))"
    codes = {"found": "code", "above": above, "below": below, "low": str(RAW_CODES[0]),
             "high": str(RAW_CODES[1]), "held": str(held_code),
             **{name: str(code) for name, code in SPAN_CODES.items()}}
    for job in jobs:
        lines += bisection_lines(job, codes[job.name], mode)
    lines += [f"echo {characterise.MARKER} trips",
              *[f"print trip_{job.name}" for job in jobs], *[f"print word_{job.name}" for job in jobs],
              "print vcm_op", f"print {stepcap.WORST_VECTOR}"]
    return lines


# ========================================================================
# Main
# ========================================================================

@dataclass(frozen=True)
class Standins:
    """Core deck body with its stand-ins, and the levels that set them."""
    body: str
    taps: np.ndarray
    ohms: np.ndarray
    tap_common: float
    clocked: tuple


def standins(setting, header, vdd, name, mode):
    """Levels deck at one condition, then the core deck's body with its stand-ins at those levels."""
    log = characterise.run(levels_deck(setting, header, vdd), setting.folder, name)
    common, taps, ohms = read_levels(log)
    body, tap_common = core_body(common, taps, ohms, mode)
    return Standins(body, taps, ohms, tap_common, (common, *read_clocked(log), read_differential(log)))


def nominal_code(setting, mode):
    """The code that the search finds at 1.8 V and 27 C, with this run's process and seed."""
    nominal = setting.folder / "header_nominal.spice"
    nominal.write_text(characterise.header_at(setting.header.read_text(), characterise.NOMINAL_VDD,
                                              characterise.NOMINAL_TEMP))
    vdd = characterise.NOMINAL_VDD
    core = standins(setting, nominal, vdd, "levels_nominal", mode)
    deck = characterise.deck("trait-key trim: search at the nominal condition", nominal, setting.netlist,
                             core.body, core_control(vdd, core.taps, core.tap_common, mode, core.clocked,
                                                     search_only=True))
    log = characterise.run(deck, setting.folder, "search_nominal")
    check_steps(log, mode)
    return read_search(log), read_decisions(log)


def millivolts_from(variable):
    """Volts from an environment variable in millivolts, or None where it is not set."""
    value = os.environ.get(variable, "")
    if not value:
        return None
    try:
        return float(value) * 1e-3
    except ValueError:
        raise SimulationError(f"{variable} must be a number of millivolts, not {value}") from None


def tie_differential(die_volts):
    """The stand-ins' differential in the search: the die's own, or TRIM_TIE_DV_MV in the tie record."""
    forced = millivolts_from(TIE_VARIABLE)
    return die_volts if forced is None else forced


def operating_shift():
    """Volts added to the operating level in the common-mode record, TRIM_OP_SHIFT_MV, else 0."""
    shift = millivolts_from(SHIFT_VARIABLE)
    return 0.0 if shift is None else shift


def iref_ua():
    """The reference current in uA: 1, or TRIM_IREF_UA in the crossings' IREF points."""
    value = os.environ.get(IREF_VARIABLE, "")
    if not value:
        return 1.0
    try:
        amps = float(value)
    except ValueError:
        raise SimulationError(f"{IREF_VARIABLE} must be a number of microamps, not {value}") from None
    if not 0.5 <= amps <= 2.0:
        raise SimulationError(f"{IREF_VARIABLE} of {amps:g} uA is outside 0.5 to 2 uA")
    return amps


def held_record():
    """True in the held-code record, which also searches at the nominal condition."""
    value = os.environ.get(HELD_VARIABLE, "0")
    if value not in ("0", "1"):
        raise SimulationError(f"{HELD_VARIABLE} must be 0 or 1, not {value}")
    return value == "1"


def main():
    setting = characterise.setting()
    mode = step_mode()
    at_nominal = (setting.vdd, setting.temp) == (characterise.NOMINAL_VDD, characterise.NOMINAL_TEMP)

    # code found at the nominal condition, for the held-code record only
    held_code, held_decisions = None, {}
    if held_record() and not at_nominal:
        held_code, held_decisions = nominal_code(setting, mode)

    # array common mode and DAC levels at this corner and seed
    core = standins(setting, setting.header, setting.vdd, "levels", mode)
    taps, clocked = core.taps, core.clocked

    # search and trip points in one session
    deck = characterise.deck("trait-key trim: search and trip points", setting.header, setting.netlist,
                             core.body, core_control(setting.vdd, taps, core.tap_common, mode, clocked,
                                                     held_code, span=True))
    log = characterise.run(deck, setting.folder, "trim")
    longest = check_steps(log, mode)
    code, trips = read_trim(log, held_code, span=True)
    if held_record() and at_nominal:
        trips["held"] = trips["found"]

    # every decision, for the step check
    decisions = {**{f"nominal_{name}": word for name, word in held_decisions.items()}, **read_decisions(log)}
    (setting.folder / DECISIONS_FILE).write_text(
        "".join(f"{name} {word}\n" for name, word in decisions.items()))

    result = figures(code, trips)
    dac_step_mv = (taps[PROBE_CODE, 0] - taps[PROBE_CODE, 1] - taps[PROBE_CODE - 1, 0]
                   + taps[PROBE_CODE - 1, 1]) * 1e3
    for name, value in result.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")
    if held_record():
        print(f"held_code = {code if held_code is None else held_code}")
    print(f"trim_centring = {result['vos_trimmed_mv'] / result['trim_step_mv']:.4f}")
    print(f"trim_gain = {trim_gain(int(code), trips, taps):.4f}")
    print(f"vcm_mv = {clocked[0] * 1e3:.2f}")
    print(f"vcm_clocked_cal_mv = {clocked[1] * 1e3:.2f}")
    print(f"vcm_clocked_op_mv = {(clocked[2] + operating_shift()) * 1e3:.2f}")
    print(f"dv_all_mv = {clocked[3] * 1e3:.3f}")
    print(f"dv_search_mv = {tie_differential(clocked[3]) * 1e3:.3f}")
    print(f"tie_drop_mv = {tie_drop(log) * 1e3:.4f}")
    print(f"dac_step_mv = {dac_step_mv:.4f}")
    print(f"dac_ohms_k = {max(core.ohms) / 1e3:.1f}")
    if longest is not None:
        print(f"step_max_ps = {longest * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
