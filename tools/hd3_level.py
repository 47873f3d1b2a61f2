#!/usr/bin/env python3
# --------------------------------------------------------------------------
# hd3_level.py   HD3 against output level from a record run
# --------------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys

import measure
from measure import MeasureError
from post import read_table
import plots

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_levels(folder):
    """(vout_mvppd, hd3_dbc) of every hd3_<k>.dat in folder, in level order."""
    paths = glob.glob(os.path.join(folder, "hd3_*.dat"))
    if not paths:
        raise MeasureError(f"{folder}: no hd3_<k>.dat tables")
    points = []
    for path in sorted(paths, key=lambda name: int(re.findall(r"\d+", os.path.basename(name))[-1])):
        table = read_table(path, ["time", "vout", "vin"])
        figures = measure.tone_figures(table["time"], table["vout"], table["vin"])
        points.append((figures["vout_mvppd"], figures["hd3_dbc"]))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="HD3 against output level.")
    parser.add_argument("folder", help="run folder of the hd3_level record")
    parser.add_argument("--run", dest="commit", required=True)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "hd3_level.png"))
    arguments = parser.parse_args(argv)

    try:
        points = read_levels(arguments.folder)
    except (MeasureError, OSError) as error:
        print(f"hd3_level: {error}", file=sys.stderr)
        return 1
    for level, hd3 in points:
        print(f"vout_mvppd = {level:.1f}  hd3_dbc = {hd3:.1f}")

    figure, axes = plots.new_figure("HD3 at 5 MHz against output level, 20 dB gain")
    axes.plot([level for level, _ in points], [hd3 for _, hd3 in points], marker="o")
    axes.axhline(-40, linestyle="--", color="grey")
    axes.set_xlabel("output level (mVppd)")
    axes.set_ylabel("HD3 (dBc), limit -40 dBc at 300 mVppd")
    plots.save(figure, arguments.out,
               f"Source: schematic, extracted core, record run {arguments.commit}, tt.\n"
               "Drawn by tools/hd3_level.py.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
