"""Waveforms written by ngspice's wrdata (with wr_singlescale and wr_vecnames set)."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that cannot be read."""


def read(path):
    """Return a dict of named columns; the first column is the time."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: holds {len(lines)} lines, not a header and data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields under a header of {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
    data = np.array(rows)
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def rising(time, value, level):
    """Times at which value crosses level going up, by linear interpolation."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    """Value at the given times, by linear interpolation."""
    return np.interp(at, time, value)
