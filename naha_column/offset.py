"""Comparator offset from slow sweeps of the ramp-side input at two common modes."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, evaluations, read_table

VECTORS = ["clock", "q", "qb", "inp", "inn", "sweep"]


@dataclass
class Sweep:
    common_mode: float    # mean of inp over the sweep, V
    trip: float           # inn - inp at which the decisions change, V
    band: float           # width of the region of mixed decisions, V


def windows(table):
    """(inn - inp at the evaluating edge, decision, sweep marker, inp) for every
    evaluation. The decision is 1 when q ends the window above qb, that is inp above inn."""
    time, q, qb = (table[name] for name in ["time", "q", "qb"])
    result = []
    for start, rise in evaluations(time, table["clock"]):
        if rise is None:
            break
        # read the latch just before the sampling edge
        end = rise - 2e-9
        difference = np.interp(start, time, table["inn"]) - np.interp(start, time, table["inp"])
        decision = int(np.interp(end, time, q) > np.interp(end, time, qb))
        marker = np.interp(start, time, table["sweep"])
        result.append((difference, decision, marker, np.interp(start, time, table["inp"])))
    return result


def sweeps(table):
    """Every sweep of the table, split where the marker falls."""
    groups, current = [], []
    for difference, decision, marker, common in windows(table):
        if marker > 0.5:
            current.append((difference, decision, common))
        elif current:
            groups.append(current)
            current = []
    if current:
        raise WaveformError("the table ends inside a sweep")
    if not groups:
        raise WaveformError("no sweep in the table")
    return [trip(group) for group in groups]


def trip(group):
    differences = np.array([item[0] for item in group])
    decisions = np.array([item[1] for item in group])
    common_mode = float(np.mean([item[2] for item in group]))
    if np.any(np.diff(differences) <= 0):
        raise WaveformError(f"the sweep at {common_mode:.3f} V does not rise on the ramp side")
    if decisions[0] == 0 and decisions[-1] == 1:
        raise WaveformError(f"the sweep at {common_mode:.3f} V decides the wrong way round")
    if decisions[0] != 1 or decisions[-1] != 0:
        raise WaveformError(f"the sweep at {common_mode:.3f} V never crosses the trip point")
    last_above = np.nonzero(decisions == 1)[0][-1]
    first_below = np.nonzero(decisions == 0)[0][0]
    value = 0.5 * (differences[last_above] + differences[first_below])
    band = abs(differences[last_above] - differences[first_below])
    return Sweep(common_mode, value, band)


def figures(found):
    """raw_mv at the lower common mode, change_mv from the lower to the higher."""
    if len(found) != 2:
        raise WaveformError(f"{len(found)} sweeps in the table, the bench runs two")
    low, high = sorted(found, key=lambda sweep: sweep.common_mode)
    if high.common_mode - low.common_mode < 0.1:
        raise WaveformError("both sweeps ran at the same common mode")
    return {
        "raw_mv": low.trip * 1e3,
        "change_mv": (high.trip - low.trip) * 1e3,
        "offset_high_mv": high.trip * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: offset.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.dat")

    try:
        found = sweeps(read_table(path, required=["time"] + VECTORS))
        result = figures(found)
    except WaveformError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for sweep in found:
        print(f"# {sweep.common_mode:.3f} V: trip {sweep.trip * 1e3:.2f} mV, mixed over {sweep.band * 1e3:.2f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
