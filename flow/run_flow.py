#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run_flow.py  Controller through the stock OpenROAD flow
# ------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
DESIGN = "tk_ctrl"
CORES = "2"
CORNERS = ("slow", "fast")
UNCONSTRAINED_NS = 1e6


# ========================================================================
# Report readers
# ========================================================================

def derate_percent(sdc_text):
    """Smaller of the early and late derates set in an SDC, in percent."""
    early = re.search(r"set_timing_derate\s+-early\s+([0-9.]+)", sdc_text)
    late = re.search(r"set_timing_derate\s+-late\s+([0-9.]+)", sdc_text)
    if not early or not late:
        raise ValueError("the SDC sets no early and late derate")
    return min(1.0 - float(early.group(1)), float(late.group(1)) - 1.0) * 100.0


def corner_slacks(sta_log):
    """Setup and hold slack at each corner printed by final_sta.tcl, in ns."""
    rows = re.findall(r"^sta (\w+) (setup|hold)\s+(\S+)$", sta_log, re.MULTILINE)
    found = {(corner, check) for corner, check, _ in rows}
    wanted = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if found != wanted or len(rows) != len(wanted):
        raise ValueError(f"slack found for {sorted(found)}, expected setup and hold at slow and fast")
    slacks = {}
    for corner, check, value in rows:
        if not re.fullmatch(r"-?\d+\.\d+", value):
            raise ValueError(f"{corner} {check} slack is not a number: {value!r}")
        # OpenSTA reports about 1e30 where no path is constrained.
        if abs(float(value)) >= UNCONSTRAINED_NS:
            raise ValueError(f"{corner} {check} slack {value} ns: no constrained path")
        slacks[corner, check] = float(value)
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    setup = min(value for (_, check), value in slacks.items() if check == "setup")
    hold = min(value for (_, check), value in slacks.items() if check == "hold")
    return setup, hold


def route_violations(metrics_text):
    """Detailed-route DRC count from the routing step's metrics."""
    metrics = json.loads(metrics_text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"{key} missing from the routing metrics")
    return int(metrics[key])


# ========================================================================
# Flow
# ========================================================================

def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} not found")

    for part in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / part / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    settings = [
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"PROJECT_ROOT={ROOT}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={CORES}",
    ]
    began = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        made = subprocess.run(["make", "-C", os.environ["FLOW_HOME"], *settings, "finish"],
                              stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - began) / 60.0
    print(f"flow took {minutes:.1f} min", file=sys.stderr)
    if made.returncode != 0:
        sys.exit(f"flow failed, see {WORK / 'flow.log'}")

    # routed timing
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    environment = dict(os.environ,
                       RESULTS_DIR=str(results),
                       SDC_FILE=str(ROOT / "flow" / "constraint.sdc"),
                       SLOW_LIB_FILES=str(lib_dir / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
                       FAST_LIB_FILES=str(lib_dir / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
    sta = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", CORES,
                          str(ROOT / "flow" / "final_sta.tcl")],
                         env=environment, capture_output=True, text=True)
    (WORK / "final_sta.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        sys.exit(f"timing failed, see {WORK / 'final_sta.log'}")

    slacks = corner_slacks(sta.stdout)
    setup, hold = worst_slacks(slacks)
    derate = derate_percent((ROOT / "flow" / "constraint.sdc").read_text())
    metrics = WORK / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    violations = route_violations(metrics.read_text())

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{corner}_{check}_slack_ns = {slacks[corner, check]:.3f}")
    print(f"derate_pct = {derate:.1f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
