#!/usr/bin/env python3
# --------------------------------------------------------------------------
# results.py   Results table of a sign-off run for the README
# --------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
import tomllib

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START  = ".. results table start"
END    = ".. results table end"
SOURCE = {"schematic": "schematic", "extracted": "extracted layout",
          "model": "model"}


class ResultsError(Exception):
    pass


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def read_rows(config_path):
    """Every [[spec]] row of a configuration and the files it includes."""
    rows = {}
    pending = [config_path]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise ResultsError(f"{path}: file not found") from None
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(os.path.join(ROOT, name))
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def margin(value, spec):
    """Distance of value inside its limits; negative when it misses."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise ResultsError(f"row {spec['name']} has no limit")
    return min(margins)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


# --------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------

def read_values(csv_path):
    """Rows of values.csv as a dict of row name to [(corner, value, netlist)]."""
    try:
        with open(csv_path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise ResultsError(f"{csv_path}: file not found") from None
    if not records:
        raise ResultsError(f"{csv_path}: no rows")
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            name = record["row"]
            value = float(record["value"])
            where = record["where"]
            netlist = record["netlist"]
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{csv_path}:{number}: unreadable line") from None
        if not math.isfinite(value):
            raise ResultsError(f"{csv_path}:{number}: value is not finite")
        values.setdefault(name, []).append((where, value, netlist))
    return values


def worst(spec, entries):
    """The entry with the least margin to the row's limits."""
    return min(entries, key=lambda entry: margin(entry[1], spec))


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def table(rows, values):
    lines = ["The table below was written by ``tools/results.py`` from the "
             "values of the last whole sign-off run. Each figure is the worst "
             "over the corners and samples that the row was run at.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Unit",
             "     - Where", "     - Source", "     - Status"]
    for name, spec in rows.items():
        if name not in values:
            lines += [f"   * - {name}", f"     - {limit_text(spec)}", "     - not measured",
                      f"     - {spec.get('unit', '')}", "     -", "     -",
                      "     - stretch" if spec.get("stretch") else "     - open"]
            continue
        where, value, netlist = worst(spec, values[name])
        status = "met" if margin(value, spec) >= 0 else "missed"
        if spec.get("stretch"):
            status += ", stretch"
        lines += [f"   * - {name}", f"     - {limit_text(spec)}", f"     - {value:.4g}",
                  f"     - {spec.get('unit', '')}", f"     - {where}",
                  f"     - {SOURCE.get(netlist, netlist)}", f"     - {status}"]
    return lines


def replace_block(text, lines):
    start = text.find(START)
    end = text.find(END)
    if start < 0 or end < start:
        raise ResultsError("the README has no results table markers")
    head = text[:start + len(START)]
    return head + "\n\n" + "\n".join(lines) + "\n\n" + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of a "
                                     "sign-off run into the README.")
    parser.add_argument("values", help="values.csv of a whole signoff run")
    parser.add_argument("readme")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff/doogain.toml"))
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows(arguments.config)
        values = read_values(arguments.values)
        with open(arguments.readme) as handle:
            text = handle.read()
        text = replace_block(text, table(rows, values))
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    with open(arguments.readme, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
