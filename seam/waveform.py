# ----------------------------------------------------------------------------
# waveform.py    ngspice output readers, bit sampling and charge
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from seam.errors import MeasurementError


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")
    return path, lines


def _number(path, number, field):
    try:
        value = float(field)
    except ValueError:
        raise MeasurementError(
            f"{path}:{number}: non-numeric field {field!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{path}:{number}: value {field} is not finite")
    return value


def _check_time(path, time):
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 2
        raise MeasurementError(f"{path}: time does not increase at row {row}")


def read_wrdata(path, count):
    """Time and `count` vectors of an ngspice wrdata file."""
    path, lines = _lines(path)
    columns = 2 * count

    rows = []
    for number, fields in lines:
        if len(fields) != columns:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, expected {columns} "
                f"(time and value for each of {count} vectors)")
        rows.append([_number(path, number, field) for field in fields])
    data = np.array(rows)

    time = data[:, 0]
    for column in range(2, columns, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasurementError(
                f"{path}: time column {column + 1} disagrees with column 1")
    _check_time(path, time)

    return (time, *(data[:, column] for column in range(1, columns, 2)))


def read_bits(path):
    """Bitstream of 0/1 characters, one per line or all on one line."""
    path, lines = _lines(path)
    text = "".join("".join(fields) for _, fields in lines)
    bad = set(text) - {"0", "1"}
    if bad:
        raise MeasurementError(
            f"{path}: characters other than 0 and 1: {sorted(bad)}")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


# ----------------------------------------------------------------------------
# Sampling and charge
# ----------------------------------------------------------------------------

def _check_window(t, start, stop, what):
    if start < t[0]:
        raise MeasurementError(
            f"{what} {start:.6g} s is before the waveform starts "
            f"at {t[0]:.6g} s")
    if stop > t[-1]:
        raise MeasurementError(
            f"{what} {stop:.6g} s is past the end of the waveform "
            f"at {t[-1]:.6g} s (truncated run?)")


def sample_bits(t, v, times, threshold, swing=None, guard=0.1):
    """Logic levels of v at the given instants.

    A sample closer to the threshold than guard * swing is undecided and
    raises. The swing defaults to twice the threshold, which is the supply
    for a mid-rail threshold, so a stuck mid-rail output still fails.
    """
    t, v, times = (np.asarray(x, dtype=float) for x in (t, v, times))
    if times.size == 0:
        raise MeasurementError("no sampling instants")
    _check_window(t, times.min(), times.max(), "sampling instant")

    swing = 2 * threshold if swing is None else swing
    level = np.interp(times, t, v)
    undecided = np.abs(level - threshold) < guard * swing
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise MeasurementError(
            f"bit {first} at {times[first]:.6g} s is undecided: "
            f"{level[first]:.4g} V is within {guard * swing:.4g} V "
            f"of the {threshold:.4g} V threshold")
    return (level > threshold).astype(np.uint8)


def window_charge(t, i, start, stop):
    """Trapezoid integral of i over [start, stop]."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if not start < stop:
        raise MeasurementError(
            f"charge window start {start:.6g} s is not before "
            f"stop {stop:.6g} s")
    _check_window(t, start, stop, "charge window edge")

    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    y = np.interp(x, t, i)
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))
