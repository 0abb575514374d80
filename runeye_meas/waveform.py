import math

import numpy as np

from .errors import MeasurementError
from .table import read_table


def read_wrdata(path, names):
    """Read an ngspice wrdata file written as `wrdata FILE v1 v2 ...` with one scale.

    wrdata writes the scale before every vector, so a file of n vectors has 2n columns.
    Returns a dict of the scale (key "x") and each named vector.
    """
    width = 2 * len(names)
    table = read_table(path, width)
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasurementError(f"{path}: vectors do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale is not strictly increasing")

    data = {"x": scale}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def check_trace(x, y, label="trace"):
    """Common input checks: equal lengths, finite values, a strictly rising scale."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasurementError(f"{label}: scale and values must be 1-D and of equal length")
    if len(x) < 3:
        raise MeasurementError(f"{label}: fewer than three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{label}: holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{label}: the scale is not strictly increasing")
    return x, y


def print_figure(name, value, unit_scale=1.0):
    """Print one figure as signoff reads it: `name = number`."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite value")
    print(f"{name} = {value * unit_scale:.6g}")


OPERATING_POINTS = ["in_sig", "m1_gate", "rb_drop", "out_cm", "next_tail"]


def print_operating_points(data, start, stop):
    """Print the headroom operating points as time averages over [start, stop]."""
    from .offset import window_mean

    for name in OPERATING_POINTS:
        print_figure(f"{name}_v", window_mean(data["x"], data[name], start, stop))
