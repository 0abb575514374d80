import numpy as np

from .bits import falling_edges
from .cycles import rising_edges
from .errors import MeasurementError
from .waveform import check_trace


def _edges_in(t, raw, threshold, start, stop):
    """Falling and rising edges of raw inside [start, stop)."""
    falls = falling_edges(t, raw, threshold)
    rises = rising_edges(t, raw, threshold)
    inside = lambda times: times[(times >= start) & (times < stop)]
    return inside(falls), inside(rises)


def code_references(t, vdiff, raw, threshold, codes, period, rise_start, rise_stop, fall_stop):
    """Switching point of a comparator for each code of a stepped sweep, and the lag of each.

    Code k holds from k x period. Inside its period the input rises from rise_start to rise_stop
    (offsets from the start of the period) and falls back by fall_stop. raw must fall exactly
    once on the rise and rise exactly once on the fall, and do nothing else. The switching point
    is the mean of the two inputs at the edges, which cancels a delay that is the same both
    ways, and the lag is half their difference. Returns two arrays in volts.
    """
    t, vdiff = check_trace(t, vdiff, "input difference")
    check_trace(t, raw, "comparator output")
    if not 0 < rise_start < rise_stop < fall_stop <= period:
        raise MeasurementError("the sweep's times must rise within one period")
    if t[0] > 0 or t[-1] < codes * period - (period - fall_stop):
        raise MeasurementError(f"record ends at {t[-1]:.4g} s, before the last code's sweep (truncated)")

    references, lags = [], []
    for code in range(codes):
        start = code * period
        falls, rises = _edges_in(t, raw, threshold, start, start + period)
        rise_window = (falls > start + rise_start) & (falls < start + rise_stop)
        fall_window = (rises > start + rise_stop) & (rises < start + fall_stop)
        if len(falls) != 1 or len(rises) != 1 or not rise_window.all() or not fall_window.all():
            raise MeasurementError(
                f"code {code}: the output falls {len(falls)} and rises {len(rises)} times in its sweep, "
                "once each (fall on the rising input, rise on the falling input) expected"
            )
        up = float(np.interp(falls[0], t, vdiff))
        down = float(np.interp(rises[0], t, vdiff))
        references.append(0.5 * (up + down))
        lags.append(0.5 * (up - down))
    return np.array(references), np.array(lags)


def step_and_span(references):
    """Mean step (least-squares slope per code), smallest and largest step, and the span."""
    references = np.asarray(references, dtype=float)
    if references.ndim != 1 or len(references) < 2 or not np.all(np.isfinite(references)):
        raise MeasurementError("need at least two finite references")
    steps = np.diff(references)
    if np.any(steps <= 0):
        code = int(np.argmax(steps <= 0))
        raise MeasurementError(f"the reference does not rise from code {code} to {code + 1}")
    codes = np.arange(len(references))
    slope = float(np.polyfit(codes, references, 1)[0])
    return {
        "step": slope,
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
        "span": float(references[-1] - references[0]),
    }


def hysteresis_levels(t, vdiff, raw, threshold, start, top):
    """Clear and set levels from one ramp that starts at `start`, turns at `top` and comes back.

    raw (1 below the reference) must be high at the start, fall exactly once before top and
    rise exactly once after it. Returns the input differences at the two edges (clear, set)
    in volts.
    """
    t, vdiff = check_trace(t, vdiff, "input difference")
    check_trace(t, raw, "comparator output")
    if not t[0] <= start < top < t[-1]:
        raise MeasurementError(f"the ramp from {start:.4g} s over its top at {top:.4g} s lies outside the record (truncated)")
    if np.interp(start, t, np.asarray(raw, dtype=float)) < threshold:
        raise MeasurementError("the output is low at the start of the ramp, high expected")
    falls = falling_edges(t, raw, threshold)
    rises = rising_edges(t, raw, threshold)
    falls, rises = falls[falls > start], rises[rises > start]
    if len(falls) != 1 or falls[0] > top:
        raise MeasurementError(f"the output falls {len(falls)} times, once on the rising ramp expected")
    if len(rises) != 1 or rises[0] < top:
        raise MeasurementError(f"the output rises {len(rises)} times, once on the falling ramp expected")
    return float(np.interp(falls[0], t, vdiff)), float(np.interp(rises[0], t, vdiff))


def response_time(t, raw, threshold, step, stop):
    """Time from an input step at `step` to the first crossing of raw before `stop`."""
    t, raw = check_trace(t, raw, "comparator output")
    if not t[0] <= step < stop <= t[-1]:
        raise MeasurementError(f"the window {step:.4g} to {stop:.4g} s lies outside the record (truncated)")
    raw = np.asarray(raw, dtype=float)
    edges = np.concatenate((rising_edges(t, raw, threshold), falling_edges(t, raw, threshold)))
    edges = np.sort(edges[(edges > step) & (edges < stop)])
    if len(edges) == 0:
        raise MeasurementError(f"the output does not change between {step:.4g} and {stop:.4g} s")
    if len(edges) > 1:
        raise MeasurementError(f"the output changes {len(edges)} times after the step at {step:.4g} s, once expected")
    return float(edges[0] - step)


def gating(t, los, raw, done, supply, margin=0.1, settle=5e-9):
    """Check of los = los_raw or not done.

    Returns the lowest los while done is low (it must stay high; None if done is never low) and
    the largest distance of los from its expected level after done has been high for `settle`,
    in volts. A record with no steady point after done is an error. Points within `settle` of an edge of raw are left out, where the gates are still
    switching, and so are the samples on either side of each edge.
    """
    t, los = check_trace(t, los, "los")
    for values, label in ((raw, "los_raw"), (done, "done")):
        check_trace(t, values, label)
    los, raw, done = (np.asarray(values, dtype=float) for values in (los, raw, done))
    half = supply / 2
    low_done = done < half
    done_rises = rising_edges(t, done, half)
    raw_edges = np.concatenate((rising_edges(t, raw, half), falling_edges(t, raw, half)))
    lowest = None
    if np.any(low_done):
        lowest = float(los[low_done].min())
        if lowest < (1 - margin) * supply:
            raise MeasurementError(f"los falls to {lowest:.3g} V while done is low")

    steady = ~low_done
    if len(done_rises):
        steady &= t > done_rises[0] + settle
    for edge in raw_edges:
        steady &= np.abs(t - edge) > settle

    # A coarse time step can leave a sample mid-swing farther than settle from the interpolated edge.
    around = np.searchsorted(t, raw_edges)
    steady[np.clip(around - 1, 0, len(t) - 1)] = False
    steady[np.clip(around, 0, len(t) - 1)] = False
    if not np.any(steady):
        raise MeasurementError("no point with done high and los_raw steady, so the gating after done was not judged")
    expected = np.where(raw[steady] > half, supply, 0.0)
    worst = float(np.abs(los[steady] - expected).max())
    if worst > margin * supply:
        raise MeasurementError(f"los is {worst:.3g} V from los_raw with done high")
    return lowest, worst


def trim_responses(t, raw, threshold, steps, window):
    """Time from each code step to the comparator's edge in the expected direction.

    steps holds (time, rising) pairs, rising True where raw must go from low to high. raw must
    sit on the far side of threshold just before each step and cross exactly once within
    `window` after it. Returns an array of times in seconds.
    """
    t, raw = check_trace(t, raw, "comparator output")
    raw = np.asarray(raw, dtype=float)
    times = []
    for step, rising in steps:
        if not (t[0] < step and step + window <= t[-1]):
            raise MeasurementError(f"the code step at {step:.4g} s lies outside the record (truncated)")
        before = float(np.interp(step, t, raw))
        if (before > threshold) == rising:
            raise MeasurementError(f"the output is already {'high' if rising else 'low'} at the code step at {step:.4g} s")
        times.append(response_time(t, raw, threshold, step, step + window))
    return np.array(times)
