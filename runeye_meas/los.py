import math

import numpy as np

from .bits import falling_edges
from .cycles import rising_edges
from .errors import MeasurementError
from .waveform import check_trace


def _current_for_level(photocurrent, vdiff, level, label):
    """Photocurrent at which the front end's output difference equals level, on one monotone ramp."""
    order = np.argsort(photocurrent)
    current, output = photocurrent[order], vdiff[order]
    if np.any(np.diff(current) <= 0):
        raise MeasurementError(f"{label}: the photocurrent ramp repeats a value")
    if not (output.min() <= level <= output.max()):
        raise MeasurementError(
            f"{label}: threshold difference {level * 1e3:.3g} mV lies outside the ramp's output "
            f"{output.min() * 1e3:.3g} to {output.max() * 1e3:.3g} mV"
        )
    # the first crossing from the dark end, where the output still follows the current
    above = np.nonzero(output >= level)[0][0]
    if above == 0:
        return float(current[0])
    c0, c1 = current[above - 1], current[above]
    v0, v1 = output[above - 1], output[above]
    return float(c0 + (level - v0) * (c1 - c0) / (v1 - v0))


def ramp_levels(t, photocurrent, vdiff, thdiff, los, threshold, ramp_start, ramp_peak, ramp_end):
    """Clear and set levels of a loss-of-signal detector from a slow ramp of mean photocurrent.

    The photocurrent rises from ramp_start to ramp_peak and falls back by ramp_end. los must
    clear exactly once on the rise and set exactly once on the fall or after it, while the
    threshold still decays. The low-pass threshold
    (thdiff) lags the ramp, so each level is read lag-free: the threshold difference at the
    toggle is mapped back to photocurrent through the front end's own output (vdiff) on the
    same ramp. Returns the set and clear levels (A) and their ratio in dB.
    """
    t, photocurrent = check_trace(t, photocurrent, "photocurrent")
    for values, label in ((vdiff, "output difference"), (thdiff, "threshold difference"), (los, "los")):
        check_trace(t, values, label)
    photocurrent = np.asarray(photocurrent, dtype=float)
    vdiff, thdiff, los = (np.asarray(values, dtype=float) for values in (vdiff, thdiff, los))
    if not (t[0] <= ramp_start < ramp_peak < ramp_end <= t[-1]):
        raise MeasurementError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not cover the ramp (truncated)")

    clears = falling_edges(t, los, threshold)
    sets = rising_edges(t, los, threshold)
    clears = clears[clears >= ramp_start]
    sets = sets[sets >= ramp_start]
    if len(clears) != 1 or not clears[0] < ramp_peak:
        raise MeasurementError(f"los clears {len(clears)} times after the ramp starts, once on the rise expected")
    if len(sets) != 1 or not ramp_peak < sets[0]:
        raise MeasurementError(f"los sets {len(sets)} times after the ramp starts, once on the fall expected")

    rise = (t >= ramp_start) & (t <= ramp_peak)
    fall = (t >= ramp_peak) & (t <= ramp_end)
    clear = _current_for_level(photocurrent[rise], vdiff[rise], np.interp(clears[0], t, thdiff), "rising ramp")
    set_level = _current_for_level(photocurrent[fall], vdiff[fall], np.interp(sets[0], t, thdiff), "falling ramp")
    if not (set_level > 0 and clear > 0):
        raise MeasurementError(f"levels {set_level:.3g} and {clear:.3g} A must both be above the dark level")
    return {"set": set_level, "clear": clear, "hysteresis_db": 20 * math.log10(clear / set_level)}


def ramp_lag(t, vdiff, thdiff, start, stop, ramp_start):
    """Delay of the low-pass threshold behind the output on a linear ramp, the threshold's time constant.

    For a first-order low-pass on a ramp the output trails the input by its time constant once
    the start has died away. Each threshold value between start and stop is found on the output
    after ramp_start, and the median of the time differences is returned.
    """
    t, vdiff = check_trace(t, vdiff, "output difference")
    check_trace(t, thdiff, "threshold difference")
    vdiff, thdiff = np.asarray(vdiff, dtype=float), np.asarray(thdiff, dtype=float)
    if not (t[0] <= ramp_start < start < stop <= t[-1]):
        raise MeasurementError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s (truncated)")
    # The output's first arrival at each level, read from its running maximum, so that
    # clock feedthrough of a few microvolts does not fold the ramp back on itself.
    ramp = (t >= ramp_start) & (t <= stop)
    reached = np.maximum.accumulate(vdiff[ramp])
    rising = np.concatenate(([True], np.diff(reached) > 0))
    if np.count_nonzero(rising) < 10 or reached[-1] <= reached[0]:
        raise MeasurementError("the output does not rise steadily over the ramp")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("fewer than ten points in the window")
    levels = thdiff[inside]
    if levels.min() < reached[0] or levels.max() > reached[-1]:
        raise MeasurementError("the threshold leaves the range of the ramp's output")
    lags = t[inside] - np.interp(levels, reached[rising], t[ramp][rising])
    return float(np.median(lags))
