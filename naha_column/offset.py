"""Comparator offset at two common modes from the trials of the offset bench's search."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError

# A noiseless transient decides every input difference the same way each time, so
# decisions of both kinds over the same differences show a time step too coarse for the
# floating inputs or an undecided comparator. Three search steps (0.3 mV, 0.15 LSB) is the
# widest such band that is still taken as a trip point.
BAND_STEPS = 3

BRACKET, HALVING, LADDER, KICKBACK = range(4)
COLUMNS = ["cm_v", "kind", "delta_v", "difference_v", "decision", "split_v"]


@dataclass
class Trial:
    common_mode: float    # vrst, V
    kind: int
    difference: float     # inn - inp at the evaluating edge, V
    above: bool           # the ramp side was decided above the column side
    split: float          # largest difference of x and y in the evaluation, V


@dataclass
class Search:
    common_mode: float
    trip: float           # inn - inp at which the decisions change, V
    resolution: float     # closest differences decided both ways, V
    band: float           # width over which both decisions occur, V
    trials: int


def read_trials(path):
    """(search step, comparator rail, trials) from the file the bench writes."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines()
                     if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise WaveformError(f"cannot read the trial file {path}: {error}") from error

    if not lines or [name.lower() for name in lines[0]] != COLUMNS:
        raise WaveformError(f"{path}: the first line is not the trial header")
    if not lines or lines[-1] != ["end"]:
        raise WaveformError(f"{path}: the file ends before the search does")

    settings = {}
    trials = []
    for number, fields in enumerate(lines[1:-1], start=2):
        try:
            if len(fields) == 2:
                settings[fields[0]] = float(fields[1])
            elif len(fields) == len(COLUMNS):
                common, kind, _, difference, decision, split = (float(field) for field in fields)
                if kind not in (BRACKET, HALVING, LADDER, KICKBACK) or decision not in (0, 1):
                    raise ValueError("kind or decision out of range")
                trials.append(Trial(common, int(kind), difference, decision == 1, split))
            else:
                raise ValueError(f"{len(fields)} fields")
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error

    for name in ["step_v", "vdd_v"]:
        if not settings.get(name, 0) > 0:
            raise WaveformError(f"{path}: no {name} line")
    return settings["step_v"], settings["vdd_v"], trials


def search(trials, step, rail):
    """Trip point of the trials at one common mode."""
    common_mode = trials[0].common_mode
    where = f"at {common_mode:.3f} V"
    trials = [trial for trial in trials if trial.kind != KICKBACK]

    undecided = [trial for trial in trials if trial.split < 0.5 * rail]
    if undecided:
        raise WaveformError(f"no decision {where}: x and y split by {undecided[0].split * 1e3:.0f} mV "
                            f"at {undecided[0].difference * 1e3:.2f} mV")

    brackets = [trial for trial in trials if trial.kind == BRACKET]
    if len(brackets) != 2:
        raise WaveformError(f"{len(brackets)} bracket trials {where}, the search runs two")
    low, high = sorted(brackets, key=lambda trial: trial.difference)
    if low.above and not high.above:
        raise WaveformError(f"the comparator decides the wrong way round {where}")
    if low.above == high.above:
        raise WaveformError(f"the decisions never change {where} between "
                            f"{low.difference * 1e3:.1f} and {high.difference * 1e3:.1f} mV")

    above = np.array([trial.difference for trial in trials if trial.above])
    below = np.array([trial.difference for trial in trials if not trial.above])
    lowest_above, highest_below = above.min(), below.max()
    band = max(0.0, highest_below - lowest_above)
    if band > BAND_STEPS * step * (1 + 1e-6):
        raise WaveformError(f"decisions are mixed over {band * 1e3:.2f} mV {where}, wider than "
                            f"{BAND_STEPS} search steps ({BAND_STEPS * step * 1e3:.2f} mV)")
    resolution = lowest_above - highest_below
    if resolution > 2 * step:
        raise WaveformError(f"the search {where} ends with {resolution * 1e3:.2f} mV between "
                            f"opposite decisions, more than two steps")
    return Search(common_mode, 0.5 * (lowest_above + highest_below), resolution, band, len(trials))


def groups(trials):
    """Trials of each common mode that ran a search, in the order the bench ran them."""
    found = {}
    for trial in trials:
        if trial.kind != KICKBACK:
            found.setdefault(trial.common_mode, []).append(trial)
    return list(found.values())


def searches(step, rail, trials):
    """One search for each common mode."""
    found = groups(trials)
    if not found:
        raise WaveformError("no search trial in the file")
    return [search(group, step, rail) for group in found]


def figures(found):
    """raw_mv at the lower common mode, change_mv from the lower to the higher."""
    if len(found) != 2:
        raise WaveformError(f"{len(found)} searches in the file, the bench runs two")
    low, high = sorted(found, key=lambda result: result.common_mode)
    if high.common_mode - low.common_mode < 0.1:
        raise WaveformError("both searches ran at the same common mode")
    return {
        "raw_mv": low.trip * 1e3,
        "change_mv": (high.trip - low.trip) * 1e3,
        "offset_high_mv": high.trip * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trials", nargs="?", help="trial file (default: offset_trials.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.trials or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset_trials.txt")

    try:
        step, rail, trials = read_trials(path)
    except WaveformError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    # A kickback run holds kick pairs alone, and its figures come from the deck.
    if trials and all(trial.kind == KICKBACK for trial in trials):
        print(f"# {len(trials)} kickback trials, no search")
        return 0

    # Every search is reported, so that a run whose other search fails still shows it.
    found = []
    failed = False
    for group in groups(trials):
        try:
            item = search(group, step, rail)
        except WaveformError as error:
            print(f"offset: {error}", file=sys.stderr)
            failed = True
            continue
        found.append(item)
        print(f"# {item.common_mode:.3f} V: trip {item.trip * 1e3:.2f} mV, resolution "
              f"{item.resolution * 1e3:.3f} mV, mixed over {item.band * 1e3:.2f} mV, {item.trials} trials")
    if failed:
        return 1

    try:
        result = figures(found)
    except WaveformError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
