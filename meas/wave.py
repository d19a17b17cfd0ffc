import io
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# PATHS AND CORNER PARAMETERS

def resolve(name):
    path = Path(name)
    if not path.is_absolute():
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            path = Path(folder) / path
    return path


def corner_value(given, variable, default):
    if given is not None:
        return float(given)
    text = os.environ.get(variable)
    if text is None or not text.strip():
        return default
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{variable}={text!r} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{variable}={text!r} is not finite")
    return value


# WAVEFORM

class Waveform:
    def __init__(self, names, data, source):
        self.names = list(names)
        self.data = data
        self.source = str(source)
        self._index = {}
        for position, name in enumerate(self.names):
            self._index.setdefault(name.lower(), position)

    def __len__(self):
        return self.data.shape[0]

    def has(self, name):
        return name.lower() in self._index

    def column(self, name):
        """Return a column by exact name. A leading '-' negates it."""
        sign = 1.0
        key = name.strip()
        if key.startswith("-"):
            sign, key = -1.0, key[1:]
        position = self._index.get(key.lower())
        if position is None:
            shown = " ".join(self.names[:12])
            more = " ..." if len(self.names) > 12 else ""
            raise MeasureError(f"{self.source}: no column '{key}' (columns: {shown}{more})")
        values = self.data[:, position]
        bad = ~np.isfinite(values)
        if bad.any():
            row = int(np.argmax(bad))
            raise MeasureError(f"{self.source}: column '{key}' is not finite at row {row}")
        return sign * values

    def time(self, name="time"):
        values = self.column(name)
        if len(values) < 2:
            raise MeasureError(f"{self.source}: only {len(values)} sample(s)")
        if np.any(np.diff(values) < 0):
            raise MeasureError(f"{self.source}: column '{name}' is not monotonic")
        return values


# READERS

def load(name):
    path = resolve(name)
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if not raw.strip():
        raise MeasureError(f"{path}: empty file")
    if raw.lstrip().startswith(b"Title:"):
        return read_raw(raw, path)
    return read_wrdata(raw, path)


def read_wrdata(raw, source):
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{source}: not an ASCII wrdata file")
    lines = [line for line in text.splitlines() if line.strip()]
    names = lines[0].split()
    try:
        [float(word) for word in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{source}: first line holds numbers, not column names (set wr_vecnames)")

    if len(lines) < 2:
        raise MeasureError(f"{source}: no data rows")
    try:
        data = np.loadtxt(io.StringIO("\n".join(lines[1:])), dtype=float, ndmin=2)
    except ValueError:
        data = None
    if data is not None and data.shape[1] == len(names):
        return Waveform(names, data, source)

    # Slow path, only to name the bad line
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{source}: line {number} has {len(words)} fields, header has {len(names)}")
        try:
            [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{source}: line {number} is not numeric: {line.strip()[:60]}")
    raise MeasureError(f"{source}: unreadable data rows")


def read_raw(raw, source):
    position = 0
    while position < len(raw):
        plot, position = _read_raw_plot(raw, position, source)
        if plot.names and plot.names[0].lower() == "time":
            return plot
        while position < len(raw) and raw[position:position + 1].isspace():
            position += 1
    raise MeasureError(f"{source}: no transient plot in raw file")


def _read_raw_plot(raw, position, source):
    header = {}
    names = []
    while True:
        end = raw.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{source}: raw header ends early")
        line = raw[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _raw_count(header, "no. variables", source)
            for _ in range(count):
                end = raw.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{source}: raw variable list ends early")
                fields = raw[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{source}: garbled raw variable line")
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()

    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise MeasureError(f"{source}: complex raw data is not a transient run")
    count = len(names)
    points = _raw_count(header, "no. points", source)
    if count == 0 or points == 0:
        raise MeasureError(f"{source}: raw file holds no data")

    if key == "binary":
        size = 8 * count * points
        if len(raw) - position < size:
            raise MeasureError(f"{source}: raw data truncated ({len(raw) - position} of {size} bytes)")
        data = np.frombuffer(raw, dtype="<f8", count=count * points, offset=position)
        data = data.reshape(points, count).copy()
        return Waveform(names, data, source), position + size

    words = raw[position:].split()
    needed = (count + 1) * points
    if len(words) < needed:
        raise MeasureError(f"{source}: raw values truncated")
    try:
        numbers = np.array([float(word) for word in words[:needed]])
    except ValueError:
        raise MeasureError(f"{source}: raw values are not numeric")
    data = numbers.reshape(points, count + 1)[:, 1:].copy()
    return Waveform(names, data, source), len(raw)


def _raw_count(header, key, source):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{source}: raw header lacks '{key}'")


# RESAMPLING AND CYCLE STATISTICS

def uniform(time, values, start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def cycle_edges(time, period, start=None):
    first = time[0] if start is None else max(start, time[0])
    count = int(math.floor((time[-1] - first) / period + 1e-9))
    return first + period * np.arange(count + 1)


def _merged(time, values, edges):
    edge_values = np.interp(edges, time, values)
    inside = (time > edges[0]) & (time < edges[-1])
    merged_time = np.concatenate([time[inside], edges])
    merged_values = np.concatenate([values[inside], edge_values])
    order = np.argsort(merged_time, kind="stable")
    return merged_time[order], merged_values[order], edge_values


def cycle_mean(time, values, edges):
    merged_time, merged_values, _ = _merged(time, values, edges)
    area = np.concatenate([[0.0], np.cumsum(
        0.5 * (merged_values[1:] + merged_values[:-1]) * np.diff(merged_time))])
    at_edges = np.interp(edges, merged_time, area)
    return np.diff(at_edges) / np.diff(edges)


def cycle_peak(time, values, edges):
    merged_time, merged_values, edge_values = _merged(time, values, edges)
    starts = np.searchsorted(merged_time, edges[:-1], side="left")
    peaks = np.maximum.reduceat(merged_values, starts)
    return np.maximum(peaks, edge_values[1:])


def trailing_mean(values, count):
    """Mean of each element with the count - 1 before it; NaN where incomplete."""
    result = np.full(len(values), np.nan)
    if len(values) >= count:
        total = np.cumsum(np.concatenate([[0.0], values]))
        result[count - 1:] = (total[count:] - total[:-count]) / count
    return result


def centered_mean(values, count):
    kernel = np.ones(count) / count
    smooth = np.convolve(values, kernel, mode="same")
    half = count // 2
    smooth[:half] = np.nan
    smooth[len(values) - (count - 1 - half):] = np.nan
    return smooth


def window_mean(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    return cycle_mean(time, values, np.array([start, stop]))[0]


def crossings(time, values, level, rising=True):
    """Times where values crosses level in the given direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    delta = values[index + 1] - values[index]
    fraction = np.where(delta != 0, (level - values[index]) / np.where(delta != 0, delta, 1), 0.0)
    return time[index] + fraction * (time[index + 1] - time[index])


# COMMAND LINE

def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def note(text):
    print(text, file=sys.stderr)


def run(main, argv=None):
    program = Path(sys.argv[0]).name
    try:
        return main(argv)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 2
