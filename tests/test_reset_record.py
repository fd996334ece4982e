import pytest

from naha_column import reset_record


def sample(root, number, text=None):
    folder = root / f"slow_sample_{number}"
    folder.mkdir()
    if text is not None:
        (folder / "post.log").write_text(text)


def test_tally_of_every_kind(tmp_path):
    sample(tmp_path, 1, "count = 16\nclipped = 0\n")
    sample(tmp_path, 2, "count = 0\nclipped = 1\n")
    sample(tmp_path, 3, "count = 31\nclipped = 1\n")
    sample(tmp_path, 4, "reset_count: no reset ramp in the table\n")
    sample(tmp_path, 5)
    sample(tmp_path, 10, "count = 18\nclipped = 0\n")
    samples = reset_record.read_samples(tmp_path)

    assert [item.number for item in samples] == [1, 2, 3, 4, 5, 10]
    assert [item.kind for item in samples] == ["inside", "low", "high", "failed", "failed", "inside"]
    text = reset_record.record(samples, "signoff sim")
    assert "count inside the window   2" in text
    assert "clipped at count 0        1" in text
    assert "clipped without crossing  1" in text
    assert "run failed                2" in text
    assert "mean 17.00, sigma 1.41" in text
    assert "no reset ramp in the table" in text


def test_no_sample_folder_fails(tmp_path):
    assert reset_record.main([str(tmp_path), str(tmp_path / "record.rst")]) == 1


def test_main_writes_the_record(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    sample(runs, 1, "count = 16\nclipped = 0\n")
    output = tmp_path / "record.rst"
    assert reset_record.main([str(runs), str(output)]) == 0
    assert output.read_text().startswith("Reset count under mismatch")


def test_garbled_figure_is_a_failure(tmp_path):
    sample(tmp_path, 1, "count = sixteen\nclipped = 0\n")
    assert reset_record.read_samples(tmp_path)[0].kind == "failed"


def test_window_figures_are_tabulated(tmp_path):
    sample(tmp_path, 1, "count = 31\nclipped = 1\nfirst_mv = -33.512\nlast_mv = 28.004\n")
    sample(tmp_path, 2, "count = 12\nclipped = 0\nfirst_mv = -31.5\nlast_mv = 30.0\n")
    samples = reset_record.read_samples(tmp_path)
    assert (samples[0].first_mv, samples[0].last_mv) == (-33.512, 28.004)
    text = reset_record.record(samples, "signoff sim")
    assert "from -32.51 mV to 29.00 mV on average" in text
    assert "1       31     -33.51    28.00     no crossing" in text
