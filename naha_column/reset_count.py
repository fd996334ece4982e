"""Reset count of the first row of the reset-count bench, and whether it clips."""

import argparse
import os
import sys

import numpy as np

from naha_column.column import LOGIC_THRESHOLD, RESET_STEPS, _decisions, _ramp_windows
from naha_column.waveform import WaveformError, edges, read_table

VECTORS = ["clk", "cmp_en_in", "decision"]


def reset_count(table):
    """(count, clipped) of the first reset ramp in the table.

    The count is the first counted step decided ramp above column, or the ramp's full
    length without a crossing. It clips at either end: a crossing at count 0, or none."""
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

    crossed = np.nonzero(_decisions(time, table["decision"], start, step, RESET_STEPS))[0]
    if not crossed.size:
        return RESET_STEPS - 1, True
    count = int(crossed[0])
    return count, count == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: reset_count.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "reset_count.dat")

    try:
        count, clipped = reset_count(read_table(path, required=["time"] + VECTORS))
    except WaveformError as error:
        print(f"reset_count: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"clipped = {int(clipped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
