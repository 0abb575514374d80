import numpy as np

from .bits import crossings
from .cycles import rising_edges
from .errors import MeasurementError
from .table import read_table
from .waveform import check_trace

TRIM_CODES = range(16)


def read_trim_ramps(path):
    """Ramps written as rows of time, input, code, round, decision and stage output.

    Returns a dict keyed by (code, round) of (input, decision, stage) arrays, each ramp with
    a strictly rising input. Every code must be there with round low.
    """
    table = read_table(path, 6)
    codes, rounds = table[:, 2], table[:, 3]
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 15)):
        raise MeasurementError(f"{path}: a code is not a whole number from 0 to 15")
    if np.any((rounds != 0) & (rounds != 1)):
        raise MeasurementError(f"{path}: a round level is neither 0 nor 1")

    ramps = {}
    for code, level in sorted(set(zip(codes.astype(int), rounds.astype(int)))):
        rows = table[(codes == code) & (rounds == level)]
        if len(rows) < 20:
            raise MeasurementError(f"{path}: code {code} round {level} has {len(rows)} rows")
        if np.any(np.diff(rows[:, 0]) <= 0) or np.any(np.diff(rows[:, 1]) <= 0):
            raise MeasurementError(f"{path}: code {code} round {level} is not one rising ramp")
        ramps[(code, level)] = (rows[:, 1], rows[:, 4], rows[:, 5])
    missing = [code for code in TRIM_CODES if (code, 0) not in ramps]
    if missing:
        raise MeasurementError(f"{path}: no ramp for codes {missing} with round low")
    return ramps


def switching_input(inputs, decision, supply):
    """Input where a rising ramp first takes the decision through half the supply.

    The decision must start within 10 % of ground and end within 10 % of the supply, so
    that the switching point lies inside the ramp.
    """
    inputs, decision = check_trace(inputs, decision, "ramp")
    decision = np.asarray(decision, dtype=float)
    if decision[0] > 0.1 * supply or decision[-1] < 0.9 * supply:
        raise MeasurementError(
            f"decision runs from {decision[0]:.3g} to {decision[-1]:.3g} V: "
            "the switching point lies outside the ramp"
        )
    return float(rising_edges(inputs, decision, 0.5 * supply)[0])


def level_at(inputs, values, at):
    """A ramp's value at one input, interpolated; the input must lie inside the ramp."""
    inputs, values = check_trace(inputs, values, "ramp")
    if not inputs[0] <= at <= inputs[-1]:
        raise MeasurementError(f"{at:g} lies outside the ramp {inputs[0]:g} to {inputs[-1]:g}")
    return float(np.interp(at, inputs, values))


def transition_gain(inputs, output, low, high):
    """(high - low) over the input span from the first rise through low to the next through high.

    Between two simulated points the output is taken as a straight line, so a transition
    sharper than the ramp's points gives a lower bound.
    """
    inputs, output = check_trace(inputs, output, "ramp")
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    starts = rising_edges(inputs, output, low)
    if len(starts) == 0:
        raise MeasurementError(f"the output never rises through {low:g}")
    ends = rising_edges(inputs, output, high)
    ends = ends[ends >= starts[0]]
    if len(ends) == 0:
        raise MeasurementError(f"the output never rises through {high:g} after {low:g}")
    span = ends[0] - starts[0]
    if span <= 0:
        raise MeasurementError("the transition has no width")
    return float((high - low) / span)


def slope_near(inputs, values, at, half_width):
    """Least-squares slope of a ramp over the inputs within half_width of at."""
    inputs, values = check_trace(inputs, values, "ramp")
    inside = np.abs(inputs - at) <= half_width
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points within {half_width:g} of {at:g}")
    return float(np.polyfit(inputs[inside], np.asarray(values, dtype=float)[inside], 1)[0])


def trim_steps(points):
    """Steps between the switching inputs of adjacent codes, code c less code c + 1.

    A higher code moves the decision towards 1, so every step should be positive.
    """
    missing = [code for code in TRIM_CODES if code not in points]
    if missing:
        raise MeasurementError(f"no switching point for codes {missing}")
    values = np.array([points[code] for code in TRIM_CODES], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a switching point is not finite")
    return values[:-1] - values[1:]


def edge_delays(t, vin, out, out_threshold, start, bit_period):
    """Delays from each input zero crossing after start to the output's next crossing the same way.

    Returns the delays of rising edges, of falling edges, and the number of input edges
    that the output missed within one bit period.
    """
    t, vin = check_trace(t, vin, "input")
    t, out = check_trace(t, out, "output")
    vin = np.asarray(vin, dtype=float)
    out = np.asarray(out, dtype=float)
    if bit_period <= 0:
        raise MeasurementError("bit period must be positive")
    if not t[0] <= start < t[-1] - bit_period:
        raise MeasurementError(f"start {start:g} s leaves less than a bit of the record")

    out_rising = rising_edges(t, out, out_threshold)
    out_falling = rising_edges(t, -out, -out_threshold)
    delays = {True: [], False: []}
    missed = 0
    for edge in crossings(t, vin, 0.0):
        if edge <= start or edge > t[-1] - bit_period:
            continue
        after = np.interp(edge + 0.05 * bit_period, t, vin)
        rising = after > 0
        candidates = out_rising if rising else out_falling
        candidates = candidates[(candidates > edge) & (candidates < edge + bit_period)]
        if len(candidates) == 0:
            missed += 1
        else:
            delays[rising].append(candidates[0] - edge)
    if not delays[True] or not delays[False]:
        raise MeasurementError("no input edge of one direction or the other was followed by the output")
    return np.array(delays[True]), np.array(delays[False]), missed


def time_constant(t, v, start, stop, final):
    """Time constant of an exponential settling towards final, fitted over [start, stop]."""
    t, v = check_trace(t, v, "settling waveform")
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record (truncated)")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasurementError("fewer than five points in the window")
    distance = (v[inside] - final) / (np.interp(start, t, v) - final)
    if np.any(distance <= 0):
        raise MeasurementError("the waveform reaches or passes its final value inside the window")
    slope = np.polyfit(t[inside] - start, np.log(distance), 1)[0]
    if slope >= 0:
        raise MeasurementError("the waveform does not settle towards its final value")
    return float(-1.0 / slope)


def gating_errors(t, decision, done, los, data, supply, settle):
    """Points where data differs from decision AND done AND NOT los.

    Only points at least settle after the last crossing of any input are judged. Returns
    the number of points judged in each of the three states (passing, held by done, held by
    los) and the number of wrong ones. A state that is never judged is an error.
    """
    t, data = check_trace(t, data, "data")
    signals = []
    for name, values in (("decision", decision), ("done", done), ("los", los)):
        t, values = check_trace(t, values, name)
        signals.append(np.asarray(values, dtype=float))
    data = np.asarray(data, dtype=float)
    if settle <= 0:
        raise MeasurementError("settle must be positive")

    half = 0.5 * supply
    last_change = np.full(len(t), -np.inf)
    for values in signals:
        for edge in crossings(t, values, half):
            later = t >= edge
            last_change[later] = np.maximum(last_change[later], edge)
    judged = (t - last_change >= settle) & (t >= t[0] + settle)

    decision_high, done_high, los_high = (values > half for values in signals)
    expected = decision_high & done_high & ~los_high
    wrong = judged & ((data > half) != expected)

    passing = judged & done_high & ~los_high
    held_done = judged & ~done_high
    held_los = judged & done_high & los_high
    counts = (int(np.count_nonzero(passing)), int(np.count_nonzero(held_done)), int(np.count_nonzero(held_los)))
    if min(counts) == 0:
        raise MeasurementError(f"a gating state was never judged (points passing, done low, los high: {counts})")
    return counts, int(np.count_nonzero(wrong))
