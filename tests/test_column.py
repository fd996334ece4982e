import numpy as np
import pytest

from naha_column import column
from naha_column.waveform import WaveformError

STEP = 400e-9
SAMPLE = 20e-9


def idle_table(rows, step):
    """An empty table of the column bench's vectors, long enough for rows conversions."""
    row_steps = 8 + 32 + 2 + 32 + 8 + 288 + 10
    total = rows * row_steps + 10
    time = np.arange(0, total * step, SAMPLE)
    table = {name: np.zeros_like(time) for name in ["time"] + column.VECTORS}
    table["time"] = time
    table["clamp_in"][:] = 1
    table["col"][:] = 1.6
    table["clk"][(time % step) < step / 2] = 1
    return row_steps, time, table


def synthetic_rows(specs, lsb=2e-3, step=STEP):
    """A table as the column bench writes it, for rows of (signal_v, reset_v, reset_count, code, over)."""
    row_steps, time, table = idle_table(len(specs), step)

    for number, (signal_v, reset_v, reset_count, code, over) in enumerate(specs):
        base = (5 + number * row_steps) * step
        clamp_open = base + 40 * step
        reset_start = clamp_open + 2 * step
        signal_start = reset_start + 40 * step
        signal_stop = signal_start + 288 * step

        inside = (time >= base) & (time < signal_stop)
        table["clamp_in"][(time >= clamp_open) & (time < signal_stop)] = 0
        table["col"][inside] = np.where(time[inside] < reset_start + 34 * step, signal_v, reset_v)
        table["cmp_en_in"][(time >= reset_start) & (time < reset_start + 32 * step)] = 1
        table["cmp_en_in"][(time >= signal_start) & (time < signal_stop)] = 1

        ramp = (time >= signal_start) & (time < signal_stop)
        table["ramp"][ramp] = (time[ramp] - signal_start) / step * lsb

        decided = (time >= reset_start + (reset_count + 0.5) * step) & (time < reset_start + 32.5 * step)
        table["decision"][decided] = 1
        valid = (time >= signal_stop) & (time < signal_stop + step)
        table["valid"][valid] = 1
        later = time >= signal_stop
        table["over"][later] = float(over)
        for bit in range(8):
            table[f"code{bit}"][later] = float((code >> bit) & 1)
    return table


def test_known_codes_and_error():
    specs = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 15, 131, False), (1.14, 1.60, 17, 229, False)]
    rows = column.measure_rows(synthetic_rows(specs))
    result = column.figures(rows, 3)

    assert [row.code for row in rows] == [25, 131, 229]
    assert [row.reset_count for row in rows] == [16, 15, 17]
    assert result["lsb_mv"] == pytest.approx(2.0, rel=1e-3)
    assert rows[1].ideal == pytest.approx(130.0, rel=1e-3)
    assert result["code_error_lsb"] == pytest.approx(1.0, abs=0.01)
    assert result["converted"] == 1


def test_ramp_of_twice_the_slope_halves_the_ideal():
    specs = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 16, 130, False), (1.14, 1.60, 16, 230, False)]
    rows = column.measure_rows(synthetic_rows(specs, lsb=4e-3))
    assert rows[1].ideal == pytest.approx(65.0, rel=1e-3)
    assert column.figures(rows, 3)["code_error_lsb"] > 60


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_row_in_both_orders(order):
    base = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 16, 132, False), (1.14, 1.60, 16, 230, False)]
    specs = [base[index] for index in order]
    result = column.figures(column.measure_rows(synthetic_rows(specs)), 3)
    assert result["code_error_lsb"] == pytest.approx(2.0, abs=0.01)


def test_codes_falling_with_light_do_not_convert():
    specs = [(1.14, 1.60, 16, 230, False), (1.34, 1.60, 16, 130, False), (1.55, 1.60, 16, 25, False)]
    assert column.figures(column.measure_rows(synthetic_rows(specs)), 3)["converted"] == 0


def test_clipped_reset_count_or_over_does_not_convert():
    clipped = [(1.55, 1.60, 31, 25, False), (1.34, 1.60, 16, 130, False), (1.14, 1.60, 16, 230, False)]
    assert column.figures(column.measure_rows(synthetic_rows(clipped)), 3)["converted"] == 0
    over = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 16, 130, True), (1.14, 1.60, 16, 230, False)]
    assert column.figures(column.measure_rows(synthetic_rows(over)), 3)["converted"] == 0


def test_missing_row_fails():
    specs = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 16, 130, False)]
    with pytest.raises(WaveformError):
        column.figures(column.measure_rows(synthetic_rows(specs)), 3)


def write_table(path, table, keep=None):
    names = list(table)
    lines = [" ".join(names)]
    count = len(table["time"]) if keep is None else keep
    for index in range(count):
        lines.append(" ".join(f"{table[name][index]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_figures(tmp_path, capsys):
    specs = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 16, 130, False), (1.14, 1.60, 16, 230, False)]
    path = tmp_path / "column.dat"
    write_table(path, synthetic_rows(specs))
    assert column.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "converted = 1" in printed
    assert "code_error_lsb = " in printed


def test_truncated_table_fails(tmp_path):
    specs = [(1.55, 1.60, 16, 25, False), (1.34, 1.60, 16, 130, False), (1.14, 1.60, 16, 230, False)]
    table = synthetic_rows(specs)
    path = tmp_path / "column.dat"
    write_table(path, table, keep=len(table["time"]) // 2)
    assert column.main([str(path)]) != 0


def test_missing_table_fails(tmp_path):
    assert column.main([str(tmp_path / "none.dat")]) != 0


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "column.dat"
    path.write_text("time col\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(WaveformError):
        column.read_table(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "column.dat"
    path.write_text("time col\n0 1\n1e-9 1\n2e-9 1\n")
    assert column.main([str(path)]) != 0


def drooping_rows(specs, rate, lsb=2e-3, step=STEP):
    """A table whose column droops at rate (V/s) through both ramps, for rows of
    (signal_v, reset_count, signal_count, code_slip). The comparator is taken as ideal and
    decides at each step's evaluation, ramp above column relative to the clamp's release.
    The ramp-side start and the reset level are chosen so that both ramps cross with
    exactly half an LSB of overdrive, which takes quantization out of the ideal code."""
    row_steps, time, table = idle_table(len(specs), step)

    for number, (signal_v, reset_count, signal_count, slip) in enumerate(specs):
        base = (5 + number * row_steps) * step
        clamp_open = base + 40 * step
        reset_start = clamp_open + 2 * step
        pixel_reset = reset_start + 34 * step
        signal_start = reset_start + 40 * step
        signal_stop = signal_start + 288 * step

        def ramp_at(instant, start):
            return (instant - start) / step * lsb

        def signal_level(instant):
            return signal_v - rate * (instant - clamp_open)

        reset_crossing = reset_start + (reset_count + 0.75) * step
        signal_crossing = signal_start + (signal_count + 0.75) * step
        prerun = ramp_at(reset_crossing, reset_start) - 0.5 * lsb - (signal_level(reset_crossing) - signal_v)
        reset_at_crossing = signal_v + ramp_at(signal_crossing, signal_start) - prerun - 0.5 * lsb
        reset_v = reset_at_crossing + rate * (signal_crossing - pixel_reset)

        table["clamp_in"][(time >= clamp_open) & (time < signal_stop)] = 0
        before = (time >= base) & (time < clamp_open)
        table["col"][before] = signal_v
        held = (time >= clamp_open) & (time < pixel_reset)
        table["col"][held] = signal_level(time[held])
        after = (time >= pixel_reset) & (time < signal_stop)
        table["col"][after] = reset_v - rate * (time[after] - pixel_reset)

        for start, steps in ((reset_start, 32), (signal_start, 288)):
            inside = (time >= start) & (time < start + steps * step)
            table["cmp_en_in"][inside] = 1
            table["ramp"][inside] = ramp_at(time[inside], start)
            evaluations = start + (np.arange(steps) + 0.75) * step
            column_side = np.interp(evaluations, time, table["col"]) - signal_v
            above = ramp_at(evaluations, start) - prerun > column_side
            for count in np.nonzero(above)[0]:
                decided = (time >= start + (count + 0.5) * step) & (time < start + (count + 1.5) * step)
                table["decision"][decided] = 1
            found = np.nonzero(above)[0]
            assert found.size and found[0] == (reset_count if steps == 32 else signal_count)

        valid = (time >= signal_stop) & (time < signal_stop + step)
        table["valid"][valid] = 1
        later = time >= signal_stop
        code = signal_count - reset_count + slip
        for bit in range(8):
            table[f"code{bit}"][later] = float((code >> bit) & 1)
    return table


def test_drooping_column_gives_no_error():
    rate = 250.0                   # V/s, the photodiode's leakage at 70 C
    specs = [(1.55, 16, 41, 0), (1.34, 15, 146, 0), (1.14, 17, 248, 0)]
    table = drooping_rows(specs, rate)
    rows = column.measure_rows(table)
    result = column.figures(rows, 3)

    assert [row.code for row in rows] == [25, 131, 231]
    assert [row.reset_count for row in rows] == [16, 15, 17]
    assert result["code_error_lsb"] < 0.01
    for row in rows:
        assert row.signal_droop_v / row.signal_droop_s == pytest.approx(250.0, rel=0.01)
        assert row.reset_droop_v / row.reset_droop_s == pytest.approx(250.0, rel=0.01)
    assert result["droop_signal_mv_1"] == pytest.approx(250.0 * (2 + 16.75) * STEP * 1e3, rel=0.02)
    assert result["droop_signal_mv_2"] == pytest.approx(250.0 * (2 + 15.75) * STEP * 1e3, rel=0.02)
    assert result["droop_signal_mv_3"] == pytest.approx(250.0 * (2 + 17.75) * STEP * 1e3, rel=0.02)
    assert result["droop_reset_mv_3"] == pytest.approx(250.0 * 248.75 * STEP * 1e3, rel=0.02)
    assert result["droop_mv_ms"] == pytest.approx(250.0, rel=0.01)

    # the column at the clamp's release and at the signal ramp's start, as the ideal once took it
    time = table["time"]
    clamp_opens = column.edges(time, table["clamp_in"], 0.5, rising=False)
    windows = column._ramp_windows(time, table["cmp_en_in"])
    for row, opens, signal_window in zip(rows, clamp_opens, windows[1::2]):
        old_ideal = (np.interp(signal_window[0], time, table["col"]) - np.interp(opens, time, table["col"])) / row.lsb_v
        assert abs(row.code - old_ideal) > 1.0


def test_droop_does_not_change_a_flat_column():
    specs = [(1.55, 16, 41, 0), (1.34, 15, 146, 0), (1.14, 17, 248, 0)]
    result = column.figures(column.measure_rows(drooping_rows(specs, 0.0)), 3)
    assert result["code_error_lsb"] < 0.01
    for number in (1, 2, 3):
        assert abs(result[f"droop_signal_mv_{number}"]) < 1e-6 and abs(result[f"droop_reset_mv_{number}"]) < 1e-6


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_drooping_row_in_both_orders(order):
    base = [(1.55, 16, 41, 0), (1.34, 15, 146, 2), (1.14, 17, 248, -1)]
    specs = [base[index] for index in order]
    result = column.figures(column.measure_rows(drooping_rows(specs, 250.0)), 3)
    assert result["code_error_lsb"] == pytest.approx(2.0, abs=0.01)
