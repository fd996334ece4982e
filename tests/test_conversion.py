import pytest

from naha_column import conversion
from naha_column.waveform import WaveformError
from test_column import synthetic_rows, write_table

SPECS = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 15, 131, False), (1.14, 1.60, 17, 229, False)]


def finished_job(folder, spec, power_w, log_extra=""):
    """A job folder as a finished ngspice run leaves it: deck, log and table."""
    job = conversion.Job(folder, "1n")
    folder.mkdir()
    (folder / "column.sp").write_text(conversion.job_deck("/header", "/cells", "1n"))
    job.log.write_text(f"row_power_w = {power_w:.6e} from= 1.04e-05 to= 1.584e-04\nend_time = 1.62e-04\n{log_extra}")
    write_table(job.table, synthetic_rows([spec]))
    return job


def test_deck_takes_paths_level_and_solver():
    deck = conversion.job_deck("/corner/header.spice", "/corner/cells.spice", "1.9n",
                               tran=".tran 20n 162u 0 1n", options=".option reltol=1e-4")
    assert '.include "/corner/header.spice"' in deck
    assert '.include "/corner/cells.spice"' in deck
    assert ".param iflash=1.9n" in deck
    assert "$ROOT" not in deck and "$SIGNOFF" not in deck and "$FLASH" not in deck
    assert ".subckt column " in deck and "d_cosim" in deck
    assert ".tran 20n 162u 0 1n" in deck and ".option reltol=1e-4" in deck
    assert conversion.stop_time(deck) == pytest.approx(162e-6)


def test_three_jobs_give_the_column_figures(tmp_path):
    jobs = [finished_job(tmp_path / f"level{n}", spec, power) for n, (spec, power) in
            enumerate(zip(SPECS, [4e-6, 5e-6, 6e-6]), start=1)]
    for job in jobs:
        conversion.check_job(job, 0)
    result = conversion.measure(jobs)
    assert result["converted"] == 1
    assert [result[f"code_{n}"] for n in (1, 2, 3)] == [25, 131, 229]
    assert result["code_error_lsb"] == pytest.approx(1.0, abs=0.01)
    assert result["power_uw"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_job_in_both_orders(tmp_path, order):
    specs = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 16, 132, False), (1.14, 1.60, 16, 230, False)]
    jobs = [finished_job(tmp_path / f"level{n}", specs[index], 5e-6) for n, index in enumerate(order, start=1)]
    for job in jobs:
        conversion.check_job(job, 0)
    assert conversion.measure(jobs)["code_error_lsb"] == pytest.approx(2.0, abs=0.01)


def test_failed_or_short_job_fails(tmp_path):
    aborted = finished_job(tmp_path / "aborted", SPECS[0], 5e-6, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(conversion.JobError):
        conversion.check_job(aborted, 0)

    crashed = finished_job(tmp_path / "crashed", SPECS[0], 5e-6)
    with pytest.raises(conversion.JobError):
        conversion.check_job(crashed, 1)

    short = finished_job(tmp_path / "short", SPECS[0], 5e-6)
    short.log.write_text("row_power_w = 5e-06\nend_time = 8.1e-05\n")
    with pytest.raises(conversion.JobError):
        conversion.check_job(short, 0)


def test_missing_table_fails(tmp_path):
    job = finished_job(tmp_path / "level1", SPECS[0], 5e-6)
    job.table.unlink()
    with pytest.raises(conversion.JobError):
        conversion.check_job(job, 0)


def test_job_with_two_rows_fails(tmp_path):
    job = finished_job(tmp_path / "level1", SPECS[0], 5e-6)
    write_table(job.table, synthetic_rows(SPECS[:2]))
    with pytest.raises(WaveformError):
        conversion.measure([job])


def test_main_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert conversion.main([]) != 0


def test_summary_lists_the_three_conversions(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("converted = 1\ncode_error_lsb = 0.5\n" + "".join(
        f"code_{n} = {code}\nideal_{n} = {code + 0.5}\nreset_count_{n} = 16\n" for n, code in ((1, 36), (2, 136), (3, 236))))
    assert conversion.main(["--summary", str(log)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].split() == ["1", "0.4n", "16", "36", "36.50", "0.50"]
    assert len(printed) == 5


def test_summary_of_a_run_that_stopped_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("conversion: ngspice exited with 1\n")
    assert conversion.main(["--summary", str(log)]) != 0
    assert conversion.main(["--summary", str(tmp_path / "none.log")]) != 0
