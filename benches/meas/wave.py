import os

import numpy as np

from . import MeasurementError


class Wave:
    """Columns of one transient, sharing the time axis in the first column."""

    def __init__(self, names, data, source="wave"):
        self.source = source
        data = np.asarray(data, dtype=float)
        if data.ndim != 2 or data.shape[1] != len(names):
            raise MeasurementError(f"{source}: {len(names)} names for data of shape {data.shape}")
        if len(set(names)) != len(names):
            raise MeasurementError(f"{source}: repeated column names")
        if names[0] != "time":
            raise MeasurementError(f"{source}: first column is '{names[0]}', not 'time'")
        self.names = list(names)
        self.data = data
        self.time = data[:, 0]

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasurementError(f"{self.source}: no column '{name}' (has {', '.join(self.names)})")
        return self.data[:, self.names.index(name)]

    def require(self, names):
        missing = [name for name in names if name not in self.names]
        if missing:
            raise MeasurementError(f"{self.source}: missing columns {', '.join(missing)}")

    def check(self, min_rows=2):
        if len(self.time) < min_rows:
            raise MeasurementError(f"{self.source}: {len(self.time)} rows, need at least {min_rows}")
        if not np.all(np.isfinite(self.data)):
            row = int(np.argwhere(~np.isfinite(self.data))[0][0])
            raise MeasurementError(f"{self.source}: NaN or infinite value in data row {row + 1}")
        steps = np.diff(self.time)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0))
            raise MeasurementError(
                f"{self.source}: time does not increase at data row {row + 2} ({self.time[row + 1]:g} s)")
        return self


def read_table(path):
    """Header names and data rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasurementError(f"{path}: empty file or no header line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(
                    f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}: line {number} is not numeric") from None
    return header, rows


def read_wrdata(path, required=(), min_rows=2):
    """Reads ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    header, rows = read_table(path)
    if not rows:
        raise MeasurementError(f"{path}: header only, no data")
    wave = Wave(header, np.array(rows), source=path)
    wave.require(required)
    return wave.check(min_rows)
