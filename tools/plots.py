#!/usr/bin/env python3
# --------------------------------------------------------------------------
# plots.py   Datasheet plots of a whole sign-off run
# --------------------------------------------------------------------------

import argparse
import os
import sys
from fractions import Fraction

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure                                          # noqa: E402
import results                                          # noqa: E402
from measure import MeasureError, read_table            # noqa: E402
from results import ResultsError                        # noqa: E402

ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS      = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VREF         = 1.0
REFERENCE_HZ = 5e6
RESPONSES    = [0, 4, 8]
SIZE         = (5.0, 3.5)
DPI          = 100
MAX_BYTES    = 80_000


# --------------------------------------------------------------------------
# Data
# --------------------------------------------------------------------------

def law_error(x, gain_db):
    """Gain minus the least-squares dB-linear line through every point."""
    x = np.asarray(x, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(x) < 3:
        raise MeasureError("the law error needs at least three control points")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("control x is not strictly increasing")
    slope, offset = measure.line_fit(x, gain_db)
    return gain_db - (slope * x + offset)


def read_law(path):
    return read_table(path, ["x", "gain_db"], min_rows=3)


def bench_folder(run, bench, case):
    folder = os.path.join(run, "spec", bench, case)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: folder not found")
    return folder


def drift_cases(run):
    """Every corner and supply folder of the drift bench, tt first."""
    top = os.path.join(run, "spec", "drift")
    if not os.path.isdir(top):
        raise MeasureError(f"{top}: folder not found")
    present = sorted(os.listdir(top))
    cases = []
    for corner in CORNERS:
        found = [name for name in present if name.startswith(corner + "_vdd_")]
        if not found:
            raise MeasureError(f"{top}: no folder of corner {corner}")
        cases += found
    return cases


def source_text(run, bench):
    try:
        return results.netlist_source(run, bench)
    except ResultsError as error:
        raise MeasureError(str(error)) from None


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def pyplot():
    """pyplot on the Agg backend.

    matplotlib is imported only when a plot is drawn, so the tests of the
    law error need numpy alone.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_figure(title):
    figure, axes = pyplot().subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise MeasureError(f"{path}: {size} bytes, more than {MAX_BYTES}")


def plot_law(laws, path, note):
    figure, axes = new_figure("Gain at 5 MHz against vctrl, five corners")
    for corner, table in laws.items():
        axes.plot(table["x"] * VREF, table["gain_db"], marker="o", markersize=3,
                  linewidth=1, label=corner)
    axes.set_xlabel("vctrl (V), vref = 1.0 V", fontsize=8)
    axes.set_ylabel("gain (dB)", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, path, note)


def plot_law_error(laws, path, note):
    figure, axes = new_figure("Gain error from the best-fit line, five corners")
    for corner, table in laws.items():
        axes.plot(table["x"] * VREF, law_error(table["x"], table["gain_db"]),
                  marker="o", markersize=3, linewidth=1, label=corner)
    for limit in (-1.0, 1.0):
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V), vref = 1.0 V", fontsize=8)
    axes.set_ylabel("error (dB), limit +-1 dB", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path, note)


def plot_drift(drifts, path, note):
    figure, (cold_axes, hot_axes) = pyplot().subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    figure.suptitle("Gain move from its 27 C value, every corner and supply",
                    fontsize=10)
    for axes, column, title in ((cold_axes, "gain_cold_db", "-40 C"),
                                (hot_axes, "gain_hot_db", "85 C")):
        for case, table in drifts.items():
            axes.plot(table["x"], table[column] - table["gain_room_db"],
                      linewidth=1, label=case.replace("_vdd_", " "))
        for limit in (-1.5, 1.5):
            axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("x = vctrl/vref", fontsize=8)
        axes.grid(True, linewidth=0.4, alpha=0.6)
        axes.tick_params(labelsize=8)
    cold_axes.set_ylabel("gain move (dB), limit +-1.5 dB", fontsize=8)
    hot_axes.legend(fontsize=5.5, ncol=2, loc="lower center")
    save(figure, path, note)


def plot_bandwidth(responses, gains, path, note):
    figure, axes = new_figure("Frequency response at x = 0, 1/2 and 1, tt")
    for point, table in responses.items():
        axes.semilogx(table["frequency"], table["mag_db"], linewidth=1,
                      label=f"x = {Fraction(point, 8)}, {gains[point]:.1f} dB at 5 MHz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("gain (dB)", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, path, note)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots of a "
                                     "whole sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/doogain",
                        help="folder of a whole run of signoff/doogain.toml")
    parser.add_argument("--run", dest="commit", required=True,
                        help="commit that the run was made at")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    arguments = parser.parse_args(argv)
    run = arguments.run

    # Every table is read before any plot is drawn, so a bad run leaves the
    # plots of the last good one in place
    try:
        laws = {corner: read_law(os.path.join(bench_folder(run, "law", corner), "law.dat"))
                for corner in CORNERS}
        for table in laws.values():
            law_error(table["x"], table["gain_db"])
        drifts = {case: read_table(os.path.join(bench_folder(run, "drift", case), "drift.dat"),
                                   ["x", "gain_cold_db", "gain_room_db", "gain_hot_db"])
                  for case in drift_cases(run)}
        folder = bench_folder(run, "bandwidth", "tt")
        responses = {point: read_table(os.path.join(folder, f"bw_{point}.dat"),
                                       ["frequency", "mag_db"])
                     for point in RESPONSES}
        gains = {point: measure.value_at(table["frequency"], table["mag_db"], REFERENCE_HZ)
                 for point, table in responses.items()}
        sources = {bench: source_text(run, bench) for bench in ("law", "drift", "bandwidth")}
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    def note(bench, corners):
        return (f"Source: {sources[bench]}, whole sign-off run {arguments.commit}.\n"
                f"{corners}. Drawn by tools/plots.py.")

    os.makedirs(arguments.out, exist_ok=True)
    every_corner = "Corners " + ", ".join(CORNERS)
    try:
        plot_law(laws, os.path.join(arguments.out, "law.png"), note("law", every_corner))
        plot_law_error(laws, os.path.join(arguments.out, "law_error.png"),
                       note("law", every_corner))
        plot_drift(drifts, os.path.join(arguments.out, "drift.png"),
                   note("drift", "Each process at both supply limits"))
        plot_bandwidth(responses, gains, os.path.join(arguments.out, "bandwidth.png"),
                       note("bandwidth", "Corner tt"))
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
