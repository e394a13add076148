#!/usr/bin/env python3
# ------------------------------------------------------------------------
# comparator_levels.py  Trim DAC levels for the comparator's own testbenches
# ------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
MACRO      = ROOT / "signoff" / "trait_key.toml"
COMPARATOR = ROOT / "signoff" / "tk_comparator.toml"
BENCH      = "levels"
BITS       = 6
CODE       = 32
PROBE_AMPS = 10e-9
# The switch trees carry no DC current, so each output must sit on its tap.
TAP_TOLERANCE_V = 20e-6

FIGURES = ["trimp_tap", "trimn_tap", "trimp_out", "trimn_out", "replica", "trimp_ohms", "trimn_ohms"]
VALUE   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Levels:
    """Trim DAC outputs at CODE, in volts and ohms."""
    trimp_tap: float
    trimn_tap: float
    trimp_ohms: float
    trimn_ohms: float
    replica: float

    @property
    def volts(self):
        """Level of both trim inputs, for zero trim differential."""
        return (self.trimp_tap + self.trimn_tap) / 2

    @property
    def ohms(self):
        return (self.trimp_ohms + self.trimn_ohms) / 2


# ========================================================================
# Deck and configuration
# ========================================================================

def deck_text():
    """Bias and DAC at CODE, with a probe current into each output in turn."""
    bits = [(CODE >> bit) & 1 for bit in range(BITS)]
    lines = [
        f"trait-key comparator levels: trim DAC outputs at code {CODE}",
        "",
        "* supplies",
        "Vdda   vdda  0  {vdd}",
        "",
        "* bias for the string's sink",
        "Iref   vdda  iref  1u",
        "Xbias  vdda 0 iref vb vc  tk_bias",
        "",
        f"* DAC at code {CODE}, with a probe current source on each output",
        *[f"Vd{bit}    d{bit}  0  {'{vdd}' if level else '0'}" for bit, level in enumerate(bits)],
        "Xdac   vdda 0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 trimp trimn  tk_dac",
        "Iprp   0  trimp  0",
        "Iprn   0  trimn  0",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* working vectors, in the constant plot",
        *[f"let {name} = 0" for name in FIGURES],
        "",
        "* levels",
        "op",
        f"let trimp_tap = v(xdac.n{CODE})",
        f"let trimn_tap = v(xdac.n{2 ** BITS - 1 - CODE})",
        "let trimp_out = v(trimp)",
        "let trimn_out = v(trimn)",
        "let replica = v(xdac.n32)",
        "",
        "* output resistance",
        "* Each output is probed alone, since a probe current into one tap",
        "* also flows through the string segments above the other.",
        f"alter iprp dc = {PROBE_AMPS:g}",
        "op",
        f"let trimp_ohms = (v(trimp) - trimp_out)/{PROBE_AMPS:g}",
        "alter iprp dc = 0",
        f"alter iprn dc = {PROBE_AMPS:g}",
        "op",
        f"let trimn_ohms = (v(trimn) - trimn_out)/{PROBE_AMPS:g}",
        "alter iprn dc = 0",
        "",
        *[f"print {name}" for name in FIGURES],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def config_text(macro_text, deck):
    """The macro's configuration, without its planted faults, and the levels bench.

    The macro's own corners, cells and [spice] options then apply unchanged.
    """
    kept = re.split(r"(?m)^\[\[fault\]\]", macro_text, maxsplit=1)[0].rstrip()
    return f'{kept}\n\n[[bench]]\nname = "{BENCH}"\ndeck = "{deck}"\n'


def corner_names(text):
    names = [corner["name"] for corner in tomllib.loads(text).get("corner", [])]
    if not names:
        raise ValueError("the comparator's configuration names no corner")
    return names


# ========================================================================
# Reading the logs
# ========================================================================

def read_levels(text, source="log"):
    """Levels from one run's log, with its outputs checked against their taps."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() not in FIGURES:
            continue
        name = match[1].lower()
        try:
            number = float(match[2])
        except ValueError:
            raise ValueError(f"{source}: {name} = {match[2]} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{source}: {name} is not finite")
        if name in found:
            raise ValueError(f"{source}: {name} appears twice")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{source}: {', '.join(missing)} missing")

    for side in ("trimp", "trimn"):
        if abs(found[f"{side}_out"] - found[f"{side}_tap"]) > TAP_TOLERANCE_V:
            raise ValueError(f"{source}: {side.upper()} differs from its tap")
        if found[f"{side}_ohms"] <= 0:
            raise ValueError(f"{source}: {side.upper()} did not rise with the probe current")
    # The replica holds tap 32, so the window's middle lies half a segment below it.
    segment = found["trimp_tap"] - found["trimn_tap"]
    middle = (found["trimp_tap"] + found["trimn_tap"]) / 2
    if not 0 < segment or not 0 <= found["replica"] - middle <= segment:
        raise ValueError(f"{source}: the taps do not lie in order about the replica")
    return Levels(found["trimp_tap"], found["trimn_tap"], found["trimp_ohms"], found["trimn_ohms"],
                  found["replica"])


def params_text(levels):
    return f"vtrim = {levels.volts:.4f}, rtrim = {levels.ohms / 1e3:.1f}e3"


# ========================================================================
# Main
# ========================================================================

def simulate(work, corners, cores):
    """{corner: Levels} from one `signoff sim` of the levels deck."""
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{BENCH}.sp"
    config = work / f"{BENCH}.toml"
    deck.write_text(deck_text())
    config.write_text(config_text(MACRO.read_text(), deck.resolve()))
    out = work / "run"
    command = ["signoff", "sim", str(config.resolve()), BENCH, "--corner", ",".join(corners),
               "-j", str(cores), "--out", str(out.resolve())]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim failed:\n{done.stdout}")
    logs = {corner: out / "spec" / BENCH / corner / "run.log" for corner in corners}
    return {corner: read_levels(log.read_text(), str(log)) for corner, log in logs.items()}


def main():
    parser = argparse.ArgumentParser(description="Trim DAC levels for the comparator's own testbenches")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "comparator_levels",
                        help="folder for the deck, configuration and runs")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for signoff sim")
    args = parser.parse_args()

    corners = corner_names(COMPARATOR.read_text())
    found = simulate(args.work, corners, max(1, args.cores))

    # taps and resistances
    titles = [f"tap {2 ** BITS - 1 - CODE} V", f"tap {CODE} V", "TRIMN kOhm", "TRIMP kOhm", "replica V"]
    print(f"{'corner':<9}" + "".join(f"{title:>12}" for title in titles))
    for corner, levels in found.items():
        print(f"{corner:<9}{levels.trimn_tap:12.5f}{levels.trimp_tap:12.5f}{levels.trimn_ohms / 1e3:12.2f}"
              f"{levels.trimp_ohms / 1e3:12.2f}{levels.replica:12.5f}")

    # values for the configuration
    print(f"\nparams of each [[corner]] in {COMPARATOR.relative_to(ROOT)}:")
    for corner, levels in found.items():
        print(f"{corner:<9} {params_text(levels)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"comparator_levels: {error}", file=sys.stderr)
        sys.exit(1)
