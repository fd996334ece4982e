import numpy as np
import pytest

from naha_column import delay
from naha_column.waveform import WaveformError

VDD = 1.0
PERIOD = 400e-9
STEP = 0.1e-9


def clock_wave(time):
    """1.8 V clock, high in the first half of each period, 2 ns edges."""
    phase = np.mod(time, PERIOD)
    return np.interp(phase, [0, 2e-9, 200e-9, 202e-9, PERIOD], [0, 1.8, 1.8, 0, 0])


def step(time, at, before, after, edge=0.2e-9):
    return np.interp(time, [at, at + edge], [before, after], left=before, right=after)


def table(decisions, periods=None):
    """decisions: (period index, direction, delay or None, q level at the end)."""
    periods = periods or max(index for index, *_ in decisions) + 2
    time = np.arange(0, periods * PERIOD, STEP)
    q = np.zeros_like(time)
    expect = np.zeros_like(time)
    for index, direction, moment, final in decisions:
        start = index * PERIOD + 201e-9
        # preset to the opposite level during the high half before the window
        level_before = 0.0 if direction > 0 else VDD
        q = np.where(time >= index * PERIOD + 50e-9, level_before, q) if index > 0 else q
        inside = (time >= index * PERIOD + 100e-9) & (time < (index + 1) * PERIOD + 100e-9)
        expect = np.where(inside, direction, expect)
        if moment is not None:
            q = np.where(time >= start, step(time, start + moment, level_before, final), q)
        else:
            q = np.where(time >= start, final, q)
    qb = VDD - q
    return {"time": time, "clock": clock_wave(time), "q": q, "qb": qb, "expect": expect}


def test_known_delay():
    found = delay.decisions(table([(1, 1, 37e-9, VDD)]), VDD)
    assert len(found) == 1
    assert found[0].delay == pytest.approx(37.1e-9, abs=0.05e-9)
    assert delay.resolution_ns(found) == pytest.approx(37.1, abs=0.05)


def test_falling_decision_timed_on_q_and_qb():
    found = delay.decisions(table([(1, -1, 80e-9, 0.0)]), VDD)
    assert delay.resolution_ns(found) == pytest.approx(80.1, abs=0.05)


def test_swapped_polarity_reads_as_a_missed_decision():
    # the bench expects q to rise, the comparator sends it the other way
    data = table([(1, 1, 30e-9, VDD)])
    data["q"], data["qb"] = data["qb"].copy(), data["q"].copy()
    found = delay.decisions(data, VDD)
    assert found[0].delay is None
    assert delay.resolution_ns(found) >= 399


def test_output_already_correct_is_not_timed():
    data = table([(1, 1, 30e-9, VDD)])
    data["q"] = np.full_like(data["q"], VDD)
    data["qb"] = np.zeros_like(data["q"])
    found = delay.decisions(data, VDD)
    assert found[0].delay is None
    assert delay.resolution_ns(found) >= 399


@pytest.mark.parametrize("first, second", [(20e-9, 50e-9), (50e-9, 20e-9)])
def test_worst_window_in_both_orders(first, second):
    found = delay.decisions(table([(1, 1, first, VDD), (3, -1, second, 0.0)]), VDD)
    assert [item.delay * 1e9 for item in found] == pytest.approx([first * 1e9 + 0.1, second * 1e9 + 0.1], abs=0.05)
    assert delay.resolution_ns(found) == pytest.approx(50.1, abs=0.05)


def test_table_cut_inside_a_window_fails():
    data = table([(1, 1, 37e-9, VDD)])
    keep = data["time"] < 1 * PERIOD + 300e-9
    cut = {name: values[keep] for name, values in data.items()}
    with pytest.raises(WaveformError):
        delay.decisions(cut, VDD)


def test_no_timed_window_fails():
    data = table([(1, 1, 37e-9, VDD)])
    data["expect"] = np.zeros_like(data["expect"])
    with pytest.raises(WaveformError):
        delay.decisions(data, VDD)


def write(path, data, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def write_drive(path, rows):
    lines = ["time_s target_v idle_v timed_v"] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# the window of the rising decision in period 1 runs from about 601 ns to 801 ns
GOOD_DRIVE = [(200e-9, -20e-3, -20e-3, -20e-3), (600e-9, 2e-3, 2.01e-3, 2.3e-3), (800e-9, 2e-3, 1.99e-3, 1.8e-3)]


def drive_points(rows):
    return [delay.DrivePoint(*row) for row in rows]


def test_drive_in_the_window_is_checked():
    found = delay.decisions(table([(1, 1, 37e-9, VDD)]), VDD)
    points = delay.check_drive(found, drive_points(GOOD_DRIVE))
    assert [point.time for point in points] == [600e-9, 800e-9]


@pytest.mark.parametrize("row, reason", [
    ((600e-9, -2e-3, -2e-3, -2e-3), "swapped sign"),
    ((600e-9, 4e-3, 4e-3, 4e-3), "twice the overdrive"),
    ((600e-9, 2e-3, 1.9e-3, 2e-3), "0.1 mV short with the comparator idle"),
])
def test_wrong_drive_fails(row, reason):
    found = delay.decisions(table([(1, 1, 37e-9, VDD)]), VDD)
    with pytest.raises(WaveformError):
        delay.check_drive(found, drive_points([row, GOOD_DRIVE[2]]))


def test_window_without_a_drive_point_fails():
    found = delay.decisions(table([(1, 1, 37e-9, VDD)]), VDD)
    with pytest.raises(WaveformError):
        delay.check_drive(found, drive_points(GOOD_DRIVE[:1]))


def test_main_prints_the_figure(tmp_path, capsys):
    path = tmp_path / "resolution.dat"
    write(path, table([(1, 1, 37e-9, VDD)]), ["time", "clock", "q", "qb", "expect"])
    write_drive(tmp_path / "resolution_drive.txt", GOOD_DRIVE)
    assert delay.main([str(path), "--vdd", "1.0"]) == 0
    output = capsys.readouterr().out
    assert "resolution_ns = 37.1" in output
    assert "# drive at 0.600 us: +2.0100 mV idle, +2.3000 mV in the timed run" in output


def test_main_fails_without_a_drive_record(tmp_path):
    path = tmp_path / "resolution.dat"
    write(path, table([(1, 1, 37e-9, VDD)]), ["time", "clock", "q", "qb", "expect"])
    assert delay.main([str(path), "--vdd", "1.0"]) == 1


def test_main_fails_on_a_garbled_drive_record(tmp_path):
    path = tmp_path / "resolution.dat"
    write(path, table([(1, 1, 37e-9, VDD)]), ["time", "clock", "q", "qb", "expect"])
    drive = tmp_path / "resolution_drive.txt"
    write_drive(drive, GOOD_DRIVE)
    drive.write_text(drive.read_text().replace("0.00201", "0.0020x"))
    assert delay.main([str(path), "--vdd", "1.0"]) == 1


def test_main_takes_the_drive_record_by_name(tmp_path, capsys):
    path = tmp_path / "resolution.dat"
    write(path, table([(1, 1, 37e-9, VDD)]), ["time", "clock", "q", "qb", "expect"])
    write_drive(tmp_path / "other.txt", GOOD_DRIVE)
    assert delay.main([str(path), "--vdd", "1.0", "--drive", str(tmp_path / "other.txt")]) == 0
    assert "resolution_ns = 37.1" in capsys.readouterr().out


def test_main_fails_on_a_missing_vector(tmp_path):
    path = tmp_path / "resolution.dat"
    write(path, table([(1, 1, 37e-9, VDD)]), ["time", "clock", "q", "expect"])
    assert delay.main([str(path), "--vdd", "1.0"]) == 1


def test_main_fails_on_a_truncated_row(tmp_path):
    path = tmp_path / "resolution.dat"
    write(path, table([(1, 1, 37e-9, VDD)]), ["time", "clock", "q", "qb", "expect"])
    text = path.read_text().splitlines()
    text[-1] = text[-1].rsplit(" ", 2)[0]
    path.write_text("\n".join(text) + "\n")
    assert delay.main([str(path), "--vdd", "1.0"]) == 1


def test_main_fails_on_a_missing_file(tmp_path):
    assert delay.main([str(tmp_path / "none.dat"), "--vdd", "1.0"]) == 1


def test_main_fails_without_a_rail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = tmp_path / "resolution.dat"
    write(path, table([(1, 1, 37e-9, VDD)]), ["time", "clock", "q", "qb", "expect"])
    assert delay.main([str(path)]) == 1
