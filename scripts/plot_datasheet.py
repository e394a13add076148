#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_datasheet.py  Trim curve and bit-error plots for the datasheet
# ------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS       = ["tt", "ss_cold", "ff_hot"]
FIGURE_INCHES = (5.5, 3.2)
DPI           = 100
BER_ROW       = "ber_worst"

TRIP_LINE  = re.compile(r"(?m)^trip_code_(\S*?)_mv\s*=\s*(.*?)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)_sample_(?P<sample>\d+)$")
WHERE      = re.compile(r"^(?P<corner>\S+)(?P<conditions>(?:\s+\w+=\S+)+)\s+sample\s+(?P<sample>\d+)$")


# ========================================================================
# Readers
# ========================================================================

def read_trips(text, source="log"):
    """{code: trip point in mV} from the trim curve bench's output."""
    trips = {}
    for code, value in TRIP_LINE.findall(text):
        if not code.isdigit():
            raise ValueError(f"{source}: trip_code_{code}_mv names no code")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{source}: trip_code_{code}_mv = {value} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{source}: trip_code_{code}_mv is not finite")
        if int(code) in trips:
            raise ValueError(f"{source}: trip_code_{code}_mv appears twice")
        trips[int(code)] = number
    if len(trips) < 2:
        raise ValueError(f"{source} holds fewer than two trip points")
    return dict(sorted(trips.items()))


def read_trim_curves(folder):
    """{(corner, sample): {code: trip in mV}} from a trimcurve run folder."""
    folder = Path(folder)
    runs = folder / "spec" / "trimcurve"
    logs = sorted((runs if runs.is_dir() else folder).glob("*/command.log"))
    if not logs:
        raise ValueError(f"no trim curve runs under {folder}")
    curves = {}
    for log in logs:
        match = RUN_FOLDER.match(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent} is not named CORNER_sample_N")
        curves[(match["corner"], int(match["sample"]))] = read_trips(log.read_text(), str(log))
    return curves


def parse_where(where):
    """(corner, vdd, temp, sample) from a values.csv point such as 'tt temp=0.0 vdd=1.62 sample 1'."""
    match = WHERE.match(where.strip())
    if not match:
        raise ValueError(f"'{where}' is not 'CORNER vdd=V temp=T sample N'")
    conditions = {}
    for word in match["conditions"].split():
        name, value = word.split("=", 1)
        try:
            conditions[name] = float(value)
        except ValueError:
            raise ValueError(f"'{where}': {name} = {value} is not a number") from None
    if "vdd" not in conditions or "temp" not in conditions:
        raise ValueError(f"'{where}' lacks a vdd or a temp")
    return match["corner"], conditions["vdd"], conditions["temp"], int(match["sample"])


def read_ber(path, row=BER_ROW):
    """Points (corner, vdd, temp, sample, percent) of one row of a sign-off values.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} has no column {', '.join(sorted(missing))}")
        points = []
        for line in reader:
            if line["row"] != row:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {row} at '{line['where']}' has no number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {row} at '{line['where']}' is not finite")
            if line.get("unit", "%") != "%":
                raise ValueError(f"{path}: {row} is in {line['unit']}, not %")
            points.append((*parse_where(line["where"] or ""), value))
    if not points:
        raise ValueError(f"{path} holds no row {row}")
    return points


# ========================================================================
# Figures
# ========================================================================

def corner_order(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def plot_trim_curve(curves, output):
    figure, axis = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    corners = sorted({corner for corner, _ in curves}, key=corner_order)
    samples = sorted({sample for _, sample in curves})
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    styles = ["-", "--", ":", "-."]
    for corner, sample in sorted(curves, key=lambda key: (corner_order(key[0]), key[1])):
        trips = curves[(corner, sample)]
        label = f"{corner}, sample {sample}" if len(samples) > 1 else corner
        axis.plot(list(trips), list(trips.values()), marker="o", markersize=3, linewidth=1.2, label=label,
                  color=colours[corners.index(corner) % len(colours)],
                  linestyle=styles[samples.index(sample) % len(styles)])
    axis.axhline(0, color="0.6", linewidth=0.6)
    axis.set_xlabel("trim code")
    axis.set_ylabel("trip point, V(OUTA) - V(OUTB) (mV)")
    axis.set_xlim(-2, 65)
    axis.legend(frameon=False, fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_ber(points, output):
    figure, axis = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    corners = sorted({point[0] for point in points}, key=corner_order)
    temps = sorted({point[2] for point in points})
    styles = ["-", "--", ":", "-."]
    markers = ["o", "s", "^", "D"]
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    several = len({point[3] for point in points}) > 1
    for c, corner in enumerate(corners):
        for t, temp in enumerate(temps):
            chosen = [point for point in points if point[0] == corner and point[2] == temp]
            if not chosen:
                continue
            colour = colours[c % len(colours)]
            marker = markers[t % len(markers)]

            # every sample as a point, the worst sample joined
            axis.plot([point[1] for point in chosen], [point[4] for point in chosen], linestyle="none",
                      marker=marker, markersize=4, markerfacecolor="none", color=colour)
            supplies = sorted({point[1] for point in chosen})
            worst = [max(point[4] for point in chosen if point[1] == vdd) for vdd in supplies]
            axis.plot(supplies, worst, linestyle=styles[t % len(styles)], marker=marker, markersize=4,
                      color=colour, label=f"{corner}, {temp:g} C" + (", worst sample" if several else ""))
    axis.plot([], [], linestyle="none", marker="o", markersize=4, markerfacecolor="none", color="0.4",
              label="each sample")
    supplies = sorted({point[1] for point in points})
    axis.set_xticks(supplies)
    axis.set_xlim(supplies[0] - 0.05, supplies[-1] + 0.05)
    axis.set_xlabel("supply VDD (V)")
    axis.set_ylabel("worst bit-error rate, model (%)")
    axis.set_ylim(bottom=0)
    axis.legend(frameon=False, fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ========================================================================
# Main
# ========================================================================

def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's trim curve and bit-error plots.")
    parser.add_argument("--trim-curve", type=Path, metavar="RUN_FOLDER",
                        help="folder of a trimcurve run (make trimcurve)")
    parser.add_argument("--ber", type=Path, metavar="VALUES_CSV",
                        help="spec/values.csv of a run that holds the row ber_worst")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    options = parser.parse_args(arguments)
    if options.trim_curve is None and options.ber is None:
        parser.error("give --trim-curve, --ber or both")

    options.out.mkdir(parents=True, exist_ok=True)
    if options.trim_curve is not None:
        plot_trim_curve(read_trim_curves(options.trim_curve), options.out / "trim_curve.png")
        print(options.out / "trim_curve.png")
    if options.ber is not None:
        plot_ber(read_ber(options.ber), options.out / "ber.png")
        print(options.out / "ber.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")
