# ------------------------------------------------------------------------
# test_multiplier.py  m and mult on the kit's device subcircuits
# ------------------------------------------------------------------------
# The bias and the DAC write their parallel copies of the unit cell's
# devices as one instance with m=N and mult=N. ngspice must multiply the
# device by m, and the kit's mismatch must take the area of all N copies
# from mult; if either were dropped, the bias and the DAC would be wrong
# without an error. These decks load the kit's typical models and run one
# operating point each.
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
DEVICE = "sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42"
COPIES = 38


def header(mismatch):
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "corners/tt.spice"]
    missing = [name for name in files if not (KIT / name).is_file()]
    if missing:
        pytest.fail(f"kit files missing under {KIT}: {', '.join(missing)}")
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    return "\n".join(lines + [".option seed=3"])


def operating_point(tmp_path, name, mismatch, body):
    """Volts of every node printed by the deck's operating point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([f"m and mult: {name}", header(mismatch), "VDDA vdda 0 1.8", body,
                               ".control", "set num_threads=1", "op", "print all", ".endc", ".end", ""]))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", done.stdout))
    if done.returncode != 0 or not found:
        pytest.fail(f"ngspice failed on {name}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {key: float(value) for key, value in found.items()}


def test_m_copies_the_device(tmp_path):
    copies = "\n".join(f"XA{k} a a vdda vdda {DEVICE}" for k in range(COPIES))
    body = f"Ia a 0 2u\nIb b 0 2u\n{copies}\nXB b b vdda vdda {DEVICE} m={COPIES} mult={COPIES}"
    volts = operating_point(tmp_path, "copies", False, body)
    assert abs(volts["a"] - volts["b"]) < 1e-6


def test_mult_sets_the_mismatch_of_the_whole_area(tmp_path):
    # One device a deck, so each deck takes the same draw at the same seed.
    shift = {}
    for mult in (1, COPIES):
        body = f"Ia a 0 {2e-6 / COPIES * mult:g}\nXA a a vdda vdda {DEVICE} m={mult} mult={mult}"
        shift[mult] = (operating_point(tmp_path, f"mult{mult}", True, body)["a"]
                       - operating_point(tmp_path, f"nominal{mult}", False, body)["a"])
    assert abs(shift[1]) > 1e-4
    assert shift[COPIES] / shift[1] == pytest.approx(COPIES ** -0.5, rel=0.15)
