# ------------------------------------------------------------------------
# test_plot_datasheet.py  Readers of the datasheet plot script
# ------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

VALUES = """row,where,value,unit,netlist
array_spread,tt sample 1,4.2,mV,schematic
ber_worst,tt temp=0.0 vdd=1.62 sample 1,1.465,%,schematic
ber_worst,tt temp=70.0 vdd=1.98 sample 2,3.418,%,schematic
ber_worst_stretch,tt temp=0.0 vdd=1.62 sample 1,9.9,%,schematic
ber_worst,ss_cold vdd=1.98 temp=0.0 sample 1,2.051,%,schematic
"""

CURVE_LOG = """trip_code_0_mv = 21.2500
trip_code_4_mv = 18.4000
trip_code_63_mv = -23.1000
curve_gain = -0.7000
curve_span_mv = -22.1750
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ========================================================================
# Bit-error rate
# ========================================================================

def test_ber_points_read(tmp_path):
    points = plot.read_ber(write(tmp_path / "values.csv", VALUES))
    assert points == [("tt", 1.62, 0.0, 1, 1.465), ("tt", 1.98, 70.0, 2, 3.418), ("ss_cold", 1.98, 0.0, 1, 2.051)]


@pytest.mark.parametrize("where, parsed", [("ff_hot temp=70.0 vdd=1.98 sample 2", ("ff_hot", 1.98, 70.0, 2)),
                                           ("tt vdd=1.62 temp=0 sample 10", ("tt", 1.62, 0.0, 10))])
def test_where_parsed(where, parsed):
    assert plot.parse_where(where) == parsed


@pytest.mark.parametrize("where", ["tt sample 1", "tt temp=0.0 vdd=1.62", "tt vdd=1.62 sample 1",
                                   "tt temp=cold vdd=1.62 sample 1", "tt, sigma of 2 samples", ""])
def test_unparsed_where_fails(tmp_path, where):
    text = f"row,where,value,unit,netlist\nber_worst,{where},1.5,%,schematic\n"
    with pytest.raises(ValueError):
        plot.read_ber(write(tmp_path / "values.csv", text))


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nber_worst_stretch,tt temp=0.0 vdd=1.62 sample 1,1.5,%,schematic\n",
    "row,where,value,unit,netlist\nber_worst,tt temp=0.0 vdd=1.62 sample 1,n/a,%,schematic\n",
    "row,where,value,unit,netlist\nber_worst,tt temp=0.0 vdd=1.62 sample 1,nan,%,schematic\n",
    "row,place,value\nber_worst,tt temp=0.0 vdd=1.62 sample 1,1.5\n",
    ""])
def test_garbled_csv_fails(tmp_path, text):
    with pytest.raises(ValueError):
        plot.read_ber(write(tmp_path / "values.csv", text))


def test_missing_csv_fails(tmp_path):
    with pytest.raises(OSError):
        plot.read_ber(tmp_path / "values.csv")


# ========================================================================
# Trim curve
# ========================================================================

def test_trips_read():
    assert plot.read_trips(CURVE_LOG) == {0: 21.25, 4: 18.4, 63: -23.1}


@pytest.mark.parametrize("text", ["", "curve_gain = -0.7\n", "trip_code_0_mv = 1.0\n",
                                  "trip_code_0_mv = 1.0\ntrip_code_0_mv = 2.0\n",
                                  "trip_code_0_mv = 1.0\ntrip_code_63_mv = abc\n",
                                  "trip_code_0_mv = 1.0\ntrip_code_x_mv = 2.0\n",
                                  "trip_code_0_mv = 1.0\ntrip_code_63_mv = inf\n"])
def test_garbled_trips_fail(text):
    with pytest.raises(ValueError):
        plot.read_trips(text)


def test_curves_read_from_a_run(tmp_path):
    runs = tmp_path / "spec" / "trimcurve"
    write(runs / "tt_sample_1" / "command.log", CURVE_LOG)
    write(runs / "ss_cold_sample_2" / "command.log", CURVE_LOG.replace("21.2500", "25.0000"))
    curves = plot.read_trim_curves(tmp_path)
    assert set(curves) == {("tt", 1), ("ss_cold", 2)}
    assert curves[("ss_cold", 2)][0] == 25.0
    assert curves[("tt", 1)][0] == 21.25


def test_run_without_curves_fails(tmp_path):
    with pytest.raises(ValueError, match="no trim curve runs"):
        plot.read_trim_curves(tmp_path)


def test_failed_corner_fails_the_plot(tmp_path):
    runs = tmp_path / "spec" / "trimcurve"
    write(runs / "tt_sample_1" / "command.log", CURVE_LOG)
    write(runs / "ff_hot_sample_1" / "command.log", "")
    with pytest.raises(ValueError, match="ff_hot_sample_1"):
        plot.read_trim_curves(tmp_path)


# ========================================================================
# Figures
# ========================================================================

def test_figures_drawn_at_their_size(tmp_path):
    runs = tmp_path / "run" / "spec" / "trimcurve"
    write(runs / "tt_sample_1" / "command.log", CURVE_LOG)
    csv = write(tmp_path / "values.csv", VALUES)
    plot.main(["--trim-curve", str(tmp_path / "run"), "--ber", str(csv), "--out", str(tmp_path / "doc")])
    for name in ("trim_curve.png", "ber.png"):
        height, width = matplotlib.image.imread(tmp_path / "doc" / name).shape[:2]
        assert (width, height) == (550, 320)
