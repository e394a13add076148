# ------------------------------------------------------------------------
# test_layout.py  Ports, centroids and mirror symmetry of the drawn core
# ------------------------------------------------------------------------
import runpy
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "tk_comparator.py"
PORTS = {"VDDA", "VSSA", "CLK", "INP", "INN", "TRIMP", "TRIMN", "OUTP_N", "OUTN_N"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "tk_comparator.gds"
    argv, sys.argv = sys.argv, [str(SCRIPT), str(gds)]
    try:
        found = runpy.run_path(str(SCRIPT), run_name="__main__")
    finally:
        sys.argv = argv
    return found, gds


def gate_pins(found, net):
    return [(x, y) for pins, _, _ in found["channels"] for n, x, y, zone in pins if n == net and zone == "gate"]


def test_every_port_is_labelled_on_metal(drawn):
    _, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    texts = set()
    for number in (67, 68, 69, 70, 71):
        layer = layout.find_layer(number, 5)
        if layer is not None:
            texts |= {shape.text.string for shape in layout.top_cell().shapes(layer).each() if shape.is_text()}
    assert PORTS <= texts


@pytest.mark.parametrize("positive, negative, fingers", [("INP", "INN", 4), ("TRIMP", "TRIMN", 2)])
def test_matched_pairs_share_their_centroid(drawn, positive, negative, fingers):
    found, _ = drawn
    plus, minus = gate_pins(found, positive), gate_pins(found, negative)
    assert len(plus) == len(minus) == fingers
    assert sum(x for x, _ in plus) == pytest.approx(sum(x for x, _ in minus), abs=1e-6)
    assert sum(y for _, y in plus) == pytest.approx(sum(y for _, y in minus), abs=1e-6)
    assert sorted(y for _, y in plus) == pytest.approx(sorted(y for _, y in minus), abs=1e-6)


@pytest.mark.parametrize("net", ["INP", "INN", "TRIMP", "TRIMN"])
def test_matched_fingers_face_both_ways(drawn, net):
    found, _ = drawn
    flips = [flip for _, devices, *_ in found["ROWS"] for *_, gate, _, flip in devices if gate == net]
    assert flips.count(True) == flips.count(False)


# The links join each trunk pair one above the other.
def test_twin_nets_mirror_each_other(drawn):
    found, _ = drawn
    twin = found["TWIN"]
    links = {round(y, 3) for _, slots, heights in found["channels"]
             for slot, y in zip(slots, heights) if slot.endswith("=")}
    pins = {(n, round(x, 3), round(y, 3)) for chans in found["channels"] for n, x, y, _ in chans[0]}
    landings = {(n, round(x, 3), round(y, 3)) for n, spots in found["landings"].items() for x, y in spots
                if round(y, 3) not in links}
    for spots in (pins, landings):
        for net, x, y in spots:
            if net in twin:
                assert (twin[net], -x, y) in spots, f"{net} at ({x}, {y}) has no mirror"


def test_script_refuses_a_pin_without_track(drawn):
    found, _ = drawn
    pins = [("dp", 1.0, 0.0, "sd")]
    with pytest.raises(AssertionError):
        found["zone"](pins, ["dp<"], [0.0], {}, {})
