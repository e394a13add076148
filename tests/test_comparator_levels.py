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
trimp_tap = 8.2255440184e-01
trimn_tap = 8.1935675694e-01
trimp_out = 8.2255479170e-01
trimn_out = 8.1935715776e-01
replica = 9.2487227313e-01
trimp_ohms = 1.5873468964e+05
trimn_ohms = 1.6204076325e+05
"""


def test_known_levels():
    found = levels.read_levels(LOG)
    assert found.volts == pytest.approx(0.8209556, abs=1e-7)
    assert found.ohms == pytest.approx(160387.7, abs=0.1)
    assert levels.params_text(found) == "vtrim = 0.8210, rtrim = 160.4e3"


@pytest.mark.parametrize("old, new", [
    ("trimp_ohms = 1.5873468964e+05", "trimp_ohms = nan"),
    ("trimn_tap = 8.1935675694e-01", "trimn_tap = 8.19x5e-01"),
    ("replica = 9.2487227313e-01\n", ""),
    ("trimn_out = 8.1935715776e-01", "trimn_out = 8.1995715776e-01"),
    ("trimn_ohms = 1.6204076325e+05", "trimn_ohms = -1.6204076325e+05"),
    ("replica = 9.2487227313e-01", "replica = 8.2000000000e-01"),
    ("trimp_tap = 8.2255440184e-01\n", "trimp_tap = 8.2255440184e-01\ntrimp_tap = 8.2255440184e-01\n"),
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
