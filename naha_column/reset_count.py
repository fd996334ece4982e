"""Reset count of the first row of the reset-count bench, and whether it clips."""

import argparse
import os
import sys

import numpy as np

from naha_column.column import LOGIC_THRESHOLD, RESET_STEPS, _decisions, _ramp_windows
from naha_column.waveform import WaveformError, edges, read_table, value_at

VECTORS = ["clk", "cmp_en_in", "decision", "inp", "inn"]


def _reset_ramp(table):
    """Start, stop and clock step of the first reset ramp in the table."""
    time = table["time"]
    clock_rises = edges(time, table["clk"], LOGIC_THRESHOLD, rising=True)
    if clock_rises.size < 2:
        raise WaveformError("no clock in the table")
    step = float(np.median(np.diff(clock_rises)))

    windows = _ramp_windows(time, table["cmp_en_in"])
    if not windows:
        raise WaveformError("no reset ramp in the table")
    start, stop = windows[0]
    steps = (stop - start) / step
    if abs(steps - RESET_STEPS) > 0.5:
        raise WaveformError(f"the first ramp lasts {steps:.1f} steps, a reset ramp {RESET_STEPS}")
    if time[-1] < stop + step:
        raise WaveformError("the table ends inside the reset ramp")
    return start, stop, step


def reset_count(table):
    """(count, clipped) of the first reset ramp in the table.

    The count is the first counted step decided ramp above column, or the ramp's full
    length without a crossing. It clips at either end: a crossing at count 0, or none."""
    time = table["time"]
    start, _, step = _reset_ramp(table)
    crossed = np.nonzero(_decisions(time, table["decision"], start, step, RESET_STEPS))[0]
    if not crossed.size:
        return RESET_STEPS - 1, True
    count = int(crossed[0])
    return count, count == 0


def window_mv(table):
    """inn - inp in mV before the evaluations of the reset ramp's first and last counted steps.

    Each is read just before the clock falls, while the comparator is idle, so a column whose
    raw offset lies between the two is counted inside the window."""
    start, _, step = _reset_ramp(table)
    instants = start + (np.array([0, RESET_STEPS - 1]) + 0.45) * step
    difference = table["inn"] - table["inp"]
    first, last = value_at(table["time"], difference, instants) * 1e3
    return float(first), float(last)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: reset_count.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "reset_count.dat")

    try:
        table = read_table(path, required=["time"] + VECTORS)
        count, clipped = reset_count(table)
        first, last = window_mv(table)
    except WaveformError as error:
        print(f"reset_count: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"clipped = {int(clipped)}")
    print(f"first_mv = {first:.3f}")
    print(f"last_mv = {last:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
