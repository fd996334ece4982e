"""Comparator resolution: evaluating clock edge to a correct decision at q."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, evaluations, read_table

VECTORS = ["clock", "q", "qb", "expect"]


@dataclass
class Decision:
    start: float          # evaluating (falling) clock edge
    end: float            # next rising clock edge
    direction: int        # +1 q must rise, -1 q must fall
    delay: float | None   # None when q did not reach the expected level in the window
    reason: str = ""


def decisions(table, vdd):
    """Every timed evaluation window of the table, with the delay of q and qb in it.

    The decision counts from the moment both outputs are on their correct sides and
    stay there to the end of the window: the set-reset latch passes through q = qb = 1
    while x and y dip together."""
    time, q, qb, expect = (table[name] for name in ["time", "q", "qb", "expect"])
    threshold = 0.5 * vdd
    result = []
    for start, end in evaluations(time, table["clock"]):
        direction = int(np.sign(np.interp(start, time, expect)))
        if direction == 0:
            continue
        if end is None:
            raise WaveformError(f"the table ends inside the evaluation at {start * 1e6:.3f} us")

        inside = (time >= start) & (time <= end)
        correct = ((q - threshold) * direction > 0) & ((qb - threshold) * direction < 0)
        window = np.nonzero(inside)[0]
        if len(window) < 2:
            raise WaveformError(f"no samples in the evaluation at {start * 1e6:.3f} us")
        if correct[window[0]]:
            result.append(Decision(start, end, direction, None, "outputs already at the expected levels"))
            continue
        if not correct[window[-1]]:
            result.append(Decision(start, end, direction, None, "wrong or missing decision"))
            continue

        # last entry into the correct state, interpolated on the output that got there last
        wrong = window[~correct[window]]
        after = wrong[-1]
        crossings = [
            crossing(time[after:after + 2], signal[after:after + 2], threshold)
            for signal in (q, qb)
        ]
        moment = max(value for value in crossings if value is not None)
        result.append(Decision(start, end, direction, moment - start))
    if not result:
        raise WaveformError("no timed evaluation in the table")
    return result


def crossing(time, signal, threshold):
    """Time at which a two-sample segment crosses threshold, or None."""
    if (signal[0] - threshold) * (signal[1] - threshold) > 0:
        return None
    if signal[1] == signal[0]:
        return time[1]
    return time[0] + (threshold - signal[0]) * (time[1] - time[0]) / (signal[1] - signal[0])


def resolution_ns(found):
    """Worst delay of the windows in ns. A window without a correct decision reads as
    one whole clock period, which no limit below the period can pass."""
    worst = 0.0
    for decision in found:
        if decision.delay is None:
            period = 2 * (decision.end - decision.start)
            worst = max(worst, period)
        else:
            worst = max(worst, decision.delay)
    return worst * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: resolution.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="comparator rail (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "resolution.dat")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")

    try:
        if vdd is None:
            raise WaveformError("no comparator rail: give --vdd or set SIGNOFF_VDD")
        found = decisions(read_table(path, required=["time"] + VECTORS), float(vdd))
    except (WaveformError, ValueError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

    for decision in found:
        sign = "rise" if decision.direction > 0 else "fall"
        if decision.delay is None:
            print(f"# {decision.start * 1e6:.3f} us, q {sign}: {decision.reason}")
        else:
            print(f"# {decision.start * 1e6:.3f} us, q {sign}: {decision.delay * 1e9:.2f} ns")
    print(f"resolution_ns = {resolution_ns(found):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
