from pathlib import Path

import numpy as np
import pytest

from naha_column import offset
from naha_column.waveform import WaveformError

STEP = 1e-4
RAIL = 0.95
SPAN = 0.08
GAIN = 0.8          # input difference a volt of delta, as the follower and coupling give
LADDER = [2, -2, 4, -4, 8, -8, 16, -16]
CASES = Path(__file__).parent / "cases"


def run_search(common_mode, decide, split=0.9):
    """The bench's search against a model comparator. decide(difference) is True when the
    ramp side is decided above the column side. Returns the lines the bench writes."""
    lines = []

    def trial(kind, delta):
        difference = -GAIN * delta
        above = decide(difference)
        lines.append(f"{common_mode} {kind} {delta:.9g} {difference:.9g} {int(above)} {split}")
        return difference, above

    low, high = -SPAN, SPAN
    d_low, above_low = trial(offset.BRACKET, low)
    d_high, above_high = trial(offset.BRACKET, high)
    if not above_low or above_high:
        return lines
    for _ in range(16):
        middle = 0.5 * (low + high)
        difference, above = trial(offset.HALVING, middle)
        if above:
            low, d_low = middle, difference
        else:
            high, d_high = middle, difference
        if d_low - d_high <= STEP:
            break
    centre = 0.5 * (low + high)
    for rung in LADDER:
        trial(offset.LADDER, centre + rung * STEP / GAIN)
    return lines


def write(path, searches, header=True, end=True):
    lines = ["cm_v kind delta_v difference_v decision split_v"] if header else []
    lines += [f"step_v {STEP}", f"vdd_v {RAIL}"]
    for common_mode, decide in searches:
        lines += run_search(common_mode, decide)
    if end:
        lines.append("end")
    path.write_text("\n".join(lines) + "\n")
    return path


def threshold(trip):
    return lambda difference: difference > trip


def result(path):
    return offset.figures(offset.searches(*offset.read_trials(path)))


def test_known_trips(tmp_path):
    figures = result(write(tmp_path / "trials.txt", [(0.2, threshold(0.0052)), (0.8, threshold(-0.0031))]))
    assert figures["raw_mv"] == pytest.approx(5.2, abs=0.1)
    assert figures["change_mv"] == pytest.approx(-8.3, abs=0.1)
    assert figures["offset_high_mv"] == pytest.approx(-3.1, abs=0.1)


def test_order_of_the_searches_does_not_matter(tmp_path):
    forward = result(write(tmp_path / "forward.txt", [(0.2, threshold(0.012)), (0.8, threshold(0.002))]))
    backward = result(write(tmp_path / "backward.txt", [(0.8, threshold(0.002)), (0.2, threshold(0.012))]))
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward["change_mv"] == pytest.approx(-10, abs=0.1)


def test_swapped_polarity_fails(tmp_path):
    path = write(tmp_path / "trials.txt", [(0.2, lambda d: d < 0.005), (0.8, threshold(0.0))])
    with pytest.raises(WaveformError, match="wrong way round"):
        result(path)


def test_trip_outside_the_bracket_fails(tmp_path):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.07)), (0.8, threshold(0.0))])
    with pytest.raises(WaveformError, match="never change"):
        result(path)


def test_random_band_fails(tmp_path):
    random = np.random.default_rng(7)

    def undecided(difference):
        if abs(difference - 0.004) < 0.011:
            return bool(random.integers(2))
        return difference > 0.004

    path = write(tmp_path / "trials.txt", [(0.2, undecided), (0.8, threshold(0.0))])
    with pytest.raises(WaveformError, match="mixed over"):
        result(path)


def test_narrow_band_is_a_trip(tmp_path):
    # one wrong decision a step from the trip point stays inside the allowed band
    def nearly(difference):
        if 0.0032 < difference < 0.0033:
            return False
        return difference > 0.003

    figures = result(write(tmp_path / "trials.txt", [(0.2, nearly), (0.8, threshold(0.0))]))
    assert figures["raw_mv"] == pytest.approx(3.0, abs=0.3)


def test_no_decision_fails(tmp_path):
    lines = run_search(0.2, threshold(0.0))
    lines = [line.rsplit(" ", 1)[0] + " 0.05" if index == 3 else line for index, line in enumerate(lines)]
    path = tmp_path / "trials.txt"
    text = "\n".join(["cm_v kind delta_v difference_v decision split_v", f"step_v {STEP}", f"vdd_v {RAIL}"]
                     + lines + run_search(0.8, threshold(0.0)) + ["end"])
    path.write_text(text + "\n")
    with pytest.raises(WaveformError, match="no decision"):
        result(path)


def test_kickback_trials_are_left_out(tmp_path):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.001)), (0.8, threshold(0.002))])
    lines = path.read_text().splitlines()
    lines.insert(-1, "0.8 3 0 0.05 0 0.9")
    path.write_text("\n".join(lines) + "\n")
    assert result(path)["change_mv"] == pytest.approx(1.0, abs=0.1)


def test_one_search_is_not_enough(tmp_path):
    with pytest.raises(WaveformError, match="1 searches"):
        result(write(tmp_path / "trials.txt", [(0.2, threshold(0.0))]))


def test_file_cut_inside_a_search_fails(tmp_path):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.005)), (0.8, threshold(0.0))])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(WaveformError, match="ends before"):
        result(path)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.005)), (0.8, threshold(0.0))])
    lines = path.read_text().splitlines()
    lines[6] = lines[6].replace(" 1 ", " one ", 1) if " 1 " in lines[6] else lines[6] + " 7"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        result(path)


def test_main_fails_without_the_header(tmp_path):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.005)), (0.8, threshold(0.0))], header=False)
    assert offset.main([str(path)]) == 1


def test_main_fails_on_a_missing_file(tmp_path):
    assert offset.main([str(tmp_path / "none.txt")]) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.0052)), (0.8, threshold(-0.0031))])
    assert offset.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "raw_mv = 5.2" in printed
    assert "change_mv = -8.3" in printed


def test_mixed_band_of_a_coarse_run_fails():
    path = CASES / "offset_mixed_band_2ns.txt"
    with pytest.raises(WaveformError, match="mixed over 1.6"):
        result(path)
    assert offset.main([str(path)]) == 1


def test_comment_lines_are_skipped(tmp_path):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.0052)), (0.8, threshold(-0.0031))])
    path.write_text("# made here\n" + path.read_text())
    assert result(path)["raw_mv"] == pytest.approx(5.2, abs=0.1)


def test_kickback_run_has_no_search(tmp_path, capsys):
    lines = ["cm_v kind delta_v difference_v decision split_v", f"step_v {STEP}", f"vdd_v {RAIL}"]
    for common_mode in (0.1, 0.35):
        lines += [f"{common_mode} 3 0.01 -0.008 0 0.9", f"{common_mode} 3 0.01 -0.008 0 0.001",
                  f"{common_mode} 3 -0.01 0.008 1 0.9", f"{common_mode} 3 -0.01 0.008 0 0.001"]
    path = tmp_path / "kick.txt"
    path.write_text("\n".join(lines + ["end"]) + "\n")
    assert offset.main([str(path)]) == 0
    assert "change_mv" not in capsys.readouterr().out


def test_one_failed_search_still_reports_the_other(tmp_path, capsys):
    path = write(tmp_path / "trials.txt", [(0.2, threshold(0.07)), (0.8, threshold(-0.0031))])
    assert offset.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "0.800 V: trip -3.09" in captured.out
    assert "never change" in captured.err
