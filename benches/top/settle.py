#!/usr/bin/env python3
# ------------------------------------------------------------------------
# settle.py  Array nodes after the tie opens and in light votes
# ------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import top  # noqa: E402
from top import PERIOD_NS, BenchError, SimulationError  # noqa: E402
from timestep import mismatch_header  # noqa: E402

SEED = 1
HEAVY_WORD = ((1 << 8) - 1) << 20
LIGHT_WORDS = {1: 1 << 17, 2: 1 << 17 | 1 << 41, 4: 1 << 3 | 1 << 17 | 1 << 29 | 1 << 41}
SAMPLE_BEFORE_NS = 1.0
FIRST_FIRE_MV = 0.1
VOTE_DRIFT_MV = 0.3


# ========================================================================
# Schedule
# ========================================================================

def calibration_cycles(timing):
    """From the first STARTUP tick to the first cycle in which BUSY is low."""
    return (timing["STARTUP_CYCLES"] + top.SEARCH_STEPS * (timing["STEP_WAIT"] + timing["STEP_FIRES"])
            + timing["TIE_SETTLE"])


def slot_cycles(word, timing):
    return 2 + top.settle_cycles(word, timing) + timing["VOTE_FIRES"] + top.REQUEST_GAP_CYCLES


# The one-bit request must also start on the first cycle with BUSY low, so
# each first request gets a transient of its own from reset.
PLANS = {"heavy": [(HEAVY_WORD, "heavy_first"), (LIGHT_WORDS[2], "light2"), (HEAVY_WORD, "heavy_later")],
         "light": [(LIGHT_WORDS[1], "light1_first"), (LIGHT_WORDS[4], "light4"), (LIGHT_WORDS[1], "light1_later")]}


def record_schedule(timing, plan):
    """Calibration from reset, the first word of the plan on the first cycle with BUSY low, then the others.

    Returns the requests, the counted cycles, the labels and the last cycle.
    """
    first_edge = top.RESET_CYCLES + 3
    cycle = first_edge + calibration_cycles(timing) - 1
    decisions = top.search_cycles(first_edge, timing)
    requests, labels = [], []
    for word, label in plan:
        requests.append((cycle, slot_cycles(word, timing), word))
        labels.append(label)
        decisions.extend(top.vote_cycles(cycle, word, timing))
        cycle += slot_cycles(word, timing)
    return requests, decisions, labels, cycle


# ========================================================================
# Deck and figures
# ========================================================================

def record_deck(header, netlist, requests, decisions, end_cycle, vdd, wrapper, timing):
    measures = []
    for index, (cycle, _, word) in enumerate(requests):
        busy_at = cycle * PERIOD_NS + top.EDGE_NS
        measures += [f"meas tran busy{index}_now find v(busy) at={busy_at:g}n",
                     f"meas tran busy{index}_before find v(busy) at={busy_at - PERIOD_NS:g}n"]
        for fire, counted in enumerate(top.vote_cycles(cycle, word, timing)):
            at = counted * PERIOD_NS + top.WINDOW_OPEN_NS - SAMPLE_BEFORE_NS
            measures += [f"meas tran a{index}_{fire} find v(xcore.outa) at={at:g}n",
                         f"meas tran b{index}_{fire} find v(xcore.outb) at={at:g}n",
                         f"meas tran p{index}_{fire} find v(xcore.trimp) at={at:g}n",
                         f"meas tran n{index}_{fire} find v(xcore.trimn) at={at:g}n"]
    return "\n".join([
        "trait-key settle: array nodes after the tie opens and in light votes",
        top.transient_circuit(header, netlist, requests, vdd, wrapper, decisions=decisions),
        ".control",
        top.wrap(["save", "busy", "xcore.outa", "xcore.outb", "xcore.trimp", "xcore.trimn", "gate"]),
        "esave none",
        f"let {top.stepcap.WORST_VECTOR} = 0",
        f"tran 5n {end_cycle * PERIOD_NS + 10:g}n",
        *top.stepcap.check_lines(),
        f"print {top.stepcap.WORST_VECTOR}",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def differences(log, requests, timing, sides="ab"):
    """OUTA - OUTB (or TRIMP - TRIMN) in mV before each counted rising edge of every request."""
    first, second = sides
    found = {}
    for index, (cycle, _, word) in enumerate(requests):
        names = [f"{side}{index}_{fire}" for fire in range(timing["VOTE_FIRES"]) for side in sides]
        values = top.read_measures(log, names)
        found[index] = [1e3 * (values[f"{first}{index}_{fire}"] - values[f"{second}{index}_{fire}"])
                        for fire in range(timing["VOTE_FIRES"])]
    return found


def first_busy_low(log, index, vdd):
    values = top.read_measures(log, [f"busy{index}_now", f"busy{index}_before"])
    return values[f"busy{index}_now"] < vdd / 2 < values[f"busy{index}_before"]


def main():
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ["SPICE_USERINIT_DIR"] = str(workdir)
    header = workdir / f"header_seed{SEED}.spice"
    header.write_text(mismatch_header(header_path.read_text(), SEED))
    wrapper = top.build_controller(workdir)
    top.check_controller(header, netlist, vdd, wrapper, workdir)

    timing = top.controller_timing()
    schedules = {name: record_schedule(timing, plan) for name, plan in PLANS.items()}
    with ThreadPoolExecutor(max_workers=len(schedules)) as pool:
        logs = {name: pool.submit(top.run, record_deck(header, netlist, requests, decisions, end, vdd, wrapper,
                                                       timing), workdir, f"settle_{name}")
                for name, (requests, decisions, _, end) in schedules.items()}
        logs = {name: log.result() for name, log in logs.items()}

    worst = 0.0
    found, trims = {}, []
    for name, (requests, _, labels, _) in schedules.items():
        log = logs[name]
        worst = max(worst, top.read_measures(log, [top.stepcap.WORST_VECTOR])[top.stepcap.WORST_VECTOR])
        differing = differences(log, requests, timing)
        trims += [value for values in differences(log, requests, timing, "pn").values() for value in values]
        for index, label in enumerate(labels):
            found[label] = differing[index]
            values = " ".join(f"{value:+.3f}" for value in differing[index])
            print(f"# {label:13s} cycle {requests[index][0]:4d}: OUTA - OUTB {values} mV")
        if not first_busy_low(log, 0, vdd):
            raise BenchError(f"the {labels[0]} request did not start on the first cycle with BUSY low")
    top.stepcap.check_cap(worst, top.STEP_CAP_NS)

    # first request after the tie opens, against the same word later
    for name in ("heavy", "light1"):
        print(f"{name}_first_fire_gap_mv = {abs(found[name + '_first'][0] - found[name + '_later'][0]):.4f}")

    # drift over the seven counted fires of every vote
    for label, values in found.items():
        print(f"{label}_drift_mv = {max(values) - min(values):.4f}")

    # The trim holds see the comparator's kick too, after a park or after a
    # light request's long run of fires.
    print(f"trim_hold_spread_mv = {max(trims) - min(trims):.4f}")
    print(f"step_max_ps = {worst * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError) as error:
        print(f"settle record failed: {error}", file=sys.stderr)
        sys.exit(1)
