"""Comparator input-referred noise from the decisions of the S-curve bench."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, read_table

SETTINGS = ["period_s", "read_s", "hold", "levels", "rail_v", "half_density_v2hz",
            "source_sigma_v", "noise_step_s", "cm_v"]


@dataclass
class Curve:
    differences: np.ndarray    # inp - inn of each level, V
    highs: np.ndarray          # decisions with q high at each level
    trials: int                # decisions at each level


@dataclass
class Fit:
    offset: float              # difference at which q is high half the time, V
    sigma: float               # input-referred noise, differential, V rms


def read_settings(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read the settings file {path}: {error}") from error
    settings = {}
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, a name and a value expected")
        try:
            settings[fields[0]] = float(fields[1])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    return settings


def decisions(table, settings):
    """Curve of the noisy pass: the share of q high at each input level."""
    period, read = settings["period_s"], settings["read_s"]
    hold, levels = int(settings["hold"]), int(settings["levels"])
    rail = settings["rail_v"]
    time = table["time"]
    count = hold * levels
    # timed decisions fall in odd periods, each after a preset low one
    reads = (2 * np.arange(count) + 1) * period + read
    if time[-1] < reads[-1] - 1e-12:
        raise WaveformError(f"the table ends at {time[-1] * 1e6:.2f} us, before the last of "
                            f"{count} decisions at {reads[-1] * 1e6:.2f} us")

    q = np.interp(reads, time, table["q"])
    qb = np.interp(reads, time, table["qb"])
    settled = (np.abs(q - qb) > 0.5 * rail)
    if not settled.all():
        first = int(np.argmin(settled))
        raise WaveformError(f"q and qb do not differ by half the rail at decision {first} "
                            f"({q[first]:.3f} and {qb[first]:.3f} V)")
    difference = np.interp(reads, time, table["setp"] - table["setn"])

    high = (q > qb).reshape(levels, hold)
    difference = difference.reshape(levels, hold)
    if np.ptp(difference, axis=1).max() > 1e-6:
        raise WaveformError("the input difference moves within a level")
    return Curve(difference[:, 0], high.sum(axis=1), hold)


_ERFC = np.vectorize(math.erfc)


def log_normal_cdf(z):
    return np.log(np.maximum(0.5 * _ERFC(-z / math.sqrt(2)), 1e-300))


def fit(curve):
    """Offset and noise of a cumulative Gaussian through the decisions, by maximum likelihood
    on a grid that is refined three times about its best point."""
    share = curve.highs / curve.trials
    if share.min() > 0.5 or share.max() < 0.5:
        raise WaveformError(f"the decisions never cross one half: shares {share.min():.2f} "
                            f"to {share.max():.2f}")
    if np.any(np.diff(curve.differences) <= 0):
        raise WaveformError("the input levels do not rise")
    spacing = np.diff(curve.differences).mean()

    def cost(offset, sigma):
        z = (curve.differences - offset) / sigma
        return -np.sum(curve.highs * log_normal_cdf(z) + (curve.trials - curve.highs) * log_normal_cdf(-z))

    span = curve.differences[-1] - curve.differences[0]
    offset_range = (curve.differences[0], curve.differences[-1])
    log_range = (math.log(spacing / 20), math.log(span))
    for _ in range(4):
        offsets = np.linspace(*offset_range, 41)
        logs = np.linspace(*log_range, 41)
        costs = np.array([[cost(offset, math.exp(log)) for log in logs] for offset in offsets])
        row, column = np.unravel_index(np.argmin(costs), costs.shape)
        offset_step, log_step = offsets[1] - offsets[0], logs[1] - logs[0]
        offset_range = (offsets[row] - 2 * offset_step, offsets[row] + 2 * offset_step)
        log_range = (logs[column] - 2 * log_step, logs[column] + 2 * log_step)
    offset, sigma = float(offsets[row]), math.exp(logs[column])

    if not curve.differences[0] < offset < curve.differences[-1]:
        raise WaveformError(f"the fitted trip point {offset * 1e3:.2f} mV lies outside the levels")
    if sigma > span / 2:
        raise WaveformError(f"the fitted noise {sigma * 1e3:.2f} mV is wider than half the "
                            f"levels' span ({span * 1e3:.2f} mV)")
    if sigma < spacing / 10:
        raise WaveformError(f"the fitted noise {sigma * 1e3:.3f} mV is below a tenth of the level "
                            "spacing, so the curve is a step and the noise is not resolved")
    return Fit(offset, sigma)


def window(sigma, half_density, source_step):
    """Integration window T that turns the density of both halves into sigma. A boxcar of
    length T passes density / (2 T) of each half, less the share ts / (3 T) that the
    sources lose by holding each value for ts."""
    discriminant = half_density ** 2 - 4 * sigma ** 2 * half_density * source_step / 3
    if discriminant < 0:
        raise WaveformError(f"the noise {sigma * 1e3:.3f} mV needs a window shorter than the "
                            f"sources' step of {source_step * 1e9:.2f} ns")
    return (half_density + math.sqrt(discriminant)) / (2 * sigma ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")

    try:
        settings = read_settings(os.path.join(folder, "scurve_settings.txt"))
        table = read_table(os.path.join(folder, "scurve.dat"), ["q", "qb", "setp", "setn"])
        curve = decisions(table, settings)
        result = fit(curve)
        window_s = window(result.sigma, settings["half_density_v2hz"], settings["noise_step_s"])
    except WaveformError as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1

    for difference, highs in zip(curve.differences, curve.highs):
        print(f"# {difference * 1e3:+.3f} mV: {highs} of {curve.trials} high")
    with open(os.path.join(folder, "scurve_points.txt"), "w") as handle:
        handle.write(f"# cm_v {settings['cm_v']:g} trials {curve.trials}\n")
        handle.write(f"# offset_v {result.offset:.6g} sigma_v {result.sigma:.6g}\n")
        for difference, highs in zip(curve.differences, curve.highs):
            handle.write(f"{difference:.6g} {highs}\n")

    print(f"sigma_mv = {result.sigma * 1e3:.4g}")
    print(f"offset_mv = {result.offset * 1e3:.4g}")
    print(f"window_ns = {window_s * 1e9:.4g}")
    print(f"bandwidth_mhz = {0.5 / window_s / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
