"""Reading waveform files written by ngspice wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is empty or cannot be read as numbers."""


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Time and value columns of a wrdata file, as (time, values[row, vector]).

    Both layouts are read: pairs of time and value (wr_singlescale unset) and one
    time column (wr_singlescale set). A first line of vector names (wr_vecnames)
    is skipped.
    """
    path = Path(path)
    text = path.read_text()
    rows = []
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if not rows and header is None and not any(_is_number(token) for token in tokens):
            header = tokens
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if rows and len(row) != len(rows[0]):
            raise WaveformError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if data.shape[1] < 2:
        raise WaveformError(f"{path}: no value column")
    if header is not None and len(header) != data.shape[1]:
        raise WaveformError(f"{path}: header has {len(header)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time decreases")
    columns = data.shape[1]
    paired = columns % 2 == 0 and all(
        np.array_equal(data[:, column], time) for column in range(2, columns, 2))
    if paired:
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    return time, values


def read_trace(path):
    """Time and values of a wrdata file that holds exactly one vector."""
    time, values = read_wrdata(path)
    if values.shape[1] != 1:
        raise WaveformError(f"{path}: {values.shape[1]} vectors, expected one")
    return time, values[:, 0]


def read_raw(path):
    """Time and named vectors of a binary ngspice rawfile of one real transient plot."""
    path = Path(path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            for entry in header[index + 1:]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise WaveformError(f"{path}: unparsed variable line {entry.strip()!r}")
                names.append(parts[1])
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real" or count != len(names) or not names or names[0] != "time":
        raise WaveformError(f"{path}: not a real transient plot of {count} vectors")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points or points < 2:
        raise WaveformError(f"{path}: {values.size} numbers for {points} points of {count} vectors")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: non-finite sample")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time decreases")
    return time, {name: values[:, column] for column, name in enumerate(names[1:], start=1)}
