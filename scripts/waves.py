import math

import numpy as np


class WaveError(ValueError):
    """A waveform file that can't be trusted."""


def read(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: array}, time under 'time'."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise WaveError(f"no waveform file: {error}") from None
    if not lines or not lines[0].split() or lines[0].split()[0] != "time":
        raise WaveError(f"{path}: the first line must name the vectors, starting with time")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}: line {number} has {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, rising=None, start=-math.inf, stop=math.inf):
    """Times at which values cross level within [start, stop): rising=True or False picks one direction."""
    above = values >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        going_up = bool(above[index + 1])
        if rising is not None and going_up != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment < stop:
            found.append(float(moment))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise WaveError(f"{moment:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def window(time, values, start, stop):
    """The samples within [start, stop], with the interpolated ends."""
    inside = (time > start) & (time < stop)
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return np.concatenate([[ends[0]], values[inside], [ends[1]]])
