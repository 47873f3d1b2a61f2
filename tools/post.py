#!/usr/bin/env python3
# --------------------------------------------------------------------------
# post.py   Post scripts of the doogain benches
# --------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure                                          # noqa: E402
from measure import MeasureError, read_table            # noqa: E402

TONE_HZ      = 5e6
REFERENCE_HZ = 5e6
BANDWIDTH_FILES = [f"bw_{index}.dat" for index in range(9)]
EXTREME_COLUMNS = ["cold_low_db", "cold_high_db", "hot_low_db", "hot_high_db"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def data_file(name):
    return os.path.join(run_folder(), name)


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

def post_law(arguments):
    table = read_table(data_file("law.dat"), ["x", "gain_db"], min_rows=3)
    figures = measure.gain_law(table["x"], table["gain_db"])
    return list(figures.items())


def post_drift(arguments):
    table = read_table(data_file("drift.dat"),
                       ["x", "gain_cold_db", "gain_room_db", "gain_hot_db"])
    return [("max_db", measure.gain_drift(table["gain_cold_db"], table["gain_room_db"],
                                          table["gain_hot_db"]))]


def post_trim_drift(arguments):
    table = read_table(data_file("drift.dat"), ["x", "gain_db"] + EXTREME_COLUMNS)
    low = measure.gain_drift(table["cold_low_db"], table["gain_db"], table["hot_low_db"])
    high = measure.gain_drift(table["cold_high_db"], table["gain_db"], table["hot_high_db"])

    # law of the trimmed part at each extreme, codes held
    laws = [measure.gain_law(table["x"], table[name]) for name in EXTREME_COLUMNS]
    extremes = [
        ("extreme_error_db", max(law["error_db"] for law in laws)),
        ("extreme_low_db",   max(law["gain_low_db"] for law in laws)),
        ("extreme_high_db",  min(law["gain_high_db"] for law in laws)),
    ]
    return [("max_db", max(low, high)), ("low_supply_db", low),
            ("high_supply_db", high)] + extremes


def post_bandwidth(arguments):
    figures = []
    for index, name in enumerate(BANDWIDTH_FILES):
        table = read_table(data_file(name), ["frequency", "mag_db"])
        try:
            corner = measure.upper_corner(table["frequency"], table["mag_db"], REFERENCE_HZ)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        figures.append((f"bw_{index}_mhz", corner / 1e6))
    lowest = min(value for _, value in figures)
    return [("min_mhz", lowest)] + figures


def post_highpass(arguments):
    table = read_table(data_file("highpass.dat"), ["frequency", "mag_db"])
    corner = measure.lower_corner(table["frequency"], table["mag_db"], REFERENCE_HZ)
    return [("corner_khz", corner / 1e3)]


def post_hd3(arguments):
    table = read_table(data_file("hd3.dat"), ["time", "vout", "vin"])
    figures = measure.tone_figures(table["time"], table["vout"], table["vin"], TONE_HZ)
    return list(figures.items())


def post_powerup(arguments):
    table = read_table(data_file("powerup.dat"), ["time", "vout", "vin"])
    figures = measure.tone_figures(table["time"], table["vout"], table["vin"], TONE_HZ)
    return [("gain_db", figures["gain_db"])]


def post_trim_settle(arguments):
    table = read_table(data_file("trim_settle.dat"), ["time", "vout", "vin"])
    tone = measure.tone_figures(table["time"], table["vout"], table["vin"], TONE_HZ)
    sweep = read_table(data_file("trim_settle_ac.dat"), ["frequency", "steady_db"], min_rows=1)
    steady = measure.single_point(sweep["frequency"], sweep["steady_db"], TONE_HZ)
    return [("settle_db", abs(tone["gain_db"] - steady)), ("gain_db", tone["gain_db"]),
            ("steady_db", steady)]


def post_loop(arguments):
    if not arguments.files:
        raise MeasureError("loop needs at least one file")
    loops = []
    for name in arguments.files:
        table = read_table(data_file(name), ["frequency", "mag_db", "phase_deg"])
        loops.append((name, table["frequency"], table["mag_db"], table["phase_deg"]))
    margin, crossover, _ = measure.worst_phase_margin(loops)
    return [("phase_margin_deg", margin), ("crossover_mhz", crossover / 1e6)]


def post_span(arguments):
    table = read_table(data_file("span.dat"), ["x", "gain_db"])
    return [("linear_db", measure.linear_span(table["x"], table["gain_db"], 1.0))]


def post_startup(arguments):
    table = read_table(data_file("startup.dat"), ["time"], min_rows=3)
    currents = {name: values for name, values in table.items() if name != "time"}
    ramp_end = ramp_end_seconds(os.path.join(run_folder(), "run.log"))
    settle = measure.settling_time(table["time"], currents, ramp_end)
    return [("time_us", settle * 1e6)]


def ramp_end_seconds(log_path):
    """The ramp_end_us figure that the deck printed into its own log."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{log_path}: file not found") from None
    values = set(re.findall(r"^\s*ramp_end_us\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    if len(values) != 1:
        raise MeasureError(f"{log_path}: expected one ramp_end_us value, found {len(values)}")
    try:
        return float(values.pop()) * 1e-6
    except ValueError:
        raise MeasureError(f"{log_path}: ramp_end_us is not a number") from None


BENCHES = {
    "law":       post_law,
    "drift":     post_drift,
    "trim_drift": post_trim_drift,
    "bandwidth": post_bandwidth,
    "highpass":  post_highpass,
    "hd3":       post_hd3,
    "powerup":   post_powerup,
    "trim_settle": post_trim_settle,
    "loop":      post_loop,
    "span":      post_span,
    "startup":   post_startup,
}


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one bench "
                                     "from the data in $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("files", nargs="*", help="data files of the loop bench")
    arguments = parser.parse_args(argv)
    if arguments.files and arguments.bench != "loop":
        parser.error(f"{arguments.bench} takes no file names")

    # Every figure is computed before any is printed, so a failure leaves
    # no partial result behind
    try:
        figures = BENCHES[arguments.bench](arguments)
    except (MeasureError, OSError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
