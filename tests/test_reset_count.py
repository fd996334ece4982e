import numpy as np
import pytest

from naha_column import reset_count
from naha_column.waveform import WaveformError

STEP = 400e-9
SAMPLE = 20e-9


def table(count, steps=32, polarity=1, tail=4):
    """A reset ramp from the 10th edge. The decision reads 1 from the step after
    count (None: never); polarity -1 swaps the decision's sense."""
    start = 10 * STEP
    time = np.arange(0, start + (steps + tail) * STEP, SAMPLE)
    clk = ((time % STEP) < STEP / 2).astype(float)
    enable = ((time >= start) & (time < start + steps * STEP)).astype(float)
    decision = np.zeros_like(time)
    if count is not None:
        decision[(time >= start + (count + 0.5) * STEP) & (time < start + steps * STEP + 0.5 * STEP)] = 1
    if polarity < 0:
        decision = 1 - decision
    # inn rises 2 mV a step from 32 mV below inp, which holds at 0.1 V
    inp = np.full_like(time, 0.1)
    inn = inp - 32e-3 + 2e-3 * np.clip((time - start) / STEP, 0, steps)
    return {"time": time, "clk": clk, "cmp_en_in": enable, "decision": decision, "inp": inp, "inn": inn}


@pytest.mark.parametrize("count", [1, 16, 30, 31])
def test_known_counts(count):
    assert reset_count.reset_count(table(count)) == (count, False)


def test_crossing_at_the_first_step_clips():
    assert reset_count.reset_count(table(0)) == (0, True)


def test_no_crossing_clips_at_full_length():
    assert reset_count.reset_count(table(None)) == (31, True)


def test_swapped_decision_clips():
    assert reset_count.reset_count(table(16, polarity=-1))[1]


def test_ramp_of_the_wrong_length_fails():
    with pytest.raises(WaveformError, match="lasts 16.0 steps"):
        reset_count.reset_count(table(8, steps=16))


def test_table_cut_inside_the_ramp_fails():
    data = table(16)
    keep = data["time"] < 30 * STEP
    with pytest.raises(WaveformError):
        reset_count.reset_count({name: values[keep] for name, values in data.items()})


def test_window_is_read_before_the_first_and_last_evaluations():
    first, last = reset_count.window_mv(table(16))
    assert first == pytest.approx(-32 + 0.45 * 2, abs=0.1)
    assert last == pytest.approx(-32 + 31.45 * 2, abs=0.1)


def test_main_prints_the_figures(tmp_path, capsys):
    data = table(14)
    path = tmp_path / "reset_count.dat"
    names = ["time", "clk", "cmp_en_in", "decision", "inp", "inn"]
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    assert reset_count.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "count = 14" in printed
    assert "clipped = 0" in printed
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["first_mv"]) == pytest.approx(-31.1, abs=0.1)
    assert float(figures["last_mv"]) == pytest.approx(30.9, abs=0.1)


def test_main_fails_on_a_missing_vector(tmp_path):
    data = table(14)
    path = tmp_path / "reset_count.dat"
    np.savetxt(path, np.column_stack([data["time"], data["clk"]]), header="time clk", comments="")
    assert reset_count.main([str(path)]) == 1


def test_main_fails_on_a_missing_file(tmp_path):
    assert reset_count.main([str(tmp_path / "none.dat")]) == 1
