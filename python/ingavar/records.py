"""Reading what ngspice writes with wrdata and echo."""

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class RecordError(ValueError):
    """A record is missing, garbled or too short to measure."""


def read_columns(path, columns):
    """The numeric table of a wrdata file, with exactly the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise RecordError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise RecordError(f"{path}: the record is empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the record holds nan or inf")
    return table


def read_waveform(path):
    """Time and value of a two-column wrdata file, with time strictly rising."""
    table = read_columns(path, 2)
    time, value = table[:, 0], table[:, 1]

    # the transient decks write 16 digits, since wrdata's default of ten cannot tell apart time points
    # that breakpoints set a few attoseconds apart
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise through the record")
    return time, value


def read_figures(path, names):
    """Named numbers from lines of the form 'name value', each name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: expected a name and a value in {line.strip()!r}")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} is not finite")
        if name in found:
            raise RecordError(f"{path}:{number}: {name} given twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return found


def uniform(time, value, start, length, points):
    """The waveform resampled on an even grid of the given points over [start, start + length)."""
    stop = start + length
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RecordError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not the whole window {start:.4g} to {stop:.4g} s")
    grid = start + np.arange(points) * (length / points)

    # a spline keeps the interpolation error well under the -70 dBc that IM3 needs
    inside = (time >= start - 0.05 * length) & (time <= stop + 0.05 * length)
    return grid, CubicSpline(time[inside], value[inside])(grid)


def read_ascii_raw(path):
    """The vectors of a one-point ASCII raw file, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RecordError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise RecordError(f"{path}: {points} points, expected one")
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2]
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        text = words[-1]
        try:
            numbers.append(float(text))
        except ValueError:
            raise RecordError(f"{path}: not a number in {line.strip()!r}") from None
    if len(names) != count or len(numbers) != count:
        raise RecordError(f"{path}: {count} vectors announced, {len(names)} named and {len(numbers)} valued")
    if not all(np.isfinite(numbers)):
        raise RecordError(f"{path}: the record holds nan or inf")
    return dict(zip(names, numbers))
