#!/usr/bin/env python3
# ------------------------------------------------------------------------
# curve.py  Trip point of the comparator against trim code
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "trim"))

import trim  # noqa: E402
from harness import characterise  # noqa: E402
from harness.characterise import SimulationError  # noqa: E402

# Every fourth code and the last, with the two mid-scale codes of the
# raw offset added.
CURVE_CODES   = tuple(sorted({*range(0, trim.CODES, 4), trim.CODES - 1, *trim.RAW_CODES}))
RESOLUTION_MV = 0.05
SECTION       = "curve"

# Every code is bracketed about zero. The span is about +-23 mV at tt and
# a seed adds its raw offset of some millivolts, so +-50 mV holds every
# trip with margin, and 11 trials reach the resolution.
WIDTH_MV = 100.0


def jobs():
    return [trim.Job(f"code_{code}", WIDTH_MV, RESOLUTION_MV) for code in CURVE_CODES]


# ========================================================================
# Deck
# ========================================================================

def curve_control(vdd, taps, tap_common, mode, clocked):
    """Stand-ins aligned for operation, then one bisection at each curve code with INN on OUTB."""
    common, _, level_op, *_ = clocked
    deltas = taps - tap_common
    # the control language takes no continuation lines, so one element a line
    table = [f"let tapp = vector({trim.CODES})", f"let tapn = vector({trim.CODES})"]
    for code in range(trim.CODES):
        table += [f"let tapp[{code}] = {deltas[code, 0]:.7g}", f"let tapn[{code}] = {deltas[code, 1]:.7g}"]
    lines = [
        "* working vectors, in the constant plot",
        *table,
        f"let half = {vdd / 2:g}",
        "let tpd = 0", "let tnd = 0", "let jcode = 0", "let lo = 0", "let hi = 0",
        "let mid = 0", "let halfin = 0", f"let vcmset = {common:.9g}", "let vcm_op = 0",
        *[f"let trip_{job.name} = 0" for job in jobs()],
        *[f"let word_{job.name} = 0" for job in jobs()],
        "save v(qin) v(outa) v(outb)" + (" v(gate)" if trim.limited(mode) else ""),
        f"let {trim.stepcap.WORST_VECTOR} = 0",
        "",
        "* stand-in level, INN on OUTB",
        "alter vcal dc = 0", f"alter vcaln dc = {vdd:g}",
        *trim.align_lines(level_op, mode),
        "let vcm_op = vcmset",
        "",
    ]
    for job, code in zip(jobs(), CURVE_CODES):
        lines += trim.bisection_lines(job, str(code), mode)
    lines += [f"echo {characterise.MARKER} {SECTION}",
              # one vector a print, or ngspice prefixes each name with its plot
              *[f"print trip_{job.name}" for job in jobs()], "print vcm_op",
              f"print {trim.stepcap.WORST_VECTOR}"]
    return lines


# ========================================================================
# Reading the log and fitting
# ========================================================================

def read_curve(log):
    """{code: trip point in mV} from the curve session's log; a trip at a bracket end fails."""
    found = characterise.section(characterise.sections(log), SECTION)
    values = characterise.pick(found, [f"trip_{job.name}" for job in jobs()], SECTION)
    for job, trip_mv in zip(jobs(), values):
        trim.check_trip(job, trip_mv, {})
    return dict(zip(CURVE_CODES, (float(value) for value in values)))


def fit(trips):
    """Slope of trip against code in mV a code, and half of trip(63) - trip(0) in mV."""
    last = trim.CODES - 1
    missing = [code for code in (0, last) if code not in trips]
    if missing:
        raise SimulationError(f"no trip point at code {', '.join(map(str, missing))}")
    codes = np.array(sorted(trips), dtype=float)
    values = np.array([trips[code] for code in sorted(trips)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimulationError("a trip point of the curve is not finite")
    gain = float(np.polyfit(codes, values, 1)[0])
    span = (trips[last] - trips[0]) / 2
    return gain, span


# ========================================================================
# Main
# ========================================================================

def main():
    setting = characterise.setting()
    mode = trim.step_mode()

    # array common mode, DAC levels and clocked levels at this corner and seed
    core = trim.standins(setting, setting.header, setting.vdd, "levels", mode)

    # every curve code in one session
    deck = characterise.deck("trait-key trim: trip point against code", setting.header, setting.netlist,
                             core.body, curve_control(setting.vdd, core.taps, core.tap_common, mode,
                                                      core.clocked))
    log = characterise.run(deck, setting.folder, "curve")
    trips = read_curve(log)
    if trim.limited(mode):
        worst = characterise.pick(characterise.section(characterise.sections(log), SECTION),
                                  [trim.stepcap.WORST_VECTOR], SECTION)[0]
        try:
            trim.stepcap.check_cap(worst, trim.STEPS[mode][0])
        except ValueError as error:
            raise SimulationError(str(error)) from None

    gain, span = fit(trips)
    for code, trip_mv in trips.items():
        print(f"trip_code_{code}_mv = {trip_mv:.4f}")
    print(f"curve_gain = {gain:.4f}")
    print(f"curve_span_mv = {span:.4f}")
    print(f"vcm_clocked_op_mv = {core.clocked[2] * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"curve: {error}", file=sys.stderr)
        sys.exit(1)
