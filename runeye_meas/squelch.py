import numpy as np

from .errors import MeasurementError
from .waveform import check_trace


def _breaks(t, los, data, vdd, start, stop):
    """Separate stretches between start and stop where los is low or data is high."""
    t, los = check_trace(t, los, "los")
    check_trace(t, data, "data")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points between {start:.4g} and {stop:.4g} s")
    broken = (np.asarray(los, dtype=float)[inside] < vdd / 2) | (np.asarray(data, dtype=float)[inside] > vdd / 2)
    return int(broken[0]) + int(np.count_nonzero(broken[1:] & ~broken[:-1]))


def squelch_breaks(t, los, data, vdd, start, stop):
    """Stretches between start and stop where los is not high or data is not low."""
    return _breaks(t, los, data, vdd, start, stop)


def squelched(t, los, data, vdd, start, stop):
    """1 when los stays high and data low from start to stop, else 0."""
    return int(_breaks(t, los, data, vdd, start, stop) == 0)
