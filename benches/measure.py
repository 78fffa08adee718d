# Waveform measurements

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = dict(zip(names, data.T))
    time = table[names[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table["time"] = time
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform has no column {name}") from None


def _window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def delivered(current):
    """Current that a source delivers, from its branch current, counting nothing while it takes current."""
    return np.clip(-np.asarray(current, dtype=float), 0.0, None)


def mean_over(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def extremes(time, values, start, stop):
    """Lowest and highest value over [start, stop], window ends included."""
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, values)
    samples = np.concatenate((ends, values[inside]))
    return float(samples.min()), float(samples.max())


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (direction +1) or falling (-1)."""
    if direction not in (1, -1):
        raise MeasureError("direction is +1 or -1")
    above = (np.asarray(values) - level) * direction > 0
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        before, after = values[index], values[index + 1]
        share = (level - before) / (after - before) if after != before else 0.0
        found.append(float(time[index] + share * (time[index + 1] - time[index])))
    return found


def first_crossing(time, values, level, direction, after=-math.inf):
    later = [when for when in crossings(time, values, level, direction) if when > after]
    return later[0] if later else None


def transition_times(time, values, low, high, start=-math.inf, stop=math.inf):
    """Durations of the rising and falling transitions between low and high that lie wholly in [start, stop]."""
    if not high > low:
        raise MeasureError("the high level must lie above the low level")
    rising, falling = [], []
    state, left = None, None
    for index in range(1, len(time)):
        for level, direction in ((low, 1), (high, 1), (high, -1), (low, -1)):
            pair = values[index - 1:index + 1]
            if not (pair[0] - level) * direction <= 0 < (pair[1] - level) * direction:
                continue
            when = time[index - 1] + (level - pair[0]) / (pair[1] - pair[0]) * (time[index] - time[index - 1])
            if when <= start or when > stop:
                continue
            if direction == 1 and level == low:
                state, left = "rising", when
            elif direction == 1 and level == high and state == "rising":
                rising.append(when - left)
                state = None
            elif direction == -1 and level == high:
                state, left = "falling", when
            elif direction == -1 and level == low and state == "falling":
                falling.append(when - left)
                state = None
    return rising, falling


def count_edges(time, values, low, high, falling_only=False):
    """Logic transitions of a waveform, read with hysteresis between low and high."""
    if not high > low:
        raise MeasureError("the high level must lie above the low level")
    state = None
    edges = 0
    for value in values:
        now = "high" if value > high else "low" if value < low else state
        if state is not None and now != state and (now == "low" or not falling_only):
            edges += 1
        state = now
    return edges


def report(filename, figures):
    """Read a waveform of the run folder, print its figures, and return the exit code."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / filename
    print(f"reading {path}")
    try:
        found = figures(read_table(path))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
