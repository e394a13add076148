# ------------------------------------------------------------------------
# test_comparator_levels.py  Reader of the trim DAC levels script
# ------------------------------------------------------------------------
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("comparator_levels", ROOT / "scripts" / "comparator_levels.py")
levels = importlib.util.module_from_spec(spec)
spec.loader.exec_module(levels)

# ss_cold, from the levels deck at code 32
LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
trimp_tap = 9.2480834816e-01
trimn_tap = 9.2408795347e-01
trimp_out = 9.2480853627e-01
trimn_out = 9.2408814240e-01
replica = 9.2480834816e-01
trimp_ohms = 6.8803269521e+04
trimn_ohms = 7.1001373414e+04
"""


def test_known_levels():
    found = levels.read_levels(LOG)
    assert found.volts == pytest.approx(0.9244482, abs=1e-7)
    assert found.ohms == pytest.approx(69902.3, abs=0.1)
    assert levels.params_text(found) == "vtrim = 0.9244, rtrim = 69.9e3"


@pytest.mark.parametrize("old, new", [
    ("trimp_ohms = 6.8803269521e+04", "trimp_ohms = nan"),
    ("trimn_tap = 9.2408795347e-01", "trimn_tap = 9.24x8e-01"),
    ("replica = 9.2480834816e-01\n", ""),
    ("trimn_out = 9.2408814240e-01", "trimn_out = 9.2468814240e-01"),
    ("trimn_ohms = 7.1001373414e+04", "trimn_ohms = -7.1001373414e+04"),
    ("replica = 9.2480834816e-01", "replica = 8.2000000000e-01"),
    ("trimp_tap = 9.2480834816e-01\n", "trimp_tap = 9.2480834816e-01\ntrimp_tap = 9.2480834816e-01\n"),
])
def test_garbled_log_fails(old, new):
    assert old in LOG
    with pytest.raises(ValueError):
        levels.read_levels(LOG.replace(old, new))


def test_deck_sets_code_32():
    deck = levels.deck_text()
    assert "Vd5    d5  0  {vdd}" in deck
    assert all(f"Vd{bit}    d{bit}  0  0" in deck for bit in range(5))
    assert "v(xdac.n32)" in deck and "v(xdac.n31)" in deck


def test_config_drops_faults_and_adds_the_bench():
    macro = '[[bench]]\nname = "dac"\ndeck = "benches/dac.sp"\n\n[[fault]]\nname = "x"\n'
    config = tomllib.loads(levels.config_text(macro, "/tmp/levels.sp"))
    assert "fault" not in config
    assert [bench["name"] for bench in config["bench"]] == ["dac", "levels"]
