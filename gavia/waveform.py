import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """The numbers of an ngspice wrdata file, one row a line, every row of the same length."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not ngspice wrdata output: {line.strip()[:60]!r}") from None
        if rows and len(values) != len(rows[0]):
            raise WaveformError(f"{path}:{number}: {len(values)} columns where earlier lines have {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    return np.array(rows)


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file, one value column per vector."""
    table = read_table(path)
    if table.shape[1] < 2 or table.shape[1] % 2:
        raise WaveformError(f"{path}: wrdata writes time and value pairs, found {table.shape[1]} columns")
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not a finite number")
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise WaveformError(f"{path}: vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, table[:, 1::2]


def sample(time, value, instants):
    """Values at the given instants, linearly interpolated; each instant must lie inside the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.ndim != 1 or value.shape[0] != time.shape[0]:
        raise WaveformError("time and value differ in length")
    outside = [instant for instant in instants if not time[0] <= instant <= time[-1] or math.isnan(instant)]
    if outside:
        raise WaveformError(f"sample at {outside[0]:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, value)
