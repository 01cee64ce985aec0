# ============================================================================
# records.py   ngspice wrdata reader
# ============================================================================
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_wrdata(path, names=None, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name (lower case) to array, the scale column
    included. Lines starting with '*' before the header are comments, so a
    stored record can say how it was made. Only the scale and the requested
    names are returned when names is given.
    """
    path = Path(path)
    lines = path.read_text().splitlines()

    # header
    first = 0
    while first < len(lines) and lines[first].startswith("*"):
        first += 1
    if first == len(lines):
        raise MeasurementError(f"{path}: no header line")
    header = [name.lower() for name in lines[first].split()]
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: first column is not {scale!r}")
    if len(set(header)) != len(header):
        raise MeasurementError(
            f"{path}: repeated column names (was wr_singlescale set?)")

    # rows
    body = lines[first + 1:]
    while body and not body[-1].strip():
        body.pop()
    rows = []
    for number, line in enumerate(body, start=first + 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)

    # sanity
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        number = first + 2 + int(np.flatnonzero(bad)[0])
        raise MeasurementError(f"{path}:{number}: NaN or infinite value")
    step = np.diff(data[:, 0])
    if (step <= 0).any():
        number = first + 3 + int(np.flatnonzero(step <= 0)[0])
        raise MeasurementError(f"{path}:{number}: {scale} does not increase")

    columns = dict(zip(header, data.T))
    if names is None:
        return columns
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasurementError(
            f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name: columns[name] for name in [scale] + wanted}
