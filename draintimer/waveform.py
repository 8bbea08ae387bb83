# ------------------------------------------------------------------
# waveform.py    ngspice wrdata tables as named columns
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from draintimer.errors import MeasurementError

FIELD = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SCALE = "time"


class Waveform:
    def __init__(self, names, table, source="waveform"):
        self.names = tuple(names)
        self.source = str(source)
        table = np.asarray(table, dtype=float)
        if not self.names or table.ndim != 2 or table.shape[1] != len(self.names):
            raise MeasurementError(
                f"{self.source}: table of shape {table.shape} for {len(self.names)} names")
        if len({name.lower() for name in self.names}) != len(self.names):
            raise MeasurementError(f"{self.source}: repeated vector name in {self.names}")
        self._columns = {}
        for index, name in enumerate(self.names):
            column = np.array(table[:, index], dtype=float)
            column.setflags(write=False)
            self._columns[name.lower()] = column
        self.time = self._columns[self.names[0].lower()]

    def __getitem__(self, name):
        if name not in self:
            raise MeasurementError(f"{self.source} has no vector {name!r}")
        return self._columns[name.lower()]

    def __contains__(self, name):
        return isinstance(name, str) and name.lower() in self._columns

    def __repr__(self):
        return f"Waveform({self.source!r}, {len(self.time)} rows, {list(self.names)})"


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # Header
    number, header = lines[0]
    names = header.split()
    if any(FIELD.fullmatch(name) for name in names):
        raise MeasurementError(f"{path}:{number}: no header line of vector names")
    if names[0].lower() != SCALE:
        raise MeasurementError(
            f"{path}:{number}: first vector is {names[0]!r}, not the time scale")
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise MeasurementError(
                f"{path}:{number}: vector {name!r} appears twice "
                f"(written without wr_singlescale?)")
        seen.add(name.lower())

    # Rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        for field in fields:
            if not FIELD.fullmatch(field):
                raise MeasurementError(f"{path}:{number}: {_describe(field)}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value out of range")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} rows, at least 2 are needed")

    # Time scale
    table = np.array(rows)
    backwards = np.flatnonzero(np.diff(table[:, 0]) < 0)
    if backwards.size:
        number = lines[1 + backwards[0] + 1][0]
        raise MeasurementError(f"{path}:{number}: time decreases")

    return Waveform(names, table, path)


def _describe(field):
    if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        return f"value {field} is not finite"
    return f"field {field!r} is not a number"
