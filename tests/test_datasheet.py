import shutil
from pathlib import Path

import pytest

from naha_column import datasheet

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def rows():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    return datasheet.read_rows([CASES / "datasheet_rows.toml"], values)


def by_name(rows, name):
    return next(row for row in rows if row.name == name)


def test_worst_of_a_max_row_is_the_largest(rows):
    resolution = by_name(rows, "resolution")
    assert resolution.worst("tt").value == pytest.approx(60.57)
    assert resolution.worst("fast").value == pytest.approx(12.3)
    assert resolution.worst("fast").at == {"cm_frac": 0.5}


def test_worst_of_a_min_row_is_the_smallest(rows):
    assert by_name(rows, "overload_low").worst("fast").value == pytest.approx(-0.05)
    assert by_name(rows, "overload_low").worst("slow").value == pytest.approx(-0.01)


def test_miss_is_written_as_such(rows):
    assert datasheet.cell_text(by_name(rows, "resolution"), "slow").startswith("miss")


def test_status_follows_pending_and_limits(rows):
    pending = {"column:spec:resolution": "miss at slow"}
    assert datasheet.row_status(by_name(rows, "resolution"), pending) == "unmet, pending"
    assert datasheet.row_status(by_name(rows, "resolution"), {}) == "missed"
    assert datasheet.row_status(by_name(rows, "power"), pending) == "met"
    assert datasheet.row_status(by_name(rows, "droop_signal_1"), pending) == "printed"


def test_results_table_names_the_run_and_lists_unmet_rows(rows):
    text = datasheet.results_table(rows, {"column:spec:resolution": "miss at slow 0.5 vdd"}, "CI run of commit abc")
    assert "CI run of commit abc" in text
    assert "- resolution: miss at slow 0.5 vdd" in text
    assert "     - 60.57 (cm_frac 0.5)" in text


def test_where_with_points():
    assert datasheet.read_where("slow cm_frac=0.25 vdd=0.9") == ("slow", {"cm_frac": 0.25, "vdd": 0.9})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_where("slow cm_frac")


def test_garbled_value_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\npower,tt,six,uW,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="six"):
        datasheet.read_values(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values table"):
        datasheet.read_values(tmp_path / "values.csv")


def test_plots_are_written(rows, tmp_path):
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    datasheet.plot_resolution(rows, tmp_path / "resolution.png", "test run")
    datasheet.plot_droop(values, tmp_path / "droop.png", "test run")
    datasheet.plot_offset({1: -3.0, 2: 4.0, 3: 1.0}, tmp_path / "offset.png", "test run")
    for name in ("resolution.png", "droop.png", "offset.png"):
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"


def test_sample_figures_read_from_run_logs(tmp_path):
    for number, change in ((1, "-2.5"), (2, "3.25")):
        folder = tmp_path / "spec" / "offset" / f"slow_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"# comment\nchange_mv = {change}\nraw_mv = 1\n")
    assert datasheet.read_sample_figures(tmp_path, "offset", "slow_sample_*", "change_mv") == {1: -2.5, 2: 3.25}


def test_inl_table_read_and_drawn(tmp_path):
    table = tmp_path / "inl.txt"
    table.write_text("# column_lsb_mv 1.94\n# transition  inl_lsb\n1 0.0\n2 0.25\n3 -0.5\n")
    transition, inl = datasheet.read_inl(table)
    assert list(transition) == [1, 2, 3] and list(inl) == [0.0, 0.25, -0.5]
    datasheet.plot_inl({"tt": (transition, inl)}, tmp_path / "inl.png", "test run")
    assert (tmp_path / "inl.png").read_bytes()[:4] == b"\x89PNG"


def test_garbled_inl_table_fails(tmp_path):
    table = tmp_path / "inl.txt"
    table.write_text("1 zero\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_inl(table)


def test_model_rows_are_labelled_model():
    row = datasheet.Row("inl", figure="model.inl_lsb", values=[datasheet.Value("tt", {}, 0.2, "LSB", "schematic")])
    assert datasheet.netlist_text(row).startswith("model")
    row = datasheet.Row("power", figure="column.power_uw", values=[datasheet.Value("tt", {}, 6.6, "uW", "schematic")])
    assert datasheet.netlist_text(row) == "schematic"


def test_sample_figures_read_from_post_logs(tmp_path):
    folder = tmp_path / "spec" / "offset" / "slow_sample_3"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice output\n")
    (folder / "post.log").write_text("raw_mv = -26.7\nchange_mv = 39.02\n")
    assert datasheet.read_sample_figures(tmp_path, "offset", "slow_sample_*", "change_mv") == {3: 39.02}
