# ----------------------------------------------------------------------
# ngspice.py  Reading and sampling ngspice wrdata tables
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np

# Part of the logic swing, each side of the threshold, where a decision is refused
GUARD_FRACTION = 0.10


# ----------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------

def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def _rows(path):
    rows = []
    with open(path) as table:
        for line_number, line in enumerate(table, start=1):
            tokens = line.split()
            if tokens:
                rows.append((line_number, tokens))
    return rows


def read_wrdata(path, names=None, single_scale=False):
    """Read an ngspice wrdata table into a dict of float arrays.

    The scale is stored under its header name, or under "time" when the file
    has no header. Vectors are named by the wr_vecnames header, which must then
    match names if given, or else by names.
    single_scale must be True for a table written with wr_singlescale and no
    header, and is read from the header otherwise. Every vector must share one
    scale, so tables holding vectors from different plots are refused.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} does not exist")
    rows = _rows(path)
    if not rows:
        raise ValueError(f"wrdata file {path} is empty")

    # Header written under wr_vecnames
    header = None
    first_tokens = rows[0][1]
    if any(_number(token) is None for token in first_tokens):
        header = first_tokens
        rows = rows[1:]
        if not rows:
            raise ValueError(f"wrdata file {path} has a header but no data")
    width = len(header) if header else len(rows[0][1])

    # Numeric table
    table = np.empty((len(rows), width))
    for index, (line_number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise ValueError(f"{path}:{line_number} has {len(tokens)} columns, expected {width}")
        for column, token in enumerate(tokens):
            value = _number(token)
            if value is None:
                raise ValueError(f"{path}:{line_number} column {column + 1} is not a number: {token!r}")
            if not np.isfinite(value):
                raise ValueError(f"{path}:{line_number} column {column + 1} is {token}")
            table[index, column] = value

    # Layout, scale once or scale before every vector
    if header:
        scale_name = header[0]
        paired = width % 2 == 0 and width > 2 and all(
            token == scale_name for token in header[0::2])
        vector_names = header[1::2] if paired else header[1:]
        if names is not None and list(names) != vector_names:
            raise ValueError(f"{path} holds {vector_names}, expected {list(names)}")
    else:
        scale_name = "time"
        paired = not single_scale
        if paired and width % 2:
            raise ValueError(f"{path} has {width} columns, which is not a set of "
                             "scale and value pairs (set single_scale for wr_singlescale)")
        count = width // 2 if paired else width - 1
        if names is None:
            names = [f"vector{number}" for number in range(1, count + 1)]
        vector_names = list(names)
        if len(vector_names) != count:
            raise ValueError(f"{path} holds {count} vectors but {len(vector_names)} names were given")
    if not vector_names:
        raise ValueError(f"{path} holds a scale but no vector")
    if len(set(vector_names)) != len(vector_names) or scale_name in vector_names:
        raise ValueError(f"{path} has repeated vector names {vector_names} (complex data is not read)")

    scale = table[:, 0]
    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], scale):
                raise ValueError(f"{path} column {column + 1} has a scale of its own; "
                                 "write vectors of one plot only")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    data = {scale_name: scale.copy()}
    for column, name in enumerate(vector_names):
        data[name] = values[:, column].copy()
    return data


# ----------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------

def _real(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number) or np.iscomplexobj(array):
        raise ValueError(f"{name} must be real numbers, got {array.dtype}")
    array = np.atleast_1d(array).astype(float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} has a non-finite value at index {bad}")
    return array


def clock_instants(t0, period, count):
    """Instants t0 + k * period for k = 0 .. count - 1."""
    t0 = float(t0)
    period = float(period)
    if not np.isfinite(t0) or not np.isfinite(period) or period <= 0:
        raise ValueError(f"need a finite start and a positive period, got {t0}, {period}")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    return t0 + period * np.arange(count)


def sample(time, values, instants):
    """Linear interpolation of values at instants, all inside the record."""
    time = _real(time, "time")
    values = _real(values, "values")
    instants = _real(instants, "instants")
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points and values has {values.size}")
    if time.size < 2:
        raise ValueError("a record needs at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        bad = instants[outside][0]
        raise ValueError(f"instant {bad:.6g} s lies outside the record "
                         f"{time[0]:.6g} .. {time[-1]:.6g} s")
    return np.interp(instants, time, values)


def decisions(time, values, instants, threshold, swing=None):
    """Logic levels of a waveform at instants, as 0/1 integers.

    A sample within GUARD_FRACTION of swing from threshold is refused, because
    it is neither a clear 0 nor a clear 1. swing defaults to 2 * threshold,
    which is the supply for a mid-rail threshold.
    """
    threshold = float(threshold)
    if swing is None:
        swing = 2 * threshold
    swing = float(swing)
    if not np.isfinite(threshold) or not np.isfinite(swing) or swing <= 0:
        raise ValueError(f"need a finite threshold and a positive swing, got {threshold}, {swing}")

    levels = sample(time, values, instants)
    guard = GUARD_FRACTION * swing
    unclear = np.abs(levels - threshold) < guard
    if np.any(unclear):
        index = int(np.flatnonzero(unclear)[0])
        raise ValueError(f"sample {index} at {np.asarray(instants, float).ravel()[index]:.6g} s "
                         f"reads {levels[index]:.4g} V, within {guard:.3g} V of the "
                         f"{threshold:.4g} V threshold")
    return (levels > threshold).astype(int)
