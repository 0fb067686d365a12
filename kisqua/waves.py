"""Waveform files written by ngspice and edge times read from them."""

import math

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that cannot be measured."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array; the first column is the scale.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise WaveError(f"{path}: no vector names in the first line")
    if not rows:
        raise WaveError(f"{path}: no samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a sample is not a finite number")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveError(f"{path}: the scale goes backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(waves, name):
    """One vector of a read file, by name."""
    try:
        return waves[name]
    except KeyError:
        raise WaveError(f"no vector {name}; the file has {', '.join(waves)}") from None


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, found by linear interpolation.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    above = value >= 0
    step = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        step = step[above[step + 1]]
    elif edge == "fall":
        step = step[~above[step + 1]]
    before, after = value[step], value[step + 1]
    share = before / (before - after)
    return time[step] + share * (time[step + 1] - time[step])


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise WaveError(f"only {edges.size} rising crossings of {level} in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def print_figure(name, value, digits=6):
    """Print one figure in the form that the sign-off reads; refuses a value that is not finite."""
    value = float(value)
    if not math.isfinite(value):
        raise WaveError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.{digits}g}")
