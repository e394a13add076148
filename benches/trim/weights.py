#!/usr/bin/env python3
# ------------------------------------------------------------------------
# weights.py  Clocked array level against the challenge's weight
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim  # noqa: E402
from harness import characterise  # noqa: E402
from harness.characterise import SimulationError  # noqa: E402

CELLS = characterise.CELLS
WEIGHTS = (60, 30, 16)
# A heavy request fires through its 9-cycle wait before the vote, and a
# search step 4 times before its window. The all-selected node settles by
# the third fire, and with 4 or 9 lead fires every level agreed within
# 0.1 mV, so every weight takes the request's lead. Both ends of the
# counted window are read.
LEAD_FIRES = 9
COUNTED_FIRES = 7
CHALLENGE_SEED = 20261224
LIMIT_MV = 1.0


def challenge_cells(weight):
    """The selected cells of a challenge of the given weight, the same in every run."""
    if weight == CELLS:
        return list(range(CELLS))
    generator = np.random.default_rng(CHALLENGE_SEED + weight)
    return sorted(int(cell) for cell in generator.choice(CELLS, size=weight, replace=False))


def deck(setting):
    """Both arrays on per-cell selects, bias, the DAC at code 32, the switches with the tie, the
    comparator through its clock gate and the latch. Arrays first, as in the macro."""
    select = [f"seln{i}" for i in range(CELLS)]
    lines = ["* arrays",
             characterise.wrap(["Xarra", "vdda", "0", "vb", "vc", *select, "outa", "tk_array"]),
             characterise.wrap(["Xarrb", "vdda", "0", "vb", "vc", *select, "outb", "tk_array"]), "",
             "* supplies", "Vdda   vdda  0  {vdd}", "Vddd   vddd  0  {vdd}", "",
             "* bias", "Iref   vdda  iref  1u", "Xbias  vdda 0 iref vb vc  tk_bias", "",
             "* challenge, every cell selected"]
    for i in range(CELLS):
        lines += [f"Vsel{i} chal{i} 0 0", f"Xds{i} chal{i} 0 0 vddd vddd seln{i} sky130_fd_sc_hd__buf_1"]
    code = trim.PROBE_CODE
    lines += ["", f"* DAC at code {code}",
              *[f"Vc{j}    k{j}  0  {setting.vdd * (code >> j & 1):g}" for j in range(trim.BITS)],
              *[f"Xd{j}    k{j}  0 0 vddd vddd d{j}  sky130_fd_sc_hd__buf_1" for j in range(trim.BITS)],
              "Xdac   vdda 0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 trimp trimn  tk_dac", "",
              "* switches, comparator and latch",
              *trim.clocked_lines(),
              ".options klu", trim.solver_options("bench"), ""]
    return "\n".join(lines)


def control(vdd):
    fires = LEAD_FIRES + COUNTED_FIRES
    first, last = trim.sample_ns(LEAD_FIRES + 1), trim.sample_ns(fires)
    lines = []

    def levels(name):
        return ["op", f"let {name}_dc = (v(outa) + v(outb))/2",
                f"echo {characterise.MARKER} {name}_static", f"print {name}_dc",
                trim.tran_line("bench", trim.fall_ns(fires - 1) + 2),
                f"meas tran {name}_a0 find v(outa) at={first:g}n",
                f"meas tran {name}_b0 find v(outb) at={first:g}n",
                f"meas tran {name}_a1 find v(outa) at={last:g}n",
                f"meas tran {name}_b1 find v(outb) at={last:g}n",
                f"let {name}_first = ({name}_a0 + {name}_b0)/2",
                f"let {name}_last = ({name}_a1 + {name}_b1)/2",
                f"echo {characterise.MARKER} {name}", f"print {name}_first", f"print {name}_last"]

    lines += [f"alter vcal dc = {vdd:g}", "alter vcaln dc = 0", *levels("cal")]
    lines += ["alter vcal dc = 0", f"alter vcaln dc = {vdd:g}"]
    for weight in WEIGHTS:
        chosen = set(challenge_cells(weight))
        lines += [f"alter vsel{i} dc = {0 if i in chosen else vdd:g}" for i in range(CELLS)]
        lines += levels(f"w{weight}")
    return lines


def main():
    setting = characterise.setting()
    text = characterise.deck("trait-key weights: clocked array level against the challenge's weight",
                             setting.header, setting.netlist, deck(setting), control(setting.vdd))
    log = characterise.run(text, setting.folder, "weights")
    found = characterise.sections(log)
    reference = characterise.pick(characterise.section(found, "cal"), ["cal_first", "cal_last"], "cal")
    print(f"level_cal_mv = {reference.mean() * 1e3:.3f}")
    static = characterise.pick(characterise.section(found, "cal_static"), ["cal_dc"], "cal")[0]
    print(f"unclocked_cal_mv = {static * 1e3:.3f}")
    worst = 0.0
    for weight in WEIGHTS:
        name = f"w{weight}"
        values = characterise.pick(characterise.section(found, name), [f"{name}_first", f"{name}_last"], name)
        gap = (values - reference) * 1e3
        static = characterise.pick(characterise.section(found, f"{name}_static"), [f"{name}_dc"], name)[0]
        print(f"level_w{weight}_mv = {values.mean() * 1e3:.3f}")
        print(f"unclocked_w{weight}_mv = {static * 1e3:.3f}")
        print(f"gap_w{weight}_mv = {gap[np.argmax(np.abs(gap))]:.4f}")
        worst = max(worst, float(np.max(np.abs(gap))))
    print(f"gap_worst_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"weights: {error}", file=sys.stderr)
        sys.exit(1)
