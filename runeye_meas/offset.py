import numpy as np
from scipy.integrate import trapezoid

from .errors import MeasurementError
from .waveform import check_trace


def window_mean(t, v, start, stop, min_points=20):
    """Time average of v over [start, stop], by the trapezoid rule on the simulator's points."""
    t, v = check_trace(t, v, "offset waveform")
    v = np.asarray(v, dtype=float)
    if not start < stop:
        raise MeasurementError("window start must be before its stop")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform {t[0]:.4g} to {t[-1]:.4g} s (truncated)"
        )
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < min_points:
        raise MeasurementError(f"fewer than {min_points} points in the window")
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return float(trapezoid(values, grid) / (stop - start))
