import numpy as np

from .errors import MeasurementError
from .waveform import check_trace


def rising_edges(t, v, threshold):
    """Times where v rises through threshold, interpolated between points."""
    t, v = check_trace(t, v, "logic waveform")
    v = np.asarray(v, dtype=float)
    above = v >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def cycles_between(t, clock, start_signal, stop_signal, threshold):
    """Clock rising edges after start_signal rises, up to and including the one that raised stop_signal.

    The start is the first rise of start_signal (a reset release), the stop is the first rise
    of stop_signal after it. Either missing is an error.
    """
    starts = rising_edges(t, start_signal, threshold)
    if len(starts) == 0:
        raise MeasurementError("start signal never rises")
    stops = rising_edges(t, stop_signal, threshold)
    stops = stops[stops > starts[0]]
    if len(stops) == 0:
        raise MeasurementError("stop signal never rises after the start")
    edges = rising_edges(t, clock, threshold)
    return int(np.count_nonzero((edges > starts[0]) & (edges <= stops[0])))
