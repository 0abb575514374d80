import math

import numpy as np
from scipy.integrate import trapezoid

from .errors import MeasurementError
from .waveform import check_trace, read_wrdata


def q_factor(ber):
    """Q of a Gaussian decision with two equal noise tails: ber = erfc(Q / sqrt 2) / 2."""
    if not 0 < ber < 0.5:
        raise MeasurementError(f"bit error ratio {ber!r} must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def oma_sensitivity(in_rms, ber=1e-12):
    """Optical modulation amplitude, as photocurrent, that gives `ber` with Gaussian input noise in_rms."""
    if not (math.isfinite(in_rms) and in_rms > 0):
        raise MeasurementError(f"input noise {in_rms!r} must be positive and finite")
    return 2 * q_factor(ber) * in_rms


def integrated_noise(freq, density, start, stop):
    """Rms of a noise density (per root hertz) from start to stop, trapezoid rule on its square."""
    freq, density = check_trace(freq, density, "noise density")
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")
    if not start < stop:
        raise MeasurementError("band start must be below its stop")
    if start < freq[0] or stop > freq[-1]:
        raise MeasurementError(
            f"band {start:g} to {stop:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz (truncated)"
        )

    # the band edges fall between points, so interpolate on log-log
    inside = (freq > start) & (freq < stop)
    grid = np.concatenate(([start], freq[inside], [stop]))
    if len(grid) < 5:
        raise MeasurementError("fewer than five points in the band")
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(trapezoid(power, grid)))


def compression_point(current, output, drop_db=1.0, sign=1):
    """Input current where the output falls drop_db below the line through the origin's slope.

    The slope is taken between the two sweep points on either side of zero input, and the
    search runs from zero towards the sign given (+1 for photocurrent). Returns the input
    magnitude, the output change there and the slope.
    """
    current, output = check_trace(current, output, "transfer")
    output = np.asarray(output, dtype=float)
    if sign not in (1, -1):
        raise MeasurementError("sign must be +1 or -1")
    if not current[0] < 0 < current[-1]:
        raise MeasurementError("the sweep must run through zero input on both sides")

    right = int(np.searchsorted(current, 0.0, side="right"))
    left = right - 1
    if current[left] == 0.0:
        left -= 1
    if left < 0:
        raise MeasurementError("no sweep point below zero input")
    slope = (output[right] - output[left]) / (current[right] - current[left])
    if not (math.isfinite(slope) and slope != 0):
        raise MeasurementError("the transfer has no slope at zero input")
    origin = float(np.interp(0.0, current, output))

    if sign > 0:
        steps = current[current > 0]
        change = output[current > 0] - origin
    else:
        steps = current[current < 0][::-1]
        change = output[current < 0][::-1] - origin
    ratio = change / (slope * steps)
    target = 10 ** (-drop_db / 20)

    below = np.nonzero(ratio <= target)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"the output never compresses by {drop_db:g} dB up to {abs(steps[-1]) * 1e6:.4g} uA (truncated sweep)"
        )
    index = below[0]
    if index == 0:
        raise MeasurementError("the output is already compressed at the first point from zero")
    fraction = (ratio[index - 1] - target) / (ratio[index - 1] - ratio[index])
    magnitude = abs(steps[index - 1]) + fraction * (abs(steps[index]) - abs(steps[index - 1]))
    swing = change[index - 1] + fraction * (change[index] - change[index - 1])
    return {"input": float(magnitude), "output": float(swing), "slope": float(slope)}


def _from_zero(current, values, label):
    current, values = check_trace(current, values, label)
    values = np.asarray(values, dtype=float)
    if not current[0] <= 0 < current[-1]:
        raise MeasurementError(f"{label}: the sweep must run from zero input or below into positive input")
    return current, values - float(np.interp(0.0, current, values))


def output_limit(current, output, sign=1):
    """Largest output change from its zero-input value, over the inputs of the sign given."""
    current, change = _from_zero(current, output, "transfer")
    if sign not in (1, -1):
        raise MeasurementError("sign must be +1 or -1")
    side = change[current * sign > 0]
    if len(side) < 2:
        raise MeasurementError("fewer than two sweep points on that side of zero")
    return float(np.max(np.abs(side)))


def level_shift(current, level, upto):
    """Largest move of a node's level from its zero-input value, for inputs from 0 to upto."""
    current, change = _from_zero(current, level, "input level")
    if upto > current[-1]:
        raise MeasurementError(f"the sweep ends at {current[-1] * 1e6:.4g} uA, short of {upto * 1e6:.4g} uA (truncated)")
    inside = (current >= 0) & (current <= upto)
    return float(np.max(np.abs(change[inside])))


def level_rise(current, level, rise):
    """Lowest positive input at which a node's level has risen by `rise` over its zero-input value."""
    current, change = _from_zero(current, level, "input level")
    positive = current > 0
    steps, change = current[positive], change[positive]
    above = np.nonzero(change > rise)[0]
    if len(above) == 0:
        raise MeasurementError(f"the level never rises by {rise:g} up to {steps[-1] * 1e6:.4g} uA (truncated sweep)")
    index = above[0]
    if index == 0:
        return float(steps[0])
    fraction = (rise - change[index - 1]) / (change[index] - change[index - 1])
    return float(steps[index - 1] + fraction * (steps[index] - steps[index - 1]))


def read_transfer(path):
    """The deck's `wrdata transfer.dat vdiff v(in_sig) out_cm`, as a dict."""
    return read_wrdata(path, ["vdiff", "in_sig", "out_cm"])


def read_density(path):
    """The deck's `wrdata density.dat inoise_spectrum onoise_spectrum`, as a dict."""
    return read_wrdata(path, ["inoise", "onoise"])


def worst_corner(figures, lower_is_worse):
    """The corner and value of the worst figure in a dict of corner to value."""
    if not figures:
        raise MeasurementError("no figures to choose from")
    for corner, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{corner}: figure is not finite")
    pick = min if lower_is_worse else max
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]
