import math
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names {names}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasurementError(f"column {name} missing, have {sorted(waves)}")
    return waves[name]


def interpolate(t, v, at):
    if not t[0] <= at <= t[-1]:
        raise MeasurementError(f"time {at:g} outside the record {t[0]:g} to {t[-1]:g}")
    return float(np.interp(at, t, v))


def window(t, start, stop):
    if stop <= start:
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} outside the record {t[0]:g} to {t[-1]:g}")
    return (t >= start) & (t <= stop)


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = v > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in index:
        fraction = (level - v[i]) / (v[i + 1] - v[i])
        times.append(float(t[i] + fraction * (t[i + 1] - t[i])))
    return times


def print_figures(label, compute):
    """Print what compute returns as name = value lines, or its error, and give the exit status."""
    try:
        figures = compute()
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
