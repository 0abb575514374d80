import numpy as np

from .errors import MeasurementError
from .waveform import check_trace


def _magnitude_db(response):
    response = np.asarray(response)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero magnitude")
    return 20.0 * np.log10(magnitude)


def gain_at(freq, response, at):
    """Magnitude in dB at one frequency, interpolated on a log-frequency axis."""
    freq, response = check_trace(freq, response, "response")
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), _magnitude_db(response)))


def bandwidth(freq, response, reference=None, drop_db=3.0):
    """Frequency where the magnitude first falls drop_db below its reference value.

    The reference is the magnitude at `reference` Hz, or at the first point of the sweep.
    A sweep that ends before the response has fallen is an error, not a bandwidth.
    """
    freq, response = check_trace(freq, response, "response")
    if freq[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    level = _magnitude_db(response)
    start = 0
    if reference is not None:
        base = gain_at(freq, response, reference)
        start = int(np.searchsorted(freq, reference))
    else:
        base = level[0]
    target = base - drop_db

    below = np.nonzero(level[start:] < target)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"response never falls {drop_db:g} dB below {base:.2f} dB by {freq[-1]:g} Hz (truncated sweep)"
        )
    index = start + below[0]
    if index == 0:
        raise MeasurementError("response is already below the reference at the first point")

    # Straight line between the two points that straddle the target, in dB against log f.
    f0, f1 = np.log10(freq[index - 1]), np.log10(freq[index])
    g0, g1 = level[index - 1], level[index]
    crossing = f0 + (target - g0) * (f1 - f0) / (g1 - g0)
    return float(10.0 ** crossing)
