# ------------------------------------------------------------------------
# test_standin.py  Deck surgery and log reader of the stand-in check
# ------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

from harness.characterise import SimulationError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "trim"))
spec = importlib.util.spec_from_file_location("standin_check", ROOT / "benches" / "trim" / "standin.py")
standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standin)

STANDIN_LINES = """Vcm    cm    0     1.25
Vda    sa    cm    0
Vdb    cm    sb    0
Rsa    sa    outa  30000
Rsb    sb    outb  30000
Csa    outa  0     2e-13
Csb    outb  0     2e-13
Vtc    tc  0   1.4
Vtpd   tp  tc  0
Vtnd   tn  tc  0
Rtp    tp  trimp  98000
Rtn    tn  trimn  98000
Cwtp   trimp 0 5f
Cwtn   trimn 0 5f"""


def core_deck(standins=STANDIN_LINES):
    return "\n".join([
        "trait-key trim: search and trip points", ".include header.spice", ".include cells.spice",
        "Vdda vdda 0 {vdd}", standins,
        "Xmux vdda 0 outa outb cal caln clk inp inn tk_inmux",
        "XCtp trimp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "XCtn trimn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "Xcmp vdda 0 clk inp inn trimp trimn outp_n outn_n",
        "+ tk_comparator",
        ".control", "tran 1n 100n", ".endc", ".end"])


# ========================================================================
# Deck surgery
# ========================================================================

def test_stand_ins_go_and_the_comparator_keeps_its_place():
    kept = standin.core_lines(core_deck())
    names = [line.split()[0].lower() for line in kept if line.strip() and not line.startswith("+")]
    assert names == ["vdda", "xmux", "xctp", "xctn", "xcmp"]
    assert "+ tk_comparator" in kept


def test_hold_capacitors_are_parked_off_the_trim_nets():
    kept = standin.core_lines(core_deck())
    caps = [line.split() for line in kept if line.lower().startswith("xct")]
    assert [words[1] for words in caps] == ["spare_p", "spare_n"]


def test_continuation_of_a_dropped_stand_in_goes_too():
    deck = core_deck(STANDIN_LINES.replace("Vcm    cm    0     1.25", "Vcm cm 0\n+ 1.25"))
    assert not any(line.strip() == "+ 1.25" for line in standin.core_lines(deck))


def test_each_tree_has_its_own_code():
    body = " ".join(standin.real_body(core_deck()).replace("\n+", " ").split())
    assert "Xdac vdda 0 vb vc dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 trimp trimn tk_dac" in body
    lines = standin.code_lines("upper", 1.8, "code")
    assert "alter vcodep0 dc = $&level" in lines and "alter vcoden5 dc = $&level" in lines
    assert lines[0].startswith("let level = (floor(upper/1)") and lines[12].startswith("let level = (floor(code/1)")


def test_real_search_ends_with_the_centring_step():
    text = "\n".join(standin.control(1.8, 30))
    search = text[:text.index("search\n")]
    assert "let upper = code + 1" in search
    assert search.index("let upper = code + 1") > search.rindex("let b = b - 1")


def test_missing_stand_in_fails():
    with pytest.raises(SimulationError, match="rtn"):
        standin.core_lines(core_deck(STANDIN_LINES.replace("Rtn    tn  trimn  98000\n", "")))


def test_deck_without_control_fails():
    with pytest.raises(SimulationError):
        standin.core_lines(core_deck().replace(".control", "* no control"))


# ========================================================================
# Log reader
# ========================================================================

def log(code="37", trips="0.12 0.04 -0.08 0.05"):
    values = trips.split()
    names = ["trip_real", "span_real", "trip_standin", "span_standin"]
    return "\n".join(["section search", f"code = {code}", "section trips",
                      *[f"{name} = {value}" for name, value in zip(names, values)]])


def test_known_log():
    assert standin.read_real(log()) == (37, pytest.approx(0.12), pytest.approx(-0.08))


@pytest.mark.parametrize("trips", ["1000000000.0 0 0.1 0.05", "0.1 0.05 0.2 1.5"])
def test_uncrossed_bisection_fails(trips):
    with pytest.raises(SimulationError, match="never crossed"):
        standin.read_real(log(trips=trips))


@pytest.mark.parametrize("text", [log(code="64"), log().replace("section trips", "section other"),
                                  log(trips="0.1 0.05 abc 0.05")])
def test_garbled_log_fails(text):
    with pytest.raises(SimulationError):
        standin.read_real(text)


def levels_log(taps):
    names = standin.trim.tap_names()
    rows = [f"{name} = {value}" for name, value in zip(names, taps)]
    return "\n".join(["section common", "v(outa) = 1.25", "section taps", *rows])


def test_known_levels():
    common, taps = standin.read_levels(levels_log([1.0 + 0.004 * k for k in range(64)]))
    assert common == pytest.approx(1.25)
    assert taps[10, 0] == pytest.approx(1.04) and taps[10, 1] == pytest.approx(1.0 + 0.004 * 53)
    assert standin.differential_mv(taps, 40) == pytest.approx(4.0 * (40 - 23))


def test_levels_that_do_not_rise_fail():
    with pytest.raises(SimulationError):
        standin.read_levels(levels_log([1.0] * 64))
