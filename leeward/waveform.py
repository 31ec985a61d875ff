# ------------------------------------------------------------------------------
# waveform.py   ngspice wrdata reader and crossing helpers
# ------------------------------------------------------------------------------

from collections.abc import Mapping
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")


class WaveformError(ValueError):
    pass


class ColumnError(WaveformError, KeyError):
    def __str__(self):
        return str(self.args[0])


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

class Waveform(Mapping):
    def __init__(self, columns, source="waveform"):
        self.columns = dict(columns)
        self.source = str(source)

    def resolve(self, name):
        if name in self.columns:
            return name
        folded = {key.lower(): key for key in self.columns}
        for candidate in (name.lower(), f"v({name.lower()})"):
            if candidate in folded:
                return folded[candidate]
        raise ColumnError(f"{self.source}: no column '{name}' "
                          f"(columns: {' '.join(self.columns)})")

    def __getitem__(self, name):
        return self.columns[self.resolve(name)]

    def __iter__(self):
        return iter(self.columns)

    def __len__(self):
        return len(self.columns)

    @property
    def time(self):
        return self.columns["time"]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    while lines and not lines[0].strip():
        lines.pop(0)
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the
    # file was cut off and its last number may be short.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line not terminated (file cut off)")

    # header
    names = lines[0].split()
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: first column is '{names[0]}', not time "
                            "(write with wr_vecnames set)")
    if len(set(name.lower() for name in names)) != len(names):
        raise WaveformError(f"{path}: repeated column names "
                            "(write with wr_singlescale set)")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, "
                                f"header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number row: "
                                f"{line.strip()[:60]}") from None
    data = np.array(rows, dtype=float).reshape(-1, len(names))

    # sanity
    if len(data) < 2:
        raise WaveformError(f"{path}: {len(data)} data rows, need at least 2")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise WaveformError(f"{path}: value not finite in data row {row + 1}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise WaveformError(f"{path}: time not increasing at data row {row + 2} "
                            f"({data[row, 0]:g} then {data[row + 1, 0]:g})")

    names[0] = "time"
    columns = {name: data[:, index].copy() for index, name in enumerate(names)}
    return Waveform(columns, path)


# ------------------------------------------------------------------------------
# Crossings and levels
# ------------------------------------------------------------------------------

def check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value shapes differ: {t.shape} {v.shape}")
    if len(t) < 2:
        raise WaveformError("fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("value not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time not increasing")
    return t, v


def crossings(t, v, level, edge="both"):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not '{edge}'")
    t, v = check_trace(t, v)

    # a sample on the level counts as above
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]

    start, stop = v[change], v[change + 1]
    fraction = (level - start) / (stop - start)
    return t[change] + fraction * (t[change + 1] - t[change])


def level_at(t, v, times):
    t, v = check_trace(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise WaveformError(f"time {times[outside][0]:g} outside the record "
                            f"{t[0]:g} .. {t[-1]:g}")
    return np.interp(times, t, v)


def logic_at(t, v, times, threshold):
    return level_at(t, v, times) > threshold
