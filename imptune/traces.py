# ---------------------------------------------------------------------------
#  traces.py : named columns of ngspice wrdata files
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from .errors import ImptuneError


class TraceError(ImptuneError):
    pass


def read(path, names, merge_equal=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Every name in names must be in the header, and every value must be a
    finite number. Time must rise strictly, unless merge_equal is set: then
    samples printed at one time keep the last of them, and time must still
    never fall.
    """
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no waveform file {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TraceError(f"{path} cannot be read: {error}") from None
    if not lines:
        raise TraceError(f"{path} is empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise TraceError(f"{path}: the first line must name the columns, starting with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise TraceError(f"{path}: no column {missing[0]} (the header holds {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TraceError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TraceError(f"{path}: line {number} holds a field that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise TraceError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise TraceError(f"{path}: {len(rows)} data lines, at least 3 are needed")

    data = np.array(rows)
    time = data[:, 0]
    if merge_equal:
        # Steps of attoseconds where a run pauses print at one time, so the
        # last of them, the accepted one, is kept.
        if np.any(np.diff(time) < 0):
            raise TraceError(f"{path}: time falls")
        data = data[np.append(np.diff(time) > 0, True)]
        time = data[:, 0]
        if len(time) < 3:
            raise TraceError(f"{path}: {len(time)} distinct times, at least 3 are needed")
    if np.any(np.diff(time) <= 0):
        raise TraceError(f"{path}: time does not rise strictly")
    columns = {name: data[:, header.index(name)] for name in names}
    columns["time"] = time
    return columns
