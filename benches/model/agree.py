#!/usr/bin/env python3
# ------------------------------------------------------------------------
# agree.py  Array model against transistors, 64 challenges
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from harness import characterise  # noqa: E402

CHALLENGE_SEED = 64
LIGHT_WEIGHTS = [1, 1, 2, 3, 5, 8, 60]
COUNT = 64


def challenges():
    """Fixed challenges: a few light ones and the full word, the rest of random weight."""
    generator = np.random.default_rng(CHALLENGE_SEED)
    weights = LIGHT_WEIGHTS + list(generator.integers(1, characterise.CELLS + 1, COUNT - len(LIGHT_WEIGHTS)))
    return characterise.random_challenges(COUNT, weights, CHALLENGE_SEED)


def main():
    setting = characterise.setting()
    rows = challenges()

    # one session: characterisation, then every challenge
    selects = [f"vsel{i}" for i in range(characterise.CELLS)]
    control = characterise.characterisation_control(["xarra", "xarrb"], ["iref"], selects, setting.vdd)
    control += characterise.challenge_control(rows, setting.vdd)
    deck = characterise.deck("trait-key agree: array model against transistors", setting.header,
                             setting.netlist, characterise.pair_circuit(), control)
    found = characterise.sections(characterise.run(deck, setting.folder, "agree"))

    # model against transistors
    instance = characterise.instance(found, "xarra", "xarrb")
    measured = characterise.pair_differentials(found, COUNT)
    predicted = characterise.model_differentials(instance, rows)
    error_mv = (predicted - measured) * 1e3

    print(f"dv_rms_err_mv = {np.sqrt(np.mean(error_mv ** 2)):.4f}")
    print(f"dv_max_err_mv = {np.max(np.abs(error_mv)):.4f}")
    print(f"dv_rms_mv = {np.sqrt(np.mean(measured ** 2)) * 1e3:.3f}")
    print(f"slope_mv = {instance.slope_volts * 1e3:.3f}")
    ohms = np.concatenate([instance.array_a.ohms, instance.array_b.ohms])
    print(f"switch_max_kohm = {ohms.max() / 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
