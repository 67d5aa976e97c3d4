"""Waveform files written by ngspice and the edge times in them."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that cannot be measured."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name; the scale comes first.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: too short to hold a waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: the scale runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be arrays of equal length, at least two points")
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"unknown edge {edge!r}")
    before, after = value[:-1], value[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    mask = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.nonzero(mask)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(edges, skip=0):
    """Mean period of a list of edge times, after skipping the first edges."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 2:
        raise WaveError("fewer than two edges to measure a period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges, skip=0):
    """Mean frequency of a list of edge times."""
    return 1.0 / period(edges, skip)


def finite(value, name):
    """Return value if it is a finite number, else raise naming it."""
    if value is None or not math.isfinite(value):
        raise WaveError(f"{name} is not a finite number")
    return value
