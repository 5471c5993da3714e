from pathlib import Path

import numpy as np


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
            if width is None:
                width = len(row)
            elif len(row) != width:
                raise ValueError(f"{path}:{number}: {len(row)} columns where {width} were expected")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: contains nan or inf")
    return data


def read_wrdata(path):
    """Read an ngspice wrdata file.

    Returns (scale, vectors), where scale is the first column (time or
    frequency) and vectors is a list with one array per written vector.
    ngspice repeats the scale ahead of every vector, so the file must hold
    pairs of columns whose scale columns agree. Files written with
    wr_vecnames or wr_singlescale set are rejected.
    """
    data = read_rows(path)

    if data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected scale and value pairs")
    scale = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], scale):
            raise ValueError(f"{path}: scale column {column + 1} differs from column 1")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: scale is not strictly increasing")

    return scale, [data[:, column] for column in range(1, data.shape[1], 2)]


def check_trace(time, value):
    """Return time and value as float arrays after checking they form one trace."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("a trace needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("trace contains nan or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value
