# --------------------------------------------------------------------------
# test_results.py   README results table
# --------------------------------------------------------------------------

import pytest

import results
from results import ResultsError

MAX_ROW  = {"name": "idle", "max": 2.5, "unit": "mA"}
MIN_ROW  = {"name": "bw", "min": 60, "unit": "MHz"}
BAND_ROW = {"name": "offset", "min": -25, "max": 25, "unit": "mV"}


def test_worst_of_a_max_row_is_the_highest_in_both_orders():
    low, high = ("tt", 1.2, "schematic"), ("ff_hot", 2.7, "schematic")
    assert results.worst(MAX_ROW, [low, high]) == high
    assert results.worst(MAX_ROW, [high, low]) == high


def test_worst_of_a_min_row_is_the_lowest_in_both_orders():
    low, high = ("ss_hot", 58.0, "schematic"), ("tt", 90.0, "schematic")
    assert results.worst(MIN_ROW, [low, high]) == low
    assert results.worst(MIN_ROW, [high, low]) == low


def test_worst_of_a_band_row_is_nearest_either_edge():
    negative, positive = ("a", -20.0, "schematic"), ("b", 10.0, "schematic")
    assert results.worst(BAND_ROW, [negative, positive]) == negative
    assert results.worst(BAND_ROW, [positive, negative]) == negative


def test_margin_sign():
    assert results.margin(3.0, MAX_ROW) == pytest.approx(-0.5)
    assert results.margin(1.25, MAX_ROW) == pytest.approx(1.25)


def test_table_reads_values_and_marks_status(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "idle,tt,1.5,mA,schematic\n"
                    "bw,tt,90,MHz,schematic\nbw,ss_hot,58,MHz,schematic\n")
    lines = results.table({"idle": MAX_ROW, "bw": MIN_ROW, "offset": BAND_ROW},
                          results.read_values(path))
    text = "\n".join(lines)
    assert "     - 90\n     - 58\n     - MHz\n     - ss_hot\n     - schematic\n     - missed" in text
    assert "     - 1.5\n     - 1.5\n     - mA\n     - tt\n     - schematic\n     - met" in text
    assert "   * - offset\n     - -25 to 25\n     -\n     - not measured" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResultsError):
        results.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nidle,tt,lots,mA,schematic\n")
    with pytest.raises(ResultsError):
        results.read_values(path)


def test_readme_without_markers_fails():
    with pytest.raises(ResultsError):
        results.replace_block("no table here", ["x"])


def test_included_rows_come_first(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\nmax = 1\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n'
                                          '[[spec]]\nname = "own"\nmin = 0\n')
    monkeypatch.setattr(results, "ROOT", str(tmp_path))
    assert list(results.read_rows(str(tmp_path / "config.toml"))) == ["locked", "own"]


def write_run(folder, benches):
    """A run folder whose benches hold one cells.spice each, with the core
    extracted (True), nothing extracted (False) or the named cells extracted."""
    for bench, extracted in benches.items():
        case = folder / "spec" / bench / "tt"
        case.mkdir(parents=True)
        cells = ["expgen_core"] if extracted is True else (extracted or [])
        text = "* The cells\n" + "".join(f"* {cell}, extracted by Magic\n.subckt {cell}\n"
                                         for cell in cells)
        (case / "cells.spice").write_text(text + "* bias\n.subckt bias\n")


def test_sources_name_each_extracted_cell(tmp_path):
    write_run(tmp_path, {"law": ["gain_cell", "expgen_core"], "noise": ["expgen_core", "gain_cell"],
                         "hd3": ["gain_cell"], "model": ["expgen_core", "gain_cell"]})
    assert results.netlist_source(str(tmp_path), "law") == "schematic, extracted cell and core"
    assert results.netlist_source(str(tmp_path), "noise") == "schematic, extracted cell and core"
    assert results.netlist_source(str(tmp_path), "hd3") == "schematic, extracted cell"
    assert results.netlist_source(str(tmp_path), "model") == \
        "model against schematic, extracted cell and core"


def test_sources_refuse_an_unknown_or_uneven_extraction(tmp_path):
    write_run(tmp_path, {"law": ["servo"]})
    with pytest.raises(ResultsError, match="servo"):
        results.netlist_source(str(tmp_path), "law")
    case = tmp_path / "spec" / "hd3"
    for corner, cells in (("tt", "* gain_cell, extracted by Magic\n"), ("ss_cold", "")):
        (case / corner).mkdir(parents=True)
        (case / corner / "cells.spice").write_text("* The cells\n" + cells)
    with pytest.raises(ResultsError, match="some runs only"):
        results.netlist_source(str(tmp_path), "hd3")


def test_sources_come_from_the_run_netlists(tmp_path):
    write_run(tmp_path, {"law": True, "cmfb_loop": False})
    rows = {"gain_law": {"name": "gain_law", "figure": "law.error_db", "max": 1.0},
            "cmfb_stability": {"name": "cmfb_stability", "figure": "cmfb_loop.phase_margin_deg",
                               "min": 45}}
    values = {"gain_law": [("tt", 0.4, "schematic")],
              "cmfb_stability": [("tt", 70.0, "schematic")]}
    marked = results.with_sources(rows, values, str(tmp_path))
    assert marked["gain_law"] == [("tt", 0.4, "schematic, extracted core")]
    assert marked["cmfb_stability"] == [("tt", 70.0, "schematic")]


def test_bench_missing_from_the_run_fails(tmp_path):
    write_run(tmp_path, {"law": True})
    with pytest.raises(ResultsError):
        results.netlist_source(str(tmp_path), "bandwidth")


def test_core_rows_and_run_name(tmp_path, monkeypatch):
    write_run(tmp_path / "chain", {"law": True})
    (tmp_path / "chain" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain_law,tt,0.4,dB,schematic\n"
        "gain_law,ss_cold,0.7,dB,schematic\n")
    (tmp_path / "core").mkdir()
    (tmp_path / "core" / "values.csv").write_text(
        "row,where,value,unit,netlist\ncore_span,tt,43.0,dB,layout\n"
        "core_span,ff_hot,41.7,dB,layout\n")
    (tmp_path / "chain.toml").write_text(
        '[[spec]]\nname = "gain_law"\nfigure = "law.error_db"\nmax = 1.0\nunit = "dB"\n')
    (tmp_path / "core.toml").write_text(
        '[[spec]]\nname = "core_span"\nfigure = "core.span_db"\nmin = 40.0\nunit = "dB"\n')
    monkeypatch.setattr(results, "ROOT", str(tmp_path))
    lines = results.run_table(str(tmp_path / "chain.toml"),
                              str(tmp_path / "chain" / "spec" / "values.csv"), "0fac86f",
                              str(tmp_path / "core.toml"), str(tmp_path / "core" / "values.csv"),
                              "d3f5e3d")
    text = "\n".join(lines)
    words = " ".join(lines)
    assert "run at commit 0fac86f of ``signoff/doogain.toml``" in words
    assert "the one at commit d3f5e3d of ``signoff/expgen_core.toml``" in words
    assert ("   * - gain_law\n     - at most 1\n     - 0.4\n     - 0.7\n     - dB\n"
            "     - ss_cold\n     - schematic, extracted core\n     - met") in text
    assert ("   * - core_span\n     - at least 40\n     - 43\n     - 41.7\n     - dB\n"
            "     - ff_hot\n     - extracted core\n     - met") in text
    assert text.index("gain_law\n") < text.index("core_span\n")


def test_missing_core_values_fail(tmp_path):
    write_run(tmp_path / "chain", {"law": True})
    (tmp_path / "chain" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain_law,tt,0.4,dB,schematic\n")
    (tmp_path / "chain.toml").write_text(
        '[[spec]]\nname = "gain_law"\nfigure = "law.error_db"\nmax = 1.0\n')
    (tmp_path / "core.toml").write_text(
        '[[spec]]\nname = "core_span"\nfigure = "core.span_db"\nmin = 40.0\n')
    with pytest.raises(ResultsError):
        results.run_table(str(tmp_path / "chain.toml"),
                          str(tmp_path / "chain" / "spec" / "values.csv"), "0fac86f",
                          str(tmp_path / "core.toml"), str(tmp_path / "none.csv"))


def test_every_document_gets_the_table_or_none_does(tmp_path):
    write_run(tmp_path / "chain", {"law": True})
    values = tmp_path / "chain" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain_law,tt,0.4,dB,schematic\n")
    config = tmp_path / "chain.toml"
    config.write_text('[[spec]]\nname = "gain_law"\nfigure = "law.error_db"\nmax = 1.0\n')
    marked = f"head\n{results.START}\nstale table\n{results.END}\ntail\n"
    readme, datasheet = tmp_path / "README.rst", tmp_path / "datasheet.rst"
    readme.write_text(marked)
    datasheet.write_text(marked)
    assert results.main([str(values), str(readme), str(datasheet),
                         "--config", str(config), "--run", "0fac86f"]) == 0
    assert readme.read_text() == datasheet.read_text()
    assert "0fac86f" in readme.read_text() and "stale table" not in readme.read_text()

    readme.write_text(marked)
    datasheet.write_text("no markers\n")
    assert results.main([str(values), str(readme), str(datasheet),
                         "--config", str(config)]) == 1
    assert readme.read_text() == marked
