"""Reading ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import numpy as np


class WaveformError(ValueError):
    """A waveform table that is missing, truncated or not what the bench wrote."""


def read_table(path, required=()):
    """Return a dict of numpy arrays keyed by the vector names of the header line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read waveform table {path}: {error}") from error

    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")

    time = table[names[0]]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: the first column is not a rising time axis")
    return table


def edges(time, signal, threshold, rising=True):
    """Times at which signal crosses threshold, by linear interpolation."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def evaluations(time, clock):
    """(falling clock edge, next rising edge or None) for every low half of the clock,
    where the comparator evaluates. Thresholds sit midway between the clock's levels."""
    if clock.max() - clock.min() < 0.5:
        raise WaveformError("the clock does not toggle")
    threshold = 0.5 * (clock.max() + clock.min())
    falls = edges(time, clock, threshold, rising=False)
    rises = edges(time, clock, threshold, rising=True)
    result = []
    for start in falls:
        later = rises[rises > start]
        result.append((start, later[0] if len(later) else None))
    return result


def value_at(time, signal, at):
    """signal interpolated at the times given; outside the table is an error."""
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise WaveformError(f"time {at.min():.4g} to {at.max():.4g} s lies outside the table")
    return np.interp(at, time, signal)
