# ============================================================================
# test_datasheet.py   specification and model tables of the datasheet
# ============================================================================

import pytest

from pirsh import datasheet
from pirsh.datasheet import DatasheetError, Row


def row(low=None, high=None, name="thd", figure="thd.thd_dbc"):
    return Row(name=name, figure=figure, about="", unit="dBc", low=low, high=high, stretch=False)


def test_worst_of_a_max_row_is_the_greatest_in_either_order():
    found = [("tt", -92.0), ("ss_cold", -85.2)]
    assert datasheet.worst(row(high=-72), found) == ("ss_cold", -85.2)
    assert datasheet.worst(row(high=-72), found[::-1]) == ("ss_cold", -85.2)
    assert datasheet.margin(row(high=-72), -85.2) == pytest.approx(13.2)


def test_worst_of_a_min_row_is_the_least_in_either_order():
    found = [("tt", 74.8), ("ss_cold", 72.6)]
    assert datasheet.worst(row(low=60), found) == ("ss_cold", 72.6)
    assert datasheet.worst(row(low=60), found[::-1]) == ("ss_cold", 72.6)


def test_two_sided_row_takes_the_nearer_bound_and_a_miss_is_negative():
    found = [("tt", -1.9), ("ff_cold", -25.2)]
    assert datasheet.worst(row(low=-45, high=45), found) == ("ff_cold", -25.2)
    assert datasheet.margin(row(low=-45, high=45), -25.2) == pytest.approx(19.8)
    assert datasheet.margin(row(high=3), 3.5) == pytest.approx(-0.5)


def test_row_without_figures_is_not_measured():
    table = datasheet.spec_table([row(high=-72)], {})
    assert "not measured" in table


def test_unknown_bench_fails():
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.spec_table([row(high=1, figure="mystery.x")], {})


def test_values_read_and_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt,-92.07,dBc,x\nthd,ss_cold,-85.22,dBc,x\n")
    assert datasheet.read_values(path) == {"thd": [("tt", -92.07), ("ss_cold", -85.22)]}
    path.write_text("row,where,value,unit,netlist\nthd,tt,abc,dBc,x\n")
    with pytest.raises(DatasheetError, match="no number"):
        datasheet.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_values(path)
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_project_rows_all_have_a_source():
    rows = datasheet.read_rows(datasheet.CONFIGS)
    assert len(rows) > 30
    datasheet.spec_table(rows, {})


def test_model_table_needs_every_corner(tmp_path):
    for corner in datasheet.CORNERS[:-1]:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("thd_dbc = -90\n")
    with pytest.raises(DatasheetError, match=datasheet.CORNERS[-1]):
        datasheet.model_table(tmp_path)
