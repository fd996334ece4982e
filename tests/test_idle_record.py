import pytest

from naha_column import idle_record

LOG = """inp_max             =  1.293020e+00 at=  1.210000e-05
inn_max             =  1.307500e-01 at=  9.023000e-04
inp_min             =  -5.088400e-02 at=  1.590000e-04
inn_min             =  -3.448790e-02 at=  2.242329e-08
col_min             =  7.131950e-01 at=  1.200000e-05
inp_max_v = 1.29302
inn_max_v = 0.13075
input_min_v = -0.050884
col_min_v = 0.713195
row_end_us = 158.43
overload_code = 255
overload_over = 1
"""
DECK = "* run at fast, 1.05 V, 70 C\n.param stop_time=178u\n.tran 20n {stop_time} 0 2n\n.param stop_time=1160u\n"


def run_folder(root, log=LOG):
    folder = root / "fast_stop_time_1160u"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "run.log").write_text(log)
    return folder


def test_record_names_the_corner_and_the_late_extremes(tmp_path):
    run = idle_record.read_run(run_folder(tmp_path))
    assert run["corner"] == "fast, 1.05 V, 70 C" and run["stop"] == "1160 us"
    text = idle_record.record(run, "signoff sim x")
    assert "``signoff sim x``" in text and "The row ends at 158.4 us" in text
    assert "highest column-side input (inp)   1.293       12.10" in text
    assert "code of the overexposed row       255" in text
    assert "in the idle: highest ramp-side input (inn), lowest column-side input." in text


def test_unfinished_run_fails(tmp_path):
    run_folder(tmp_path, LOG.replace("overload_code = 255\n", ""))
    assert idle_record.main([str(tmp_path), str(tmp_path / "record.rst")]) == 1
    assert not (tmp_path / "record.rst").exists()


def test_main_writes_the_record(tmp_path):
    run_folder(tmp_path / "runs")
    assert idle_record.main([str(tmp_path / "runs"), str(tmp_path / "record.rst")]) == 0
    assert (tmp_path / "record.rst").read_text().startswith("Overload idle\n")
