"""Reading ngspice wrdata files and picking samples from them."""

import math
from pathlib import Path

import numpy as np

from . import RecordError


def read_wrdata(path, signals):
    """Time and one array a signal from a wrdata file of `signals` vectors (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * signals:
            raise RecordError(f"{path}:{number}: {len(words)} columns where {2 * signals} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: holds {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    for column in range(2, 2 * signals, 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise RecordError(f"{path}: the time columns differ")
    return time, [table[:, column] for column in range(1, 2 * signals, 2)]


def rising_crossings(time, wave, level):
    """Times at which `wave` rises through `level`, by linear interpolation."""
    above = wave >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def value_at(time, wave, instants):
    """`wave` at each instant, by linear interpolation; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("a sampling instant lies outside the record")
    return np.interp(instants, time, wave)
