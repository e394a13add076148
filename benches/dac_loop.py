#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dac_loop.py  Loop gain of the trim DAC's sink amplifier
# ------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from harness.characterise import SimulationError, run  # noqa: E402

# The loop closes from the sink resistor's top (xs) into the amplifier's
# inverting input. The probe opens it there for AC only: the inductor keeps
# the DC loop closed, and the capacitor injects the test signal behind it.
LOOP_INPUT = re.compile(r"(?m)^(XAIB\s+ag\s+)xs(\s+atail\b.*)$")
PROBE = """Lbreak xs xsb 1e9
Cinject xsb injected 1
Vinject injected 0 dc 0 ac 1
"""
POINTS_PER_DECADE = 40


def broken_netlist(text):
    """The listed netlist with tk_dac's loop opened for AC at its amplifier's input."""
    start = re.search(r"(?mi)^\.subckt\s+tk_dac\b", text)
    if not start:
        raise SystemExit("dac_loop: tk_dac is not in the netlist")
    end = re.compile(r"(?mi)^\.ends\b").search(text, start.end())
    body = text[start.end():end.start()]
    body, count = LOOP_INPUT.subn(r"\g<1>xsb\g<2>", body)
    if count != 1:
        raise SystemExit("dac_loop: the amplifier's feedback input XAIB ... xs was not found once in tk_dac")
    return text[:start.end()] + body + PROBE + text[end.start():]


def deck(header, netlist):
    return f"""trait-key dac loop: sink amplifier loop gain at code 32
.include {header}
.include {netlist}

Vdda   vdda  0  {{vdd}}
Iref   vdda  iref  1u
Xbias  vdda 0 iref vb vc  tk_bias
Vhi    hi  0  {{vdd}}
Xdac   vdda 0 vb vc 0 0 0 0 0 hi 0 0 0 0 0 hi trimp trimn  tk_dac

.control
op
print v(xdac.xs) v(xdac.vref)
ac dec {POINTS_PER_DECADE} 1 1e9
let gain = -v(xdac.xs)/v(xdac.xsb)
wrdata loop.txt real(gain) imag(gain)
.endc
.end
"""


def margin(rows):
    """Phase margin (degrees) and unity-gain frequency (Hz) from (f, re, im) rows."""
    phase_before, unwrapped, previous = None, [], None
    for frequency, real, imag in rows:
        phase = math.degrees(math.atan2(imag, real))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        unwrapped.append((frequency, math.hypot(real, imag), phase))
        previous = phase
    if not unwrapped or unwrapped[0][1] <= 1:
        raise SystemExit("dac_loop: the loop gain is not above one at the lowest frequency")
    # A loop of the wrong polarity still crosses unity, so its sign is checked first.
    if abs(unwrapped[0][2]) > 30:
        raise SystemExit(f"dac_loop: the loop gain's phase at the lowest frequency is "
                         f"{unwrapped[0][2]:.0f} degrees, so the feedback is not negative")
    for (f0, g0, p0), (f1, g1, p1) in zip(unwrapped, unwrapped[1:]):
        if g0 > 1 >= g1:
            share = math.log(g0) / (math.log(g0) - math.log(g1))
            crossing = f0 * (f1 / f0) ** share
            phase = p0 + (p1 - p0) * share
            phase_before = unwrapped[0][2]
            return 180 - abs(phase - phase_before), crossing, unwrapped[0][1]
    raise SystemExit("dac_loop: the loop gain never falls below one up to the last frequency")


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dac_loop: {', '.join(missing)} not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = folder / "loop_netlist.spice"
    netlist.write_text(broken_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    try:
        run(deck(os.environ["SIGNOFF_HEADER"], netlist.name), folder, "loop")
    except SimulationError as error:
        raise SystemExit(f"dac_loop: {error}")
    rows = []
    for line in (folder / "loop.txt").read_text().split("\n"):
        words = line.split()
        if len(words) >= 4:
            rows.append((float(words[0]), float(words[1]), float(words[3])))
    phase_margin, crossing, dc_gain = margin(rows)
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"unity_khz = {crossing / 1e3:.2f}")
    print(f"dc_gain_db = {20 * math.log10(dc_gain):.2f}")


if __name__ == "__main__":
    main()
