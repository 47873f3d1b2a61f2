#!/usr/bin/env python3
# --------------------------------------------------------------------------
# law_records.py   Model law records over temperature and mismatch
# --------------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure                                          # noqa: E402
import plots                                            # noqa: E402
import results                                          # noqa: E402
from measure import MeasureError                        # noqa: E402
from results import ResultsError                        # noqa: E402

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROOM_C    = 27.0
CASE      = re.compile(r"^(?P<corner>\w+?)_(?P<kind>temp|sample)_(?P<value>-?\d+(?:\.\d+)?)$")
PROCESS   = {"tt": "tt 1.80 V", "ss_cold": "ss 1.62 V", "ss_hot": "ss 1.62 V",
             "ff_cold": "ff 1.98 V", "ff_hot": "ff 1.98 V"}
DOCUMENT  = os.path.join(ROOT, "doc", "records.rst")
PLOTS     = os.path.join(ROOT, "doc", "plots")


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

def read_cases(folder, bench, kind, column="gain_db"):
    """{corner: {value: (x, gain)}} of every <corner>_<kind>_<value> folder of
    a bench, value being the temperature or the sample, and gain the column
    of law.dat."""
    top = os.path.join(folder, "spec", bench)
    if not os.path.isdir(top):
        raise MeasureError(f"{top}: folder not found")
    cases = {}
    for path in sorted(glob.glob(os.path.join(top, "*"))):
        match = CASE.match(os.path.basename(path))
        if not match or match.group("kind") != kind:
            raise MeasureError(f"{path}: not a {kind} case of {bench}")
        table = measure.read_table(os.path.join(path, "law.dat"), ["x", column], min_rows=3)
        cases.setdefault(match.group("corner"), {})[float(match.group("value"))] = \
            (table["x"], table[column])
    if not cases:
        raise MeasureError(f"{top}: no {kind} cases")
    return cases


def stack(laws):
    """One x for every law, and their gains as rows."""
    x = None
    rows = []
    for key in sorted(laws):
        law_x, gain_db = laws[key]
        if x is None:
            x = law_x
        elif len(law_x) != len(x) or not np.allclose(law_x, x, atol=1e-9):
            raise MeasureError(f"case {key:g} has other control points than the first")
        rows.append(gain_db)
    return x, np.array(rows)


# --------------------------------------------------------------------------
# Temperature
# --------------------------------------------------------------------------

def drift(laws, reference=ROOM_C):
    """gain(T) - gain(reference) at every x, for every other temperature."""
    if reference not in laws:
        raise MeasureError(f"no law at the reference temperature {reference:g} C")
    x, _ = stack(laws)
    room = laws[reference][1]
    return x, {temp: gain_db - room for temp, (_, gain_db) in sorted(laws.items())
               if temp != reference}


def temperature_figures(laws):
    """Per temperature: law error, gain at x = 0 and 1, largest drift."""
    x, drifts = drift(laws)
    rows = []
    for temp, (law_x, gain_db) in sorted(laws.items()):
        law = measure.gain_law(law_x, gain_db)
        moved = float(np.max(np.abs(drifts[temp]))) if temp in drifts else 0.0
        rows.append((temp, law["error_db"], law["gain_0_db"], law["gain_1_db"], moved))
    return rows


# --------------------------------------------------------------------------
# Mismatch
# --------------------------------------------------------------------------

def spread(laws):
    """x, mean and sigma of the gain at every x over the samples."""
    x, gains = stack(laws)
    if len(gains) < 2:
        raise MeasureError("a spread needs at least two samples")
    return x, gains.mean(axis=0), gains.std(axis=0, ddof=1)


def mismatch_figures(laws):
    """Per sample law error, gain low and high, and their 3 sigma bounds
    about the mean: the error and low gain upward, the high gain downward."""
    errors, lows, highs = [], [], []
    for key in sorted(laws):
        law = measure.gain_law(*laws[key])
        errors.append(law["error_db"])
        lows.append(law["gain_low_db"])
        highs.append(law["gain_high_db"])

    def bound(values, sign):
        values = np.asarray(values)
        return float(values.mean() + sign * 3 * values.std(ddof=1))

    return {"samples": len(errors),
            "error_db": bound(errors, +1),
            "gain_low_db": bound(lows, +1),
            "gain_high_db": bound(highs, -1)}


# --------------------------------------------------------------------------
# Document
# --------------------------------------------------------------------------

def replace_block(text, name, lines):
    try:
        return results.replace_block(text, lines, f".. {name} start", f".. {name} end")
    except ResultsError as error:
        raise MeasureError(str(error)) from None


def temperature_block(cases, run):
    corners = sorted(cases, key=lambda name: (name != "tt", name))
    rows = {corner: {row[0]: row for row in temperature_figures(cases[corner])}
            for corner in corners}
    temps = sorted(rows[corners[0]])
    for corner in corners:
        if sorted(rows[corner]) != temps:
            raise MeasureError(f"{corner} has other temperatures than {corners[0]}")

    lines = [f"Generated by ``tools/law_records.py`` from the record run at commit {run}.",
             "",
             "The table below gives the model's law error over 81 points of x and the",
             "drift, the largest move of the gain from its own law at 27 C over every x,",
             "for each process and supply.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Temperature"]
    for corner in corners:
        lines += [f"     - {PROCESS.get(corner, corner)} error",
                  f"     - {PROCESS.get(corner, corner)} drift"]
    for temp in temps:
        lines.append(f"   * - {temp:g} C")
        for corner in corners:
            _, error, _, _, moved = rows[corner][temp]
            lines += [f"     - {error:.2f} dB",
                      f"     - {moved:.2f} dB" if temp != ROOM_C else "     - reference"]

    lows = [row[2] for corner in corners for row in rows[corner].values()]
    highs = [row[3] for corner in corners for row in rows[corner].values()]
    lines += ["",
              f"Over every case the gain at x = 0 lies between {min(lows):.2f} dB and "
              f"{max(lows):.2f} dB, and at x = 1 between {min(highs):.2f} dB and "
              f"{max(highs):.2f} dB."]
    return lines


def mismatch_block(cases, trimmed, run):
    lines = [f"Generated by ``tools/law_records.py`` from the record run at commit {run},",
             "model fed by block simulations with the extracted generator core.",
             ""]
    if sorted(cases) != sorted(trimmed):
        raise MeasureError("the trimmed law has other corners than the untrimmed")
    for corner in sorted(cases):
        if sorted(cases[corner]) != sorted(trimmed[corner]):
            raise MeasureError(f"{corner}: the trimmed law has other samples than the "
                               "untrimmed")
        x, mean, sigma = spread(cases[corner])
        trimmed_x, trimmed_mean, trimmed_sigma = spread(trimmed[corner])
        if len(trimmed_x) != len(x) or not np.allclose(trimmed_x, x, atol=1e-9):
            raise MeasureError(f"{corner}: the trimmed law has other control points")
        figures = mismatch_figures(cases[corner])
        trimmed_figures = mismatch_figures(trimmed[corner])
        picks = [k for k, value in enumerate(x) if np.isclose(value * 8, round(value * 8))]
        lines += [f"The table below gives the model's gain spread at {corner} over "
                  f"{figures['samples']} samples, untrimmed and after the trim search.",
                  "",
                  ".. list-table::",
                  "   :header-rows: 1",
                  "",
                  "   * - x",
                  "     - Untrimmed mean",
                  "     - Untrimmed sigma",
                  "     - Trimmed mean",
                  "     - Trimmed sigma"]
        for k in picks:
            lines += [f"   * - {x[k]:.3f}",
                      f"     - {mean[k]:.2f} dB",
                      f"     - {sigma[k]:.2f} dB",
                      f"     - {trimmed_mean[k]:.2f} dB",
                      f"     - {trimmed_sigma[k]:.2f} dB"]
        lines += ["",
                  "The next table gives the bounds at 3 sigma against the limits.",
                  "",
                  ".. list-table::",
                  "   :header-rows: 1",
                  "",
                  "   * - Figure",
                  "     - Limit",
                  "     - Untrimmed",
                  "     - Trimmed"]
        for label, name, limit, sign in (("Law error", "error_db", "at most 1.0 dB", ""),
                                         ("Gain at x = 0", "gain_low_db", "at most 0 dB", "+"),
                                         ("Gain at x = 1", "gain_high_db", "at least 40 dB",
                                          "")):
            lines += [f"   * - {label}",
                      f"     - {limit}",
                      f"     - {figures[name]:{sign}.2f} dB",
                      f"     - {trimmed_figures[name]:{sign}.2f} dB"]
        lines.append("")
    return lines[:-1]


def plot_temperature(cases, path, run):
    corner = "tt" if "tt" in cases else sorted(cases)[0]
    x, drifts = drift(cases[corner])
    figure, axes = plots.new_figure("Model gain drift from 27 C at "
                                    f"{PROCESS.get(corner, corner)}")
    for temp, moved in sorted(drifts.items()):
        axes.plot(x, moved, label=f"{temp:g} C")
    axes.set_xlabel("x = vctrl / vref")
    axes.set_ylabel("gain(T) - gain(27 C) (dB)")
    axes.legend(fontsize=7, ncol=3)
    plots.save(figure, path, f"Source: model, from block simulations with the extracted "
               f"core, record run {run}.\nDrawn by tools/law_records.py.")


def plot_mismatch(cases, trimmed, path, run):
    figure, axes = plots.new_figure("Model gain spread over mismatch")
    for corner, laws in sorted(cases.items()):
        x, _, sigma = spread(laws)
        axes.plot(x, sigma, marker="o", label=f"{corner} untrimmed, {len(laws)} samples")
        x, _, sigma = spread(trimmed[corner])
        axes.plot(x, sigma, marker="s", label=f"{corner} trimmed, {len(trimmed[corner])} "
                  "samples")
    axes.set_yscale("log")
    axes.set_xlabel("x = vctrl / vref")
    axes.set_ylabel("gain sigma (dB)")
    axes.legend(fontsize=7)
    plots.save(figure, path, f"Source: model, from block simulations with the extracted "
               f"core, record run {run}.\nDrawn by tools/law_records.py.")


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model law records into the records page")
    parser.add_argument("kind", choices=["temperature", "mismatch"])
    parser.add_argument("folder", help="output folder of the record's signoff sim")
    parser.add_argument("--run", dest="commit", required=True)
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--plots", default=PLOTS)
    arguments = parser.parse_args(argv)

    try:
        if arguments.kind == "temperature":
            cases = read_cases(arguments.folder, "model_law", "temp")
            block = temperature_block(cases, arguments.commit)
            plot_temperature(cases, os.path.join(arguments.plots, "law_temperature.png"),
                             arguments.commit)
            name = "law temperature"
        else:
            cases = read_cases(arguments.folder, "model_law_mismatch", "sample")
            trimmed = read_cases(arguments.folder, "model_law_mismatch", "sample",
                                 "trimmed_db")
            block = mismatch_block(cases, trimmed, arguments.commit)
            plot_mismatch(cases, trimmed, os.path.join(arguments.plots, "law_mismatch.png"),
                          arguments.commit)
            name = "law mismatch"
        with open(arguments.document) as handle:
            text = handle.read()
        text = replace_block(text, name, block)
        with open(arguments.document, "w") as handle:
            handle.write(text)
    except (MeasureError, OSError) as error:
        print(f"law_records: {error}", file=sys.stderr)
        return 1
    print("\n".join(block))
    return 0


if __name__ == "__main__":
    sys.exit(main())
