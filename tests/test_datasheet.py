from pathlib import Path

import pytest

from design import datasheet

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss", "ff"]
ROWS = [
    {"name": "pulse", "figure": "lane.pulse_peak_mv", "min": 200, "unit": "mV", "about": "smallest pulse"},
    {"name": "errors", "figure": "comparator.missed_pulses", "max": 0, "samples": 30,
     "about": "errors with mismatch"},
    {"name": "words", "figure": "blocks.model_training_words", "max": 4096, "about": "words to train"},
]


def laid_out():
    table = datasheet.read_table(CASES / "datasheet_table.md")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    return {line["name"]: line for line in datasheet.layout_rows(ROWS, CORNERS, table, values)}


def test_values_land_in_their_corners():
    lines = laid_out()
    assert lines["pulse"]["cells"] == ["519.2", "464.5", "573.9"]
    assert lines["pulse"]["limit"] == "≥ 200 mV"
    assert lines["pulse"]["status"] == "met on the schematic"


def test_a_sampled_row_shows_signoffs_worst_at_tt_only():
    cells = laid_out()["errors"]["cells"]
    assert cells == ["16, worst of 2 samples", "", ""]


def test_a_row_at_one_corner_leaves_the_others_empty():
    assert laid_out()["words"]["cells"] == ["206", "", ""]


def test_sources_follow_the_bench_and_the_figure():
    lines = laid_out()
    assert lines["pulse"]["source"].startswith("transistors, comparator and rx_bias extracted")
    assert lines["words"]["source"] == "model estimate"
    assert datasheet.source("blocks.pi_data_inl_deg") == "transistors, schematic"
    assert datasheet.source("blocks.coil_srf_ghz") == "coil model"


def test_a_figure_of_an_unknown_bench_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("newbench.figure")


def test_a_row_missing_from_the_table_fails():
    table = datasheet.read_table(CASES / "datasheet_table.md")
    extra = ROWS + [{"name": "ring", "figure": "lane.ring_peak_mv", "max": 20, "about": "ring"}]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.layout_rows(extra, CORNERS, table, {})


def test_a_ragged_table_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(CASES / "datasheet_table_ragged.md")


def test_a_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_a_value_given_twice_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npulse,tt,1,mV,schematic\npulse,tt,2,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_limits_read_both_bounds():
    assert datasheet.limit_text({"min": 64, "max": 64}) == "≥ 64, ≤ 64"
    assert datasheet.limit_text({"max": 0.05, "unit": "UI"}) == "≤ 0.05 UI"
