import pytest

from naha_column.crossings import RecordError, record


def write_config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "resolution"\nfigure = "resolution.resolution_ns"\nmax = 160\n')
    config = tmp_path / "crossings.toml"
    config.write_text(
        f'include = "{limits}"\n\n[[corner]]\nname = "sf_cold"\nprocess = "sf"\nvdd = 0.95\ntemp = 0\n'
        'params = {vdd18 = 1.62, vdd33 = 3.14}\n'
    )
    return config


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(lines))


def test_missed_row_is_listed(tmp_path):
    config = write_config(tmp_path)
    write_values(tmp_path / "runs", ["resolution,sf_cold cm_frac=0,12.5,ns,schematic\n",
                                     "resolution,sf_cold cm_frac=0.5,399.4,ns,schematic\n"])
    text = record(config, [tmp_path / "runs"], "make crossings")
    assert "sf_cold cm_frac=0.5: 399.4 ns against at most 160" in text
    assert text.count("missed") == 1


def test_missing_run_folder_fails(tmp_path):
    config = write_config(tmp_path)
    with pytest.raises(RecordError):
        record(config, [tmp_path / "absent"], "make crossings")


def test_unknown_row_fails(tmp_path):
    config = write_config(tmp_path)
    write_values(tmp_path / "runs", ["offset_change,sf_cold,3.0,mV,schematic\n"])
    with pytest.raises(RecordError):
        record(config, [tmp_path / "runs"], "make crossings")


def test_values_off_the_grid_are_left_out(tmp_path):
    config = write_config(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text(limits.read_text() + 'at = {cm_frac = [0.3, 0.35]}\n')
    write_values(tmp_path / "runs", ["resolution,sf_cold cm_frac=1.0,399.0,ns,schematic\n",
                                     "resolution,sf_cold cm_frac=0.35,20.0,ns,schematic\n"])
    text = record(config, [tmp_path / "runs"], "make crossings")
    assert "cm_frac=1.0" not in text
    assert "cm_frac=0.35" in text


def test_corner_without_values_fails(tmp_path):
    config = write_config(tmp_path)
    config.write_text(config.read_text() + '\n[[corner]]\nname = "fs_hot"\nprocess = "fs"\nvdd = 0.95\ntemp = 70\n')
    write_values(tmp_path / "runs", ["resolution,sf_cold cm_frac=0,12.5,ns,schematic\n"])
    with pytest.raises(RecordError):
        record(config, [tmp_path / "runs"], "make crossings")
