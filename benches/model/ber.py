#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ber.py  Voted bit-error rate against the typical response
# ------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from harness import characterise  # noqa: E402
from tkmodel import reliability  # noqa: E402

CHALLENGE_SEED = 30
COUNT = 1024
WEIGHT = 30
NOISE_SEED = 7

ROOT = Path(__file__).resolve().parents[2]

# Declared comparator parameters. The noise comes from the comparator's own
# .noise deck at the point. The trim step is the nominal one, since the trim
# search costs a minute a run, and the raw offset is drawn at the limit.
STEP_VOLTS = 0.75e-3
RAW_OFFSET_SIGMA = 6e-3


def comparator_noise(setting, header, name):
    """Input-referred comparator noise in volts from the noise deck, run at this header."""
    deck = (ROOT / "benches" / "noise.sp").read_text()
    title, body = deck.split("\n", 1)
    body, count = re.subn(r"(?m)^\.include\s+\.\./cells/tk_array\.spice\s*$", "", body)
    if count != 1:
        raise ValueError("the noise deck no longer includes tk_array as expected")
    text = "\n".join([title, f".include {header}", f".include {setting.netlist}",
                      f".include {characterise.array_file()}", body])
    log = characterise.run(text, setting.folder, name)
    # ngspice may print the vector with its plot's name in front
    found = re.findall(r"(?m)^(?:\w+\.)?vn_rms_mv\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError("the noise deck printed no single vn_rms_mv")
    value = float(found[0]) * 1e-3
    if not 0 < value < 0.01:
        raise ValueError(f"comparator noise of {value * 1e3:g} mV is not credible")
    return value


def differentials(setting, header, vdd, name):
    """Model differential of the instance for every challenge, at one condition."""
    instance = characterise.characterise_pair(setting, header, vdd, name)
    rows = characterise.random_challenges(COUNT, WEIGHT, CHALLENGE_SEED)
    return characterise.model_differentials(instance, rows)


def main():
    setting = characterise.setting()

    # the point and the typical condition, same process and seed
    typical_header = setting.folder / "typical_header.spice"
    typical_header.write_text(characterise.header_at(
        setting.header.read_text(), characterise.NOMINAL_VDD, characterise.NOMINAL_TEMP))
    point = differentials(setting, setting.header, setting.vdd, "point")
    typical = differentials(setting, typical_header, characterise.NOMINAL_VDD, "typical")

    # calibrate and vote at both, as the macro does after reset
    generator = np.random.default_rng([NOISE_SEED, setting.seed])
    raw_offset = generator.normal(0.0, RAW_OFFSET_SIGMA)
    noise = comparator_noise(setting, setting.header, "noise_point")
    worst = reliability.worst_error_rate(typical, point, raw_offset, noise, STEP_VOLTS, generator)

    print("comparator noise from the noise deck at the point; trim step declared at 0.75 mV")
    print(f"ber_pct = {worst * 100:.3f}")
    print(f"ber_noise_free_pct = {np.mean((typical > 0) != (point > 0)) * 100:.3f}")
    print(f"drift_rms_mv = {np.sqrt(np.mean((point - typical) ** 2)) * 1e3:.3f}")
    print(f"dv_sigma_mv = {np.std(point) * 1e3:.3f}")
    print(f"noise_mv = {noise * 1e3:.3f}")
    print(f"step_mv = {STEP_VOLTS * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
