"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
import pathlib

import numpy as np


class RecordError(ValueError):
    """A record that is missing, short or unreadable."""


def _name(token):
    token = token.strip().lower()
    if token.startswith("v(") and token.endswith(")"):
        return token[2:-1]
    return token


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: record too short ({len(lines)} lines)")
    names = [_name(token) for token in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise RecordError(f"{path}: header must start with time and name each vector once")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value not finite")
        rows.append(values)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def require(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise RecordError(f"record lacks {', '.join(missing)}")
    return [table[name] for name in names]


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), interpolated."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise RecordError("a sample time lies outside the record")
    return np.interp(when, time, signal)
