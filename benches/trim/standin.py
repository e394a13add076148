#!/usr/bin/env python3
# ------------------------------------------------------------------------
# standin.py  Trim bench stand-ins against the real arrays and DAC
# ------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "trim"))

import trim  # noqa: E402
from harness import characterise  # noqa: E402
from harness.characterise import SimulationError  # noqa: E402

CELLS = 60
BITS = 6
INJECT_SPAN_NA = 1000.0
INJECT_RESOLUTION_NA = 2.0

# Elements of the trim bench's core deck that stand in for the arrays and
# the DAC. They are ideal, so dropping them moves no mismatch draw.
STANDIN = ("vcm", "vda", "vdb", "rsa", "rsb", "csa", "csb",
           "vtc", "vtpd", "vtnd", "rtp", "rtn", "cwtp", "cwtn")
# The trim bench caps its trials' seven fires; the real search here counts
# fires 17 to 24, so its own corners replace that cap.
STEP_CAP = ("vgate", "bsin", "bcos", "csin", "ccos", "vstep", "rstep")

# The stand-in hold capacitors draw mismatch ahead of the comparator, so
# they stay in the deck, parked on spare nodes, to keep its draw.
PARKED = {"xctp": "spare_p", "xctn": "spare_n"}


# ========================================================================
# Trim bench on the same corner and seed
# ========================================================================

def bench_figures(folder):
    """Found code and signed trip point of the trim bench, run in this folder."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim" / "trim.py")],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(folder) / "trim_bench.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"the trim bench failed:\n{done.stdout[-2000:]}")
    found = characterise.sections((Path(folder) / "trim.log").read_text())
    code = characterise.pick(characterise.section(found, "search"), ["code"], "search")[0]
    trip = characterise.pick(characterise.section(found, "trips"), ["trip_found"], "trips")[0]
    return int(code), float(trip)


# ========================================================================
# Deck with the real blocks
# ========================================================================

def ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"no .subckt {cell} in cells/{cell}.spice")
    return found.group(1).replace("\n+", " ").split()


def wired(name, cell, nets=None):
    """Instance line wiring each port to the net of its own name, VSSA to ground."""
    nets = nets or {}
    words = [nets.get(port.upper(), "0" if port.upper() == "VSSA" else port.lower())
             for port in ports(cell)]
    return characterise.wrap([name, *words, cell])


def core_lines(trim_deck):
    """Body of the trim bench's core deck, less its stand-ins."""
    lines = trim_deck.splitlines()
    try:
        start = max(k for k, line in enumerate(lines) if line.lower().startswith(".include")) + 1
        end = next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")
    except (ValueError, StopIteration):
        raise SimulationError("the trim bench's core deck has no includes or no control block") from None
    kept, seen, dropping = [], set(), False
    for line in lines[start:end]:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        name = line.split()[0].lower() if line.strip() and not line.startswith("*") else ""
        dropping = name in STANDIN or name in STEP_CAP
        if dropping:
            if name in STANDIN:
                seen.add(name)
            continue
        if name in PARKED:
            seen.add(name)
            words = line.split()
            words[1] = PARKED[name]
            line = " ".join(words)
        kept.append(line)
    missing = sorted((set(STANDIN) | set(PARKED)) - seen)
    if missing:
        raise SimulationError(f"the trim bench's core deck lacks {', '.join(missing)}")
    return kept


def real_body(trim_deck):
    array_nets = {f"SELN{i}": "seln" for i in range(CELLS)}
    return "\n".join([
        *core_lines(trim_deck), "",
        "* step cap over every fire of a search step, counted or not",
        trim.window_source(trim.step_mode(), trim.SEARCH_WAIT_FIRES + trim.SEARCH_FIRES, limiter=False), "",
        "* spare nodes of the parked hold capacitors",
        *[f"Rspare{k} {node} 0 1meg" for k, node in enumerate(PARKED.values())], "",
        "* real blocks",
        "* After the comparator, so that it keeps the trim bench's mismatch draw.",
        "Iref   vdda  iref  1u",
        wired("Xbias", "tk_bias"),
        "Vsel   selin  0  0",
        "Xdsel  selin 0 0 vddd vddd seln  sky130_fd_sc_hd__buf_1",
        wired("Xarra", "tk_array", {**array_nets, "OUT": "outa"}),
        wired("Xarrb", "tk_array", {**array_nets, "OUT": "outb"}),
        *[f"Vcodep{j} kp{j} 0 0" for j in range(BITS)],
        *[f"Vcoden{j} kn{j} 0 0" for j in range(BITS)],
        *[f"Xdp{j}   kp{j} 0 0 vddd vddd dp{j}  sky130_fd_sc_hd__buf_1" for j in range(BITS)],
        *[f"Xdn{j}   kn{j} 0 0 vddd vddd dn{j}  sky130_fd_sc_hd__buf_1" for j in range(BITS)],
        wired("Xdac", "tk_dac"), "",
        "* bench current into OUTA, through the array's own output impedance",
        "Iinj   0  outa  0", ""])


# ========================================================================
# Control
# ========================================================================

def code_lines(variable, vdd, lower=None):
    """DP at the code in variable, and DN at the code in lower, or at the same code."""
    lines = []
    for side, code in (("p", variable), ("n", lower or variable)):
        for j in range(BITS):
            lines += [f"let level = (floor({code}/{2 ** j}) - 2*floor({code}/{2 ** (j + 1)}))*{vdd:g}",
                      f"alter vcode{side}{j} dc = $&level"]
    return lines


def count_lines():
    """Ones of the counted fires of the last search step."""
    return [
        "let ones = 0",
        f"let j = {trim.SEARCH_WAIT_FIRES}",
        f"while j < {trim.SEARCH_WAIT_FIRES + trim.SEARCH_FIRES}",
        f"  let tsample = {trim.fall_ns(0):g}n + {trim.PERIOD_NS:g}n*j",
        "  meas tran qs find v(qin) at=$&tsample",
        "  if qs > half",
        "    let ones = ones + 1",
        "  end",
        "  let j = j + 1",
        "end",
    ]


def trial_lines(fires):
    """Transient over fires, with the trim bench's own step and its cap over each decision."""
    return trim.tran_line(trim.step_mode(), trim.fall_ns(fires - 1) + 2)


def bisection_lines(label, code_expression, vdd):
    sample = trim.FIRST_RISE_NS + trim.PERIOD_NS * (trim.TRIAL_FIRES - 1) - 1.0
    last = trim.fall_ns(trim.TRIAL_FIRES - 1)
    return [
        f"* trip point at the {label} code",
        f"let jcode = {code_expression}",
        *code_lines("jcode", vdd),
        f"let lo = {-INJECT_SPAN_NA:g}", f"let hi = {INJECT_SPAN_NA:g}",
        "let dvlo = 1e9", "let dvhi = 1e9",
        f"while hi - lo > {INJECT_RESOLUTION_NA:g}",
        "  let mid = (lo + hi)/2",
        "  let amps = mid*1e-9",
        "  alter iinj dc = $&amps",
        f"  {trial_lines(trim.TRIAL_FIRES)}",
        f"  meas tran qs find v(qin) at={last:g}n",
        f"  meas tran va find v(outa) at={sample:g}n",
        f"  meas tran vb find v(outb) at={sample:g}n",
        "  if qs > half",
        "    let hi = mid",
        "    let dvhi = (va - vb)*1000",
        "  else",
        "    let lo = mid",
        "    let dvlo = (va - vb)*1000",
        "  end",
        "end",
        f"let trip_{label} = (dvlo + dvhi)/2",
        f"let span_{label} = dvhi - dvlo",
        "",
    ]


def control(vdd, standin_code):
    fires = trim.SEARCH_WAIT_FIRES + trim.SEARCH_FIRES
    return [
        "* working vectors, in the constant plot",
        "compose weight values 1 2 4 8 16 32",
        f"let half = {vdd / 2:g}",
        *[f"let {name} = 0" for name in ("code", "trial", "upper", "ones", "b", "j", "jcode", "lo", "hi",
                                         "mid", "amps", "level", "tsample", "dvlo", "dvhi",
                                         "trip_real", "span_real", "trip_standin", "span_standin")],
        "save v(qin) v(outa) v(outb)",
        "",
        "* search, both inputs on OUTA with every cell selected",
        "* Each step fires through the controller's wait before its counted fires.",
        f"let b = {BITS - 1}",
        "while b >= 0",
        "  let trial = code + weight[b]",
        *["  " + line for line in code_lines("trial", vdd)],
        f"  {trial_lines(fires)}",
        *["  " + line for line in count_lines()],
        f"  if ones <= {trim.SEARCH_KEEP_AT_MOST}",
        "    let code = trial",
        "  end",
        "  let b = b - 1",
        "end",
        "",
        "* centring, DP at code + 1 and DN at code",
        f"if code < {2 ** BITS - 1}",
        "  let upper = code + 1",
        *["  " + line for line in code_lines("upper", vdd, "code")],
        f"  {trial_lines(fires)}",
        *["  " + line for line in count_lines()],
        f"  if ones <= {trim.SEARCH_KEEP_AT_MOST}",
        "    let code = upper",
        "  end",
        "end",
        f"echo {characterise.MARKER} search",
        "print code",
        "",
        "* trip points, each input on its own array",
        "alter vcal dc = 0",
        f"alter vcaln dc = {vdd:g}",
        *bisection_lines("standin", str(standin_code), vdd),
        f"if code = {standin_code}",
        "  let trip_real = trip_standin",
        "  let span_real = span_standin",
        "else",
        *["  " + line for line in bisection_lines("real", "code", vdd)],
        "end",
        f"echo {characterise.MARKER} trips",
        "print trip_real span_real trip_standin span_standin",
    ]


# ========================================================================
# Main
# ========================================================================

def read_real(log):
    found = characterise.sections(log)
    code = characterise.pick(characterise.section(found, "search"), ["code"], "search")[0]
    trips = characterise.pick(characterise.section(found, "trips"),
                              ["trip_real", "span_real", "trip_standin", "span_standin"], "trips")
    if not 0 <= code < 2 ** BITS:
        raise SimulationError(f"the real search gave no valid code ({code})")
    for label, trip, span in (("real", trips[0], trips[1]), ("standin", trips[2], trips[3])):
        if abs(trip) > 1e6 or not 0 <= span < 1.0:
            raise SimulationError(f"the {label} bisection never crossed its trip point "
                                  f"(trip {trip:g} mV, span {span:g} mV)")
    return int(code), float(trips[0]), float(trips[2])


def levels_control(vdd, mode):
    """Array common mode and DAC taps of the real blocks, then their clocked levels.

    The clocked levels are taken as the trim bench takes them, at the DAC's
    PROBE_CODE: OUTA's with both inputs on OUTA, then OUTB's with INN on
    OUTB. The bench current moves OUTA onto OUTB at the trip point, so the
    real trip is taken at OUTB's level, and the stand-ins are set there.
    """
    names = trim.tap_names()
    sample = trim.sample_ns(trim.CLOCKED_FIRES)
    lines = ["op", f"echo {characterise.MARKER} common", "print v(outa)",
             f"echo {characterise.MARKER} taps",
             *["print " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)],
             "save v(outa) v(outb) v(qin)", f"let pcode = {trim.PROBE_CODE}", *code_lines("pcode", vdd),
             trim.tran_line(mode, trim.fall_ns(trim.CLOCKED_FIRES - 1) + 2),
             f"meas tran clocked_cal find v(outa) at={sample:g}n",
             f"echo {characterise.MARKER} clocked_cal", "print clocked_cal",
             "alter vcal dc = 0", f"alter vcaln dc = {vdd:g}",
             trim.tran_line(mode, trim.fall_ns(trim.CLOCKED_FIRES - 1) + 2),
             f"meas tran clocked_op find v(outb) at={sample:g}n",
             f"meas tran clocked_op_a find v(outa) at={sample:g}n",
             f"echo {characterise.MARKER} clocked_op", "print clocked_op", "print clocked_op_a"]
    return lines


def read_levels(log):
    found = characterise.sections(log)
    common = characterise.pick(characterise.section(found, "common"), ["v(outa)"], "common")[0]
    nodes = characterise.pick(characterise.section(found, "taps"), trim.tap_names(), "taps")
    if not 0.5 < common < 2.0 or np.any(np.diff(nodes) <= 0):
        raise SimulationError("the real blocks gave no credible common mode or taps")
    return common, np.column_stack([nodes, nodes[::-1]])


def differential_mv(taps, code):
    return 1e3 * (taps[code, 0] - taps[code, 1])


def main():
    setting = characterise.setting()
    mode = trim.step_mode()
    bench_code, bench_trip = bench_figures(setting.folder)
    trim_deck = (setting.folder / "trim.sp").read_text()
    _, bench_taps, ohms = trim.read_levels((setting.folder / "levels.log").read_text())

    # KLU solves the same matrices as Sparse, several times faster on the two full arrays
    def real_deck(title, control_lines):
        deck = characterise.deck(title, setting.header, setting.netlist, real_body(trim_deck),
                                 control_lines)
        return deck.replace("\n.control\n", "\n.options klu\n.control\n", 1)

    # levels of the real blocks
    # The real deck draws the arrays and the DAC after the comparator, so they
    # are other dies than the trim bench's levels deck drew. The stand-ins are
    # therefore fed with the real blocks' own levels, and the search and trip
    # point are taken with them, so that only the stand-ins differ.
    log = characterise.run(real_deck("trait-key trim stand-ins: levels of the real blocks",
                                     levels_control(setting.vdd, mode)), setting.folder, "real_levels")
    common, taps = read_levels(log)
    clocked = (common, *trim.read_clocked(log))
    body, tap_common = trim.core_body(common, taps, ohms, mode)
    deck = characterise.deck("trait-key trim stand-ins: search and trip points on the real levels",
                             setting.header, setting.netlist, body,
                             trim.core_control(setting.vdd, taps, tap_common, mode, clocked))
    standin_code, standin_trips = trim.read_trim(characterise.run(deck, setting.folder, "standin"))
    standin_trip = standin_trips["found"]

    # search and trip points with the real blocks
    real_code, real_trip, real_trip_at_standin_code = read_real(characterise.run(
        real_deck("trait-key trim stand-ins: search and trip points with the real blocks",
                  control(setting.vdd, int(standin_code))),
        setting.folder, "real"))

    print(f"vcm_real_mv = {common * 1e3:.2f}")
    print(f"vcm_clocked_cal_mv = {clocked[1] * 1e3:.2f}")
    print(f"vcm_clocked_op_mv = {clocked[2] * 1e3:.2f}")
    print(f"trim_code_bench = {bench_code}")
    print(f"trim_code_standin = {int(standin_code)}")
    print(f"trim_code_real = {real_code}")
    print(f"vos_bench_mv = {bench_trip:.4f}")
    print(f"vos_standin_mv = {standin_trip:.4f}")
    print(f"vos_real_mv = {real_trip:.4f}")
    print(f"vos_real_at_standin_code_mv = {real_trip_at_standin_code:.4f}")
    print(f"dac_draw_mv = {differential_mv(taps, bench_code) - differential_mv(bench_taps, bench_code):.4f}")
    print(f"standin_gap_mv = {abs(standin_trip - real_trip_at_standin_code):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"standin: {error}", file=sys.stderr)
        sys.exit(1)
