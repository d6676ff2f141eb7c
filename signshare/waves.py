"""Waveform files written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: waveform file is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: no samples")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: first line must name the columns, starting with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(v) for v in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time goes backwards")
    waves = {name.lower(): data[:, column] for column, name in enumerate(names)}
    for name in required:
        if name.lower() not in waves:
            raise WaveError(f"{path}: no column {name}")
    return waves


def pulses(time, signal, threshold):
    """Start and end times of each interval where signal is above threshold."""
    high = signal > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts, ends = [], []
    for index in edges:
        # linear crossing between the two samples
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        (starts if not high[index] else ends).append(crossing)
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, signal))


def window_mean(time, signal, start, end):
    """Time-weighted mean of signal over [start, end]."""
    if not end > start:
        raise WaveError("empty averaging window")
    grid = np.linspace(start, end, 401)
    values = np.interp(grid, time, signal)
    return float(np.mean(values))
