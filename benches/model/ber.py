#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ber.py  Voted bit-error rate against the typical response
# ------------------------------------------------------------------------
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "trim"))

import trim  # noqa: E402
from harness import characterise  # noqa: E402
from tkmodel import reliability  # noqa: E402

CHALLENGE_SEED = 30
COUNT = 1024
WEIGHT = 30
NOISE_SEED = 7


@dataclass(frozen=True)
class Comparator:
    """Simulated comparator at one condition, with offsets in the model's sense."""
    code: int
    raw_offset_volts: float
    step_volts: float
    residual_volts: float
    held_residual_volts: float | None


# ========================================================================
# Comparator from the trim bench
# ========================================================================

def comparator_figures(code, trips):
    """Comparator of one trim session from its found code and trip points in mV.

    Q rises when V(OUTA) - V(OUTB) is above the trip point, while a model
    fire decides 1 when the input plus its offset is above zero, so a trip
    point of +x mV is an offset of -x mV. The model's trim raises the
    offset with the code, so code 32 must trip below code 31.
    """
    figures = trim.figures(code, trips)
    if not trips["high"] < trips["low"]:
        raise characterise.SimulationError(
            f"code {trim.RAW_CODES[1]} trips at {trips['high']:.3f} mV, not below code "
            f"{trim.RAW_CODES[0]} at {trips['low']:.3f} mV, so the trim runs against the model")
    return Comparator(code=figures["trim_code"],
                      raw_offset_volts=-figures["vos_raw_mv"] * 1e-3,
                      step_volts=figures["trim_step_mv"] * 1e-3,
                      residual_volts=-trips["found"] * 1e-3,
                      held_residual_volts=-trips["held"] * 1e-3 if "held" in trips else None)


def read_comparator(log, held_code=None):
    return comparator_figures(*trim.read_trim(log, held_code))


def trim_session(setting, header, vdd, name, held_code=None):
    """One run for the DAC and array levels, then one for the search and every bisection."""
    mode = trim.step_mode()
    core = trim.standins(setting, header, vdd, f"levels_{name}", mode)
    control = trim.core_control(vdd, core.taps, core.tap_common, mode, core.clocked, held_code)
    deck = characterise.deck(f"trait-key model: comparator trim at the {name} condition", header,
                             setting.netlist, core.body, control)
    log = characterise.run(deck, setting.folder, f"trim_{name}")
    trim.check_steps(log, mode)
    return read_comparator(log, held_code)


# ========================================================================
# Noise and array
# ========================================================================

def read_noise(log):
    """Input-referred comparator noise in volts from the noise deck's log."""
    # ngspice may print the vector with its plot's name in front
    found = re.findall(r"(?m)^(?:\w+\.)?vn_rms_mv\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError("the noise deck printed no single vn_rms_mv")
    value = float(found[0]) * 1e-3
    if not 0 < value < 0.01:
        raise ValueError(f"comparator noise of {value * 1e3:g} mV is not credible")
    return value


def comparator_noise(setting, header, name):
    """Input-referred comparator noise in volts from the noise deck, run at this header."""
    deck = (ROOT / "benches" / "noise.sp").read_text()
    title, body = deck.split("\n", 1)
    body, count = re.subn(r"(?m)^\.include\s+\.\./cells/tk_array\.spice\s*$", "", body)
    if count != 1:
        raise ValueError("the noise deck no longer includes tk_array as expected")
    text = "\n".join([title, f".include {header}", f".include {setting.netlist}",
                      f".include {characterise.array_file()}", body])
    return read_noise(characterise.run(text, setting.folder, name))


def differentials(setting, header, vdd, name):
    """Model differential of the instance for every challenge, at one condition."""
    instance = characterise.characterise_pair(setting, header, vdd, name)
    rows = characterise.random_challenges(COUNT, WEIGHT, CHALLENGE_SEED)
    return characterise.model_differentials(instance, rows)


# ========================================================================
# Error rates
# ========================================================================

def fresh_error_rate(typical, point, at_typical, at_point, noise_volts, generator):
    """Worst rate with a modelled calibration after every reset, from each condition's comparator."""
    return reliability.worst_error_rate(typical, point,
                                        (at_typical.raw_offset_volts, at_typical.step_volts),
                                        (at_point.raw_offset_volts, at_point.step_volts),
                                        noise_volts, generator)


def held_error_rate(typical, point, at_typical, at_point, noise_volts, generator):
    """Worst rate with the code found at 1.8 V and 27 C kept at the point."""
    return reliability.held_error_rate(typical, point, at_typical.residual_volts,
                                       at_point.held_residual_volts, noise_volts, generator)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


# ========================================================================
# Main
# ========================================================================

def main():
    setting = characterise.setting()
    at_nominal = (setting.vdd, setting.temp) == (characterise.NOMINAL_VDD, characterise.NOMINAL_TEMP)

    # the point and the typical condition, same process and seed
    typical_header = setting.folder / "typical_header.spice"
    typical_header.write_text(characterise.header_at(
        setting.header.read_text(), characterise.NOMINAL_VDD, characterise.NOMINAL_TEMP))
    # The typical condition and the point are independent, except that the
    # held-code record holds the typical code at the point, so the two run
    # side by side in two threads, each its own ngspice runs in order.
    held = trim.held_record()

    def typical_side():
        figures = trim_session(setting, typical_header, characterise.NOMINAL_VDD, "typical")
        if held:
            figures = replace(figures, held_residual_volts=figures.residual_volts)
        return (differentials(setting, typical_header, characterise.NOMINAL_VDD, "typical"), figures,
                comparator_noise(setting, typical_header, "noise_typical"))

    def point_side(held_code=None):
        if at_nominal:
            return differentials(setting, setting.header, setting.vdd, "point"), None, None
        return (differentials(setting, setting.header, setting.vdd, "point"),
                trim_session(setting, setting.header, setting.vdd, "point", held_code),
                comparator_noise(setting, setting.header, "noise_point"))

    # one start-up file for both threads, written before either runs
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (setting.folder / ".spiceinit").write_text("\n".join(characterise.SPICE_INIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(setting.folder)
    if held:
        typical, at_typical, noise_typical = typical_side()
        point, at_point, noise_point = point_side(at_typical.code)
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            sides = pool.submit(typical_side), pool.submit(point_side)
            (typical, at_typical, noise_typical), (point, at_point, noise_point) = (side.result() for side in sides)
    at_point = at_point or at_typical
    noise_point = noise_point or noise_typical
    noise = (noise_typical, noise_point)

    # calibrate and vote at both, as the macro does after reset
    generator = np.random.default_rng([NOISE_SEED, setting.seed])
    fresh = fresh_error_rate(typical, point, at_typical, at_point, noise, generator)
    held_rate = held_error_rate(typical, point, at_typical, at_point, noise, generator) if held else None

    logs = "trim_typical.log" if at_nominal else "trim_typical.log and trim_point.log"
    print(f"comparator from the trim bench's search and bisections at this corner and seed ({logs}), "
          "noise from the noise deck at each condition")
    print("offsets are given in the model's sense, where a trip point of +x mV is an offset of -x mV")
    print(f"ber_pct = {fresh * 100:.3f}")
    if held:
        print(f"ber_held_pct = {held_rate * 100:.3f}")
    print(f"ber_noise_free_pct = {np.mean((typical > 0) != (point > 0)) * 100:.3f}")
    print(f"drift_rms_mv = {np.sqrt(np.mean((point - typical) ** 2)) * 1e3:.3f}")
    print(f"dv_sigma_mv = {np.std(point) * 1e3:.3f}")
    print(f"noise_typical_mv = {noise_typical * 1e3:.3f}")
    print(f"noise_mv = {noise_point * 1e3:.3f}")
    for name, figures in (("typical", at_typical), ("point", at_point)):
        print(f"trim_code_{name} = {figures.code}")
        print(f"vos_raw_{name}_mv = {figures.raw_offset_volts * 1e3:.4f}")
        print(f"trim_step_{name}_mv = {figures.step_volts * 1e3:.4f}")
        print(f"vos_trimmed_{name}_mv = {figures.residual_volts * 1e3:.4f}")
        if held:
            print(f"vos_held_{name}_mv = {figures.held_residual_volts * 1e3:.4f}")
    print(f"# ngspice runs took {cpu_minutes():.1f} min of CPU")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
