#!/usr/bin/env python3
# --------------------------------------------------------------------------
# results.py   Results table of sign-off runs for the docs
# --------------------------------------------------------------------------

import argparse
import csv
import glob
import math
import os
import sys
import textwrap
import tomllib

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START      = ".. results table start"
END        = ".. results table end"
SOURCE     = {"schematic": "schematic", "extracted": "extracted layout",
              "layout": "extracted core", "model": "model"}
EXTRACTED  = "extracted by Magic"
DRAWN      = ("expgen_core", "gain_cell")
DRAWN_TEXT = {frozenset({"expgen_core"}): "extracted core",
              frozenset({"gain_cell"}): "extracted cell",
              frozenset(DRAWN): "extracted cell and core"}
MODEL      = "model"


class ResultsError(Exception):
    pass


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def load(config_path):
    try:
        with open(config_path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ResultsError(f"{config_path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{config_path}: {error}") from None


def read_rows(config_path):
    """Every [[spec]] row of a configuration, the included files' rows first."""
    data = load(config_path)
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_rows(os.path.join(ROOT, name)))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def own_rows(config_path):
    """Names of the [[spec]] rows that a configuration holds itself."""
    return [spec["name"] for spec in load(config_path).get("spec", [])]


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


def extracted_cells(text):
    """Names of the cells that a run's cells.spice takes from extraction."""
    cells = set()
    for line in text.splitlines():
        if line.startswith("* ") and line.endswith(", " + EXTRACTED):
            cells.add(line[2:-len(", " + EXTRACTED)].strip())
    return frozenset(cells)


def netlist_source(run, bench):
    """What a bench of a run simulated, read from the netlists it was given.

    values.csv names a chain row's netlist schematic even where a drawn cell
    was swapped in for its extraction, so the run's own cells.spice decide.
    """
    paths = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))
    if not paths:
        raise ResultsError(f"{run}: no netlist of bench {bench}")
    marked = set()
    for path in paths:
        with open(path) as handle:
            marked.add(extracted_cells(handle.read()))
    if len(marked) > 1:
        raise ResultsError(f"{run}: bench {bench} has extracted cells in some runs only")
    cells = marked.pop()
    unknown = cells - set(DRAWN)
    if unknown:
        raise ResultsError(f"{run}: bench {bench} extracts {sorted(unknown)}, which no "
                           "source names")
    text = "schematic, " + DRAWN_TEXT[cells] if cells else "schematic"
    return f"model against {text}" if bench == MODEL else text


def with_sources(rows, values, run):
    """values with each schematic entry's netlist replaced by its source."""
    marked = {}
    for name, entries in values.items():
        if name not in rows:
            raise ResultsError(f"{run}: row {name} is not in the configuration")
        bench = rows[name]["figure"].split(".")[0]
        marked[name] = [(where, value, netlist_source(run, bench)
                         if netlist == "schematic" else netlist)
                        for where, value, netlist in entries]
    return marked


def worst(spec, entries):
    """The entry with the least margin to the row's limits."""
    return min(entries, key=lambda entry: margin(entry[1], spec))


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def introduction(run, own, core, core_run=None):
    """Sentences ahead of the table: the runs, the sources, the own rows."""
    chain, drawn = "``signoff/doogain.toml``", "``signoff/expgen_core.toml``"
    if not core:
        runs = (f"the whole sign-off run at commit {run} of {chain}" if run
                else f"the last whole sign-off run of {chain}")
    elif core_run in (None, run):
        runs = (f"the whole sign-off runs at commit {run} of {chain} and {drawn}" if run
                else f"the last whole sign-off runs of {chain} and {drawn}")
    else:
        runs = (f"the whole sign-off run at commit {run} of {chain} and the one at "
                f"commit {core_run} of {drawn}")
    text = (f"The table below is generated by ``make readme`` (``tools/results.py``) "
            f"from the values of {runs}. Each figure is the worst over "
            f"the corners, supplies and samples that its row was run at. The Source "
            f"column names what was simulated: the schematic, the schematic with the "
            f"generator core or the gain cell taken from its extraction (schematic, "
            f"extracted core, cell, or cell and core), or the model. The column at tt holds the figure of the "
            f"typical corner where the row has a single one there.")
    if own:
        text += f" Rows from ``{own[0]}`` to ``{own[-1]}`` are the project's own."
    if core:
        single = len(core) == 1
        text += (f" The last {'row' if single else 'rows'} (``{'``, ``'.join(core)}``) "
                 f"{'comes' if single else 'come'} from the configuration of the drawn "
                 f"core, which simulates its extraction with the rest of the generator "
                 f"as schematic (extracted core).")
    return textwrap.wrap(text, 76) + [""]


def table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - At tt", "     - Worst", "     - Unit",
             "     - Where", "     - Source", "     - Status"]
    for name, spec in rows.items():
        if name not in values:
            lines += [f"   * - {name}", f"     - {limit_text(spec)}", "     -", "     - not measured",
                      f"     - {spec.get('unit', '')}", "     -", "     -",
                      "     - stretch" if spec.get("stretch") else "     - open"]
            continue
        where, value, netlist = worst(spec, values[name])
        status = "met" if margin(value, spec) >= 0 else "missed"
        if spec.get("stretch"):
            status += ", stretch"
        typical = [entry[1] for entry in values[name] if entry[0] == "tt"]
        typical_text = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        lines += [f"   * - {name}", f"     - {limit_text(spec)}", f"     - {typical_text}",
                  f"     - {value:.4g}",
                  f"     - {spec.get('unit', '')}", f"     - {where}",
                  f"     - {SOURCE.get(netlist, netlist)}", f"     - {status}"]
    return lines


def replace_block(text, lines, start_marker=START, end_marker=END):
    start = text.find(start_marker)
    end = text.find(end_marker)
    if start < 0 or end < start:
        raise ResultsError(f"no '{start_marker}' and '{end_marker}' markers")
    head = text[:start + len(start_marker)]
    return head + "\n\n" + "\n".join(lines) + "\n\n" + text[end:]


def run_table(config, values_path, run=None, core_config=None, core_values_path=None,
              core_run=None):
    """Introduction and table of one run, with the drawn core's rows after it."""
    rows = read_rows(config)
    values = with_sources(rows, read_values(values_path),
                          os.path.dirname(os.path.dirname(os.path.abspath(values_path))))
    core = []
    if core_values_path:
        core_rows = read_rows(core_config)
        core_values = with_sources(core_rows, read_values(core_values_path),
                                   os.path.dirname(os.path.dirname(
                                       os.path.abspath(core_values_path))))
        core = list(core_rows)
        rows = {**rows, **core_rows}
        values = {**values, **core_values}
    return introduction(run, own_rows(config), core, core_run) + table(rows, values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of "
                                     "sign-off runs into the README and the datasheet.")
    parser.add_argument("values", help="values.csv of a whole run of the chain")
    parser.add_argument("documents", nargs="+", help="files with the table markers")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff/doogain.toml"))
    parser.add_argument("--core", help="values.csv of a whole run of the drawn core")
    parser.add_argument("--core-config", default=os.path.join(ROOT, "signoff/expgen_core.toml"))
    parser.add_argument("--run", help="commit that the chain's run was made at")
    parser.add_argument("--core-run", help="commit of the core's run, if not the chain's")
    arguments = parser.parse_args(argv)

    # Every document is rewritten in memory first, so a failure leaves
    # none of them half done
    texts = {}
    try:
        lines = run_table(arguments.config, arguments.values, arguments.run,
                          arguments.core_config, arguments.core, arguments.core_run)
        for path in arguments.documents:
            with open(path) as handle:
                try:
                    texts[path] = replace_block(handle.read(), lines)
                except ResultsError as error:
                    raise ResultsError(f"{path}: {error}") from None
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        with open(path, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
