"""Comparator resolution: evaluating clock edge to a correct decision at q."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, evaluations, read_table

VECTORS = ["clock", "q", "qb", "expect"]
DRIVE = "resolution_drive.txt"
DRIVE_COLUMNS = ["time_s", "target_v", "idle_v", "timed_v"]
OVERDRIVE = 2e-3          # V, the row's overdrive at the coupling network's inputs
DRIVE_TOLERANCE = 50e-6   # V, allowed between the overdrive wanted and the one reached
EDGE_MARGIN = 5e-9        # s, clock buffer delay between the source and the comparator's pin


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


@dataclass
class DrivePoint:
    time: float
    target: float
    idle: float
    timed: float


def read_drive(path):
    """The deck's record of col - ramp since the clamp opened, at each evaluating edge and
    window end: wanted, reached with the comparator idle, and in the timed run."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read drive record {path}: {error}") from error
    if not lines or [name.lower() for name in lines[0]] != DRIVE_COLUMNS:
        raise WaveformError(f"{path}: the header is not {' '.join(DRIVE_COLUMNS)}")
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(DRIVE_COLUMNS):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(DRIVE_COLUMNS)}")
        try:
            points.append(DrivePoint(*(float(field) for field in fields)))
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if not points:
        raise WaveformError(f"{path}: no drive points")
    return points


def check_drive(found, points):
    """The drive points inside each timed window. Every one must want the row's overdrive
    with the window's sign and must have reached it with the comparator idle."""
    result = []
    for decision in found:
        inside = [point for point in points
                  if decision.start - EDGE_MARGIN <= point.time <= decision.end + EDGE_MARGIN]
        if not inside:
            raise WaveformError(f"no drive point in the evaluation at {decision.start * 1e6:.3f} us")
        for point in inside:
            wanted = decision.direction * OVERDRIVE
            if abs(point.target - wanted) > 1e-9:
                raise WaveformError(f"the drive at {point.time * 1e6:.3f} us wants {point.target * 1e3:+.3f} mV, "
                                    f"not {wanted * 1e3:+.3f} mV")
            if abs(point.idle - point.target) > DRIVE_TOLERANCE:
                raise WaveformError(f"the drive at {point.time * 1e6:.3f} us reached {point.idle * 1e3:+.4f} mV "
                                    f"against {point.target * 1e3:+.3f} mV")
        result += inside
    return result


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
    parser.add_argument("--drive", help=f"drive record (default: {DRIVE} beside the table)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "resolution.dat")
    drive = args.drive or os.path.join(os.path.dirname(path), DRIVE)
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")

    try:
        if vdd is None:
            raise WaveformError("no comparator rail: give --vdd or set SIGNOFF_VDD")
        found = decisions(read_table(path, required=["time"] + VECTORS), float(vdd))
        points = check_drive(found, read_drive(drive))
    except (WaveformError, ValueError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

    for point in points:
        print(f"# drive at {point.time * 1e6:.3f} us: {point.idle * 1e3:+.4f} mV idle, "
              f"{point.timed * 1e3:+.4f} mV in the timed run")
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
