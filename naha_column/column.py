"""Codes, ideal codes and conversion error of the column bench."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from naha_column.waveform import WaveformError, edges, read_table, value_at

RESET_STEPS = 32
SIGNAL_STEPS = 288
LOGIC_THRESHOLD = 0.5          # the bench's bridges drive 0 V and 1 V
VECTORS = ["clk", "col", "ramp", "clamp_in", "cmp_en_in", "decision", "valid", "over"] + [
    f"code{bit}" for bit in range(8)
]


@dataclass
class Row:
    signal_v: float            # column line at the reset ramp's crossing
    reset_v: float             # column line at the signal ramp's crossing
    lsb_v: float               # ramp rise a step over the signal ramp
    reset_count: int
    code: int
    over: bool
    signal_droop_v: float = 0.0    # fall of the column from the clamp's release to the reset ramp's crossing
    signal_droop_s: float = 0.0
    reset_droop_v: float = 0.0     # fall from the signal ramp's start to its crossing
    reset_droop_s: float = 0.0

    @property
    def ideal(self):
        return (self.reset_v - self.signal_v) / self.lsb_v

    @property
    def error_lsb(self):
        return abs(self.code - self.ideal)


def _ramp_windows(time, enable):
    """Pairs of (start, stop) times of every cmp_en pulse."""
    starts = edges(time, enable, LOGIC_THRESHOLD, rising=True)
    stops = edges(time, enable, LOGIC_THRESHOLD, rising=False)
    windows = []
    for start in starts:
        later = stops[stops > start]
        if later.size:
            windows.append((start, later[0]))
    return windows


def _decisions(time, decision, start, step, count):
    """Decision for counts 0..count-1, sampled just after the edge that ends each step."""
    sample_times = start + (np.arange(count) + 1) * step + 0.1 * step
    return value_at(time, decision, sample_times) > LOGIC_THRESHOLD


def _crossing(time, decision, start, step, count):
    """Count of the first step whose decision says ramp above column (the last step if none does),
    and the instant of that step's evaluation, in the low half of its clock."""
    crossed = np.nonzero(_decisions(time, decision, start, step, count))[0]
    found = int(crossed[0]) if crossed.size else count - 1
    return found, start + (found + 0.75) * step


def measure_rows(table):
    """Every complete row (reset ramp, signal ramp, code) found in the table."""
    time = table["time"]
    windows = _ramp_windows(time, table["cmp_en_in"])
    clamp_opens = edges(time, table["clamp_in"], LOGIC_THRESHOLD, rising=False)
    valid_rises = edges(time, table["valid"], LOGIC_THRESHOLD, rising=True)
    clock_rises = edges(time, table["clk"], LOGIC_THRESHOLD, rising=True)
    if clock_rises.size < 2:
        raise WaveformError("no clock in the table")
    step = float(np.median(np.diff(clock_rises)))

    rows = []
    index = 0
    while index + 1 < len(windows):
        reset_window, signal_window = windows[index], windows[index + 1]
        reset_steps = (reset_window[1] - reset_window[0]) / step
        signal_steps = (signal_window[1] - signal_window[0]) / step
        if abs(reset_steps - RESET_STEPS) > 0.5 or abs(signal_steps - SIGNAL_STEPS) > 0.5:
            raise WaveformError(
                f"ramps of {reset_steps:.1f} and {signal_steps:.1f} steps at {reset_window[0]:.4g} s"
            )
        reset_step = signal_step = step

        opens = clamp_opens[clamp_opens < reset_window[0]]
        valids = valid_rises[valid_rises > signal_window[1] - signal_step]
        if not opens.size or not valids.size:
            raise WaveformError("a row has no clamp opening before it or no valid after it")
        code_time = valids[0] + 0.5 * signal_step

        inside = (time > signal_window[0] + signal_step) & (time < signal_window[1] - signal_step)
        if np.count_nonzero(inside) < 10:
            raise WaveformError("too few samples of the ramp inside a signal ramp")
        slope = np.polyfit(time[inside], table["ramp"][inside], 1)[0]

        # Each level is read where its ramp crossed, since the converter compares exactly those.
        reset_count, reset_crossing = _crossing(time, table["decision"], reset_window[0], reset_step, RESET_STEPS)
        _, signal_crossing = _crossing(time, table["decision"], signal_window[0], signal_step, SIGNAL_STEPS)
        column_at = lambda instant: float(value_at(time, table["col"], instant)[0])

        bits = [value_at(time, table[f"code{bit}"], code_time)[0] > LOGIC_THRESHOLD for bit in range(8)]
        rows.append(Row(
            signal_v=column_at(reset_crossing),
            reset_v=column_at(signal_crossing),
            lsb_v=float(slope * signal_step),
            reset_count=reset_count,
            code=sum(int(bit) << position for position, bit in enumerate(bits)),
            over=bool(value_at(time, table["over"], code_time)[0] > LOGIC_THRESHOLD),
            signal_droop_v=column_at(opens[-1]) - column_at(reset_crossing),
            signal_droop_s=reset_crossing - opens[-1],
            reset_droop_v=column_at(signal_window[0]) - column_at(signal_crossing),
            reset_droop_s=signal_crossing - signal_window[0],
        ))
        index += 2

    if windows and (windows[-1][1] >= time[-1] or len(windows) % 2):
        raise WaveformError("the table ends inside a row")
    return rows


def converted(rows, expected):
    """1 when every row gave an unclipped reset count and code, and codes rise with light."""
    if len(rows) != expected:
        return False

    for row in rows:
        if row.over or not 0 < row.reset_count < RESET_STEPS - 1 or not 0 < row.code < 255:
            return False
    return all(later.code > earlier.code for earlier, later in zip(rows, rows[1:]))


def figures(rows, expected):
    if len(rows) != expected:
        raise WaveformError(f"{len(rows)} complete rows in the table, the bench runs {expected}")
    worst = max(rows, key=lambda row: row.error_lsb)
    result = {
        "converted": int(converted(rows, expected)),
        "code_error_lsb": worst.error_lsb,
        "lsb_mv": 1e3 * float(np.mean([row.lsb_v for row in rows])),
    }
    for number, row in enumerate(rows, start=1):
        result[f"code_{number}"] = row.code
        result[f"ideal_{number}"] = row.ideal
        result[f"reset_count_{number}"] = row.reset_count
        result[f"droop_signal_mv_{number}"] = 1e3 * row.signal_droop_v
        result[f"droop_reset_mv_{number}"] = 1e3 * row.reset_droop_v

    # fastest droop of any ramp, with its sign
    rates = [row.signal_droop_v / row.signal_droop_s for row in rows]
    rates += [row.reset_droop_v / row.reset_droop_s for row in rows]
    result["droop_mv_ms"] = max(rates, key=abs)      # V/s is mV/ms
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: column.dat in $SIGNOFF_DIR)")
    parser.add_argument("--rows", type=int, default=3, help="conversions the bench runs")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "column.dat")

    try:
        rows = measure_rows(read_table(path, required=["time"] + VECTORS))
        result = figures(rows, args.rows)
    except WaveformError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
