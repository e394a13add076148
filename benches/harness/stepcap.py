# ------------------------------------------------------------------------
# stepcap.py  Time-step cap over the comparator's decision windows
# ------------------------------------------------------------------------
"""Two ways to hold ngspice's time step under a cap over given windows.

corners: a source with a corner every cap over each window. Every corner
is a breakpoint, so no step across a window exceeds the cap, but ngspice
restarts at first order with a tenth of the step after each one, which
costs three to four time points a corner.

limiter: a gate that is high over each window switches on eight sines,
spread evenly over half a period, each across its own capacitor. The
charge of those capacitors sets the truncation error, so ngspice's own
step control keeps the step at a fixed fraction of the period while the
gate is high. The cap then holds by measurement: after each transient
the control script takes the longest step that starts and ends with the
gate high, and the bench refuses a run whose longest step exceeds the
cap.

Neither circuit is tied to the netlist under test.
"""

import math

from harness.characterise import wrap

# Limiter sines. Near its zero crossings a sine's error estimate holds the
# step to sqrt(72 trtol reltol)/omega, 0.224/omega at reltol 1e-4 and trtol
# 7, and between them the charge tolerance lets it grow to 0.37/omega. With
# eight phases a sixteenth of a period apart one sine is always within
# 12 degrees of a crossing, so the step stays at the lower figure. ngspice
# accepts a step up to 1/0.9 of the one its estimate allows, so omega puts
# the held step at 0.83 of the cap and the longest near 0.93.
LIMITER_RAD_PER_S = {0.04: 6.8e9, 0.02: 1.36e10}
LIMITER_PAIRS = 4
GATE_LEAD_NS = 0.2
GATE_EDGE_NS = 0.05
WORST_VECTOR = "step_worst"


def corner_lines(windows, cap_ns):
    """A source with a corner every cap_ns over each (open, close) window, in ns."""
    points, level = ["0 0"], 0.0
    for opening, closing in windows:
        count = round((closing - opening) / cap_ns)
        for index in range(count + 1):
            points.append(f"{opening + index * cap_ns:.4f}n {level:g}")
            level = 0.1 - level
    return [wrap(["Vstep", "tick", "0", "PWL(", *points, ")"]), "Rstep  tick  0  1k"]


def limiter_omega(cap_ns):
    try:
        return LIMITER_RAD_PER_S[round(cap_ns, 4)]
    except KeyError:
        raise ValueError(f"no limiter is set for a cap of {cap_ns} ns") from None


def limiter_lines(windows, cap_ns):
    """Gate over each (open, close) window in ns, and the sines it switches."""
    omega = limiter_omega(cap_ns)
    points = ["0 0"]
    previous = -math.inf
    for opening, closing in sorted(windows):
        rise = opening - GATE_LEAD_NS
        if rise <= previous + GATE_EDGE_NS:
            raise ValueError("decision windows overlap or sit too close for one gate")
        points += [f"{rise:.4f}n 0", f"{rise + GATE_EDGE_NS:.4f}n 1",
                   f"{closing:.4f}n 1", f"{closing + GATE_EDGE_NS:.4f}n 0"]
        previous = closing + GATE_EDGE_NS
    lines = [wrap(["Vgate", "gate", "0", "PWL(", *points, ")"])]
    for pair in range(LIMITER_PAIRS):
        phase = math.pi * pair / (2 * LIMITER_PAIRS)
        for name in ("sin", "cos"):
            lines += [f"B{name}{pair}  {name}{pair}  0  V = v(gate)*{name}({omega:g}*time + {phase:.6f})",
                      f"C{name}{pair}  {name}{pair}  0  1p"]
    return lines


def check_lines():
    """Control lines that raise step_worst to the longest step taken with the gate high."""
    return [
        "let step_count = length(time)",
        "let step_gate = v(gate)",
        "let step_sizes = time[1,step_count-1] - time[0,step_count-2]",
        "let step_inside = (step_gate[1,step_count-1] gt 0.5)*(step_gate[0,step_count-2] gt 0.5)",
        "let step_now = vecmax(step_sizes*step_inside)",
        f"if step_now > {WORST_VECTOR}",
        f"  let {WORST_VECTOR} = step_now",
        "end",
    ]


def check_cap(worst_seconds, cap_ns):
    """Refuse a run whose longest step inside a window exceeds the cap."""
    if not math.isfinite(worst_seconds) or worst_seconds <= 0:
        raise ValueError(f"the longest windowed step ({worst_seconds}) was not measured")
    if worst_seconds > cap_ns * 1e-9 * (1 + 1e-6):
        raise ValueError(f"a step of {worst_seconds * 1e12:.1f} ps inside a decision window "
                         f"exceeds the {cap_ns * 1e3:.0f} ps cap")
    return worst_seconds
