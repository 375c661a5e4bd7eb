"""Reading ngspice output: wrdata tables and 'name = number' lines of a log."""
import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for the scale ('time' or 'frequency') and each name in `needed`.
    Raises MeasureError for a missing or empty file, a missing column, a ragged or non-numeric row,
    or a scale that does not increase.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: empty waveform ({max(len(lines) - 1, 0)} rows)")
    header, rows = lines[0], lines[1:]
    if any(re.fullmatch(NUMBER, word) for word in header):
        raise MeasureError(f"{path}: no column names (write it with 'set wr_vecnames')")
    missing = [name for name in needed if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} among {' '.join(header)}")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header) or not all(re.fullmatch(NUMBER, word) for word in row):
            raise MeasureError(f"{path}: line {number} is garbled: {' '.join(row)[:80]}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale {header[0]} does not increase")
    return {header[0]: scale} | {name: data[:, header.index(name)] for name in needed}


def read_values(path, names):
    """The last value of each 'name = number' line of an ngspice log, for the names asked.

    Raises MeasureError when the log is missing or a name is absent or not a number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        every = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not every:
            raise MeasureError(f"{path}: no value of {name}")
        try:
            value = float(every[-1])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {every[-1]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        found[name] = value
    return found
