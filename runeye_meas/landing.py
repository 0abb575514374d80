"""Where a calibration landed against where its untrimmed offset says it should."""

import numpy as np

from .errors import MeasurementError
from .waveform import check_trace

COARSE_ZERO = 32
FINE_ZERO = 3
FINE_PER_COARSE = 4   # a coarse unit is four fine units


def values_before(t, v, instants, lead):
    """v interpolated at each instant less lead; an instant outside the trace is an error."""
    t, v = check_trace(t, v, "waveform")
    instants = np.asarray(instants, dtype=float) - lead
    if len(instants) and (instants.min() < t[0] or instants.max() > t[-1]):
        raise MeasurementError("a sampling instant lies outside the waveform (truncated)")
    return np.interp(instants, t, np.asarray(v, dtype=float))


def fine_step(codes, values):
    """Output change per fine code, the least-squares slope over the fine search's trials."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.ndim != 1:
        raise MeasurementError("fine trial codes and values differ in shape")
    if len(np.unique(codes)) < 2:
        raise MeasurementError("the fine search tried fewer than two codes")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a fine trial value is not finite")
    slope = np.polyfit(codes, values, 1)[0]
    if slope <= 0:
        raise MeasurementError(f"the output falls as the fine code rises ({slope:.3g} per code)")
    return float(slope)


def landing_steps(coarse, fine, untrimmed, step):
    """Fine steps between the landed code and the one nearest the untrimmed offset.

    The code is counted in fine steps from the zero trim (coarse 32, fine 3), and the
    expected one is the untrimmed offset divided by the fine step, rounded.
    """
    if not (0 <= coarse <= 63 and 0 <= fine <= 7):
        raise MeasurementError(f"code {coarse}/{fine} out of range")
    if not step > 0:
        raise MeasurementError("the fine step must be positive")
    landed = FINE_PER_COARSE * (coarse - COARSE_ZERO) + (fine - FINE_ZERO)
    expected = int(np.rint(-untrimmed / step))
    return abs(landed - expected)
