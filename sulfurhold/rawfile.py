"""ngspice raw files (binary or ascii), real transient data."""

import pathlib

import numpy as np

from sulfurhold.waveform import RecordError


def read_raw(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such raw file")
    blob = path.read_bytes()
    names, points, flags, offset, binary = [], None, "", 0, None
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RecordError(f"{path}: header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            while len(names) < variables:
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RecordError(f"{path}: unreadable variable line")
                names.append(fields[1].lower())
        elif key == "no. variables":
            variables = int(value)
        elif key in ("binary", "values"):
            binary = key == "binary"
            offset = position
            break
    if "complex" in flags or points is None:
        raise RecordError(f"{path}: not a real transient raw file")
    if binary:
        if len(blob) - offset < points * len(names) * 8:
            raise RecordError(f"{path}: truncated")
        data = np.frombuffer(blob, dtype="<f8", count=points * len(names), offset=offset)
        data = data.reshape(points, len(names))
    else:
        tokens = blob[offset:].decode("latin-1").split()
        values = [token for index, token in enumerate(tokens) if index % (len(names) + 1)]
        try:
            data = np.array(values, dtype=float).reshape(points, len(names))
        except ValueError:
            raise RecordError(f"{path}: truncated or garbled") from None
    return {name: data[:, index] for index, name in enumerate(names)}
