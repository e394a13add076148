#!/usr/bin/env python3
# ------------------------------------------------------------------------
# hd.py  Inter-die Hamming distance over 32 instances
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from harness import characterise  # noqa: E402
from tkmodel import metrics  # noqa: E402

INSTANCES = 32
CHALLENGE_SEED = 1024
COUNT = 1024

# The kit's transistors are subcircuits that hold their own model bins, and
# ngspice builds the bins again for every transistor, about 430 MB for one
# instance of two arrays and a bias. 32 instances cannot share one netlist,
# so each runs alone under its own seed: instance 0 keeps the sample's seed
# and instance k adds k times this stride.
SEED_STRIDE = 1000


def main():
    setting = characterise.setting()
    rows = characterise.uniform_challenges(COUNT, CHALLENGE_SEED)
    header_text = setting.header.read_text()

    # noise-free responses of the model, one instance a run
    responses, slopes = [], []
    for k in range(INSTANCES):
        header = setting.folder / f"header_{k}.spice"
        header.write_text(characterise.header_seeded(header_text, setting.seed + k * SEED_STRIDE))
        instance = characterise.characterise_pair(setting, header, setting.vdd, f"hd_{k}")
        responses.append((characterise.model_differentials(instance, rows) > 0).astype(np.uint8))
        slopes.append(instance.slope_volts)
    responses = np.array(responses)

    print(f"hd_mean = {metrics.mean_inter_die_distance(responses):.4f}")
    print(f"ones_mean = {responses.mean():.4f}")
    print(f"slope_mv = {np.median(slopes) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"hd: {error}", file=sys.stderr)
        sys.exit(1)
