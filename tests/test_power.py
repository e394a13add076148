# ------------------------------------------------------------------------
# test_power.py  Clock-gate extraction checks and wire loads of the power bench
# ------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

KIT = """.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 a CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X1 GCLK a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

EXTRACTED = """* NGSPICE file created from sky130_fd_sc_hd__dlclkp_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 a CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.09575 pd=0.965 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 GCLK a VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.097 ps=0.975 w=0.65 l=0.15
C0 GCLK VNB 0.0913f
.ends
"""


# ========================================================================
# Extracted gate
# ========================================================================

def test_extracted_gate_is_renamed():
    text = power.checked_gate(EXTRACTED, KIT)
    assert f".subckt {power.GATE_EXTRACTED} CLK GATE" in text
    assert "subckt sky130_fd_sc_hd__dlclkp_1" not in text


def test_gate_without_devices_fails():
    empty = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X"))
    with pytest.raises(power.BenchError, match="no devices"):
        power.checked_gate(empty, KIT)


def test_gate_with_a_device_missing_fails():
    short = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X1"))
    with pytest.raises(power.BenchError, match="1 devices"):
        power.checked_gate(short, KIT)


def test_gate_ports_out_of_order_fail():
    swapped = EXTRACTED.replace("CLK GATE VGND", "GATE CLK VGND")
    with pytest.raises(power.BenchError, match="ports"):
        power.checked_gate(swapped, KIT)


def test_gate_without_junction_areas_fails():
    bare = EXTRACTED.replace("ad=0.169 pd=1.82 as=0.097 ps=0.975 ", "")
    with pytest.raises(power.BenchError, match="junction areas"):
        power.checked_gate(bare, KIT)


def test_gate_without_capacitance_fails():
    with pytest.raises(power.BenchError, match="capacitance"):
        power.checked_gate(EXTRACTED.replace("C0 GCLK VNB 0.0913f", "C0 GCLK VNB 0"), KIT)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(power.shutil, "which", lambda name: None)
    if not all(path.is_file() for path in power.kit_paths().values()):
        pytest.skip("kit not installed")
    with pytest.raises(power.BenchError, match="magic"):
        power.extract_gate(tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(power.BenchError, match="missing from the kit"):
        power.extract_gate(tmp_path)


# ========================================================================
# Wire loads
# ========================================================================

def test_core_carries_every_swinging_load():
    loads = power.core_wire_loads((ROOT / "cells" / "tk_core.spice").read_text())
    nets = [line.split()[1] for line in loads]
    assert sorted(nets) == sorted(power.SWINGING_NETS)
    assert all(line.split()[2] == "0" for line in loads)


def test_core_without_clock_load_fails():
    core = ".subckt tk_core VDDA VSSA\nCw2 outp_n VSSA 2f\nCw3 outn_n VSSA 2f\n.ends tk_core\n"
    with pytest.raises(power.BenchError, match="clkc"):
        power.core_wire_loads(core)


def test_core_load_on_another_net_fails():
    core = (".subckt tk_core VDDA VSSA\nCw1 clkc VSSA 4f\nCw2 outp_n VSSA 2f\nCw3 outn_n VSSA 2f\n"
            "Cw4 vb VSSA 1f\n.ends tk_core\n")
    with pytest.raises(power.BenchError, match="Cw4"):
        power.core_wire_loads(core)
