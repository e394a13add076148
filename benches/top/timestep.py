#!/usr/bin/env python3
# ------------------------------------------------------------------------
# timestep.py  Whole-macro decisions against a capped time step
# ------------------------------------------------------------------------
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import top  # noqa: E402
from top import (PERIOD_NS, STEP_CAP_NS, TRANSIENT_OPTIONS, WINDOW_NS, WINDOW_OPEN_NS,  # noqa: E402
                 BenchError, SimulationError)

SEED = 1
HEAVY_REQUESTS = 3
# The reference halves the bench's cap with a corner every step, leaves
# trtol at the 1 that the XSPICE bridges set and evaluates every device at
# every iteration, so it is finer inside the windows and outside them.
RUNS = [("fine", STEP_CAP_NS / 2, ".options klu bypass=0", False),
        ("bench", STEP_CAP_NS, TRANSIENT_OPTIONS, True)]
PROBES = ["v(xcore.xcmp.lp)", "v(xcore.xcmp.ln)", "v(q)"]
GROWTH_FROM_V = 1e-3


# ========================================================================
# Fires under record
# ========================================================================

def record_schedule(words, timing):
    """The first heavy challenges of the top bench, one after another after calibration."""
    heavy = [word for word in words if bin(word).count("1") >= timing["HEAVY_BITS"]]
    requests, cycle = [], top.first_request_cycle(timing)
    for word in heavy[:HEAVY_REQUESTS]:
        slot = timing["HEAVY_WAIT"] + timing["VOTE_FIRES"] + 5
        requests.append((cycle, slot, word))
        cycle += slot
    return requests, cycle


def fires(requests, timing):
    """(label, cycle) of every counted decision, in time order."""
    search, votes = top.decision_cycles(requests, timing)
    labelled = [(f"search{index // timing['STEP_FIRES']}.{index % timing['STEP_FIRES']}", cycle)
                for index, cycle in enumerate(search)]
    for number, group in enumerate(votes):
        labelled += [(f"vote{number}.{index}", cycle) for index, cycle in enumerate(group)]
    return labelled


def mismatch_header(text, seed):
    """A header with mismatch on at the given seed, as a top bench sample draws it."""
    text, switched = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$",
                             ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^(\.option\s+(?:.*\s)?seed\s*=\s*)\d+", rf"\g<1>{int(seed)}", text)
    if switched != 1 or seeded != 1:
        raise BenchError("the header must hold one MC_MM_SWITCH line and one seed")
    return text


# ========================================================================
# Reading a run
# ========================================================================

def read_waves(path):
    """Time and the probes of a wrdata file, with ngspice's repeated time columns checked."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} is not readable: {error}") from None
    if table.shape[1] != 2 * len(PROBES) or len(table) < 2:
        raise BenchError(f"{path} does not hold {len(PROBES)} probes")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise BenchError(f"{path} holds probes on different time points")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path} has a time column that does not rise")
    return time * 1e9, table[:, 1::2]


def decisions(time_ns, values, labelled, vdd):
    """Q before the sampling edge, the resolved lp - ln and the step over each window."""
    found = []
    for label, cycle in labelled:
        opening = cycle * PERIOD_NS + WINDOW_OPEN_NS
        closing = opening + WINDOW_NS
        sample = (cycle + 1) * PERIOD_NS - 1.0
        inside = (time_ns >= opening) & (time_ns <= closing)
        if np.count_nonzero(inside) < 2 or sample > time_ns[-1]:
            raise BenchError(f"the run does not reach fire {label}")
        steps = np.diff(time_ns[inside])
        difference = np.abs(values[inside, 0] - values[inside, 1])
        growing = (difference > GROWTH_FROM_V) & (difference < vdd / 2)
        growth = steps[growing[1:] | growing[:-1]]
        lp, ln, q = (np.interp(closing, time_ns, values[:, index]) for index in range(3))
        ready = min(np.interp(opening, time_ns, values[:, 0]), np.interp(opening, time_ns, values[:, 1]))
        found.append({
            "label": label, "cycle": cycle,
            "q": int(np.interp(sample, time_ns, values[:, 2]) > vdd / 2),
            "difference": lp - ln,
            "resolved": abs(lp - ln) > vdd / 2 and ready > vdd / 2,
            "points": int(np.count_nonzero(inside)),
            "max_step_ps": 1e3 * float(steps.max()),
            "growth_step_ps": 1e3 * float(growth.max()) if len(growth) else 0.0})
    return found


def search_code(answers, timing):
    """Trim code that the controller keeps from the answers of its search and centring fires."""
    fires_a_step = timing["STEP_FIRES"]
    if len(answers) < 7 * fires_a_step:
        raise BenchError("fewer answers than the search and its centring step take")
    code = 0
    for step in range(6):
        ones = sum(answers[step * fires_a_step:(step + 1) * fires_a_step])
        if ones < timing["STEP_ONES"]:
            code |= 1 << (5 - step)

    # centring, skipped at code 63
    ones = sum(answers[6 * fires_a_step:7 * fires_a_step])
    if code < 63 and ones < timing["STEP_ONES"]:
        code += 1
    return code


def compare(reference, other):
    """Fires whose Q or whose sign of lp - ln differs between two runs."""
    if [fire["label"] for fire in reference] != [fire["label"] for fire in other]:
        raise BenchError("the runs hold different fires")
    return [mine["label"] for mine, theirs in zip(reference, other)
            if mine["q"] != theirs["q"] or (mine["difference"] > 0) != (theirs["difference"] > 0)]


# ========================================================================
# Running
# ========================================================================

def record_deck(header, netlist, requests, end_cycle, vdd, wrapper, cap_ns, options, limiter):
    stop_ns = end_cycle * PERIOD_NS + 10
    return "\n".join([
        "trait-key timestep: whole-macro decisions under a time-step cap",
        top.transient_circuit(header, netlist, requests, vdd, wrapper, cap_ns, options, limiter),
        ".control",
        top.wrap(["save", "xcore.xcmp.lp", "xcore.xcmp.ln", "q"]),
        "esave none",
        f"tran 5n {stop_ns:g}n",
        top.wrap(["wrdata", "waves.txt", *PROBES]),
        ".endc",
        ".end",
    ]) + "\n"


def run_one(header, netlist, requests, end_cycle, vdd, wrapper, run, labelled, workdir):
    name, cap_ns, options, limiter = run
    folder = workdir / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((workdir / ".spiceinit").read_text())
    # d_cosim opens the controller relative to the run's own folder
    shutil.copy(workdir / top.CONTROLLER, folder / top.CONTROLLER)
    top.check_controller(header, netlist, vdd, wrapper, folder)
    started = time.monotonic()
    top.run(record_deck(header, netlist, requests, end_cycle, vdd, wrapper, cap_ns, options, limiter),
            folder, "record")
    seconds = time.monotonic() - started
    time_ns, values = read_waves(folder / "waves.txt")
    return name, decisions(time_ns, values, labelled, vdd), seconds, len(time_ns)


def main():
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")
    # wrdata prints numdgt digits, and six would round the time to 10 ps past 10 us
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                        "set numdgt=12\n")
    os.environ["SPICE_USERINIT_DIR"] = str(workdir)
    header = workdir / f"header_seed{SEED}.spice"
    header.write_text(mismatch_header(header_path.read_text(), SEED))
    wrapper = top.build_controller(workdir)
    top.check_controller(header, netlist, vdd, wrapper, workdir)

    timing = top.controller_timing()
    requests, end_cycle = record_schedule(top.challenges(), timing)
    labelled = fires(requests, timing)

    # the two runs are independent, so they run side by side
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        runs = list(pool.map(lambda run: run_one(header, netlist, requests, end_cycle, vdd, wrapper,
                                                 run, labelled, workdir), RUNS))

    # fire by fire
    reference = runs[0][1]
    for index, (label, cycle) in enumerate(labelled):
        cells = [f"{name} q={found[index]['q']} {found[index]['difference']:+.3f} V "
                 f"{found[index]['points']:4d} pts {found[index]['max_step_ps']:6.1f} ps "
                 f"{found[index]['growth_step_ps']:6.1f} ps"
                 for name, found, _, _ in runs]
        print(f"# {label:10s} cycle {cycle:3d}  " + " | ".join(cells))

    # summary
    print(f"fires = {len(labelled)}")
    for name, found, seconds, points in runs:
        searched = [fire["q"] for fire in found if fire["label"].startswith("search")]
        print(f"{name}_trim_code = {search_code(searched, timing)}")
        print(f"{name}_unresolved = {sum(not fire['resolved'] for fire in found)}")
        print(f"{name}_window_points = {min(fire['points'] for fire in found)}")
        print(f"{name}_max_step_ps = {max(fire['max_step_ps'] for fire in found):.1f}")
        print(f"{name}_growth_step_ps = {max(fire['growth_step_ps'] for fire in found):.1f}")
        print(f"{name}_time_points = {points}")
        print(f"{name}_elapsed_s = {seconds:.0f}")
    for name, found, _, _ in runs[1:]:
        differing = compare(reference, found)
        print(f"{name}_differing = {len(differing)}")
        if differing:
            print(f"# {name} differs from {runs[0][0]} at {', '.join(differing)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError) as error:
        print(f"timestep record failed: {error}", file=sys.stderr)
        sys.exit(1)
