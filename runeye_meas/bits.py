import numpy as np

from .cycles import rising_edges
from .errors import MeasurementError
from .eye import check_pattern
from .waveform import check_trace


def crossings(t, v, threshold):
    """Times where v crosses threshold in either direction, interpolated between points."""
    t, v = check_trace(t, v, "logic waveform")
    v = np.asarray(v, dtype=float)
    above = v >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(t, v, threshold):
    """Times where v falls through threshold."""
    t, v = check_trace(t, v, "logic waveform")
    return rising_edges(t, -np.asarray(v, dtype=float), -threshold)


def _plateau_centre(values, best):
    """Centre index of the longest run of entries equal to best."""
    longest, start, run_start = 0, 0, None
    for index, value in enumerate(list(values) + [None]):
        if value == best and run_start is None:
            run_start = index
        elif value != best and run_start is not None:
            if index - run_start > longest:
                longest, start = index - run_start, run_start
            run_start = None
    return start + (longest - 1) / 2


def check_bits(t, data, threshold, bits, bit_period, t_first, count_from,
               min_counted=200, steps=32, max_delay=6):
    """Bit errors of a logic output against the NRZ bits that drove the input.

    Bit k drives the input from t_first + k*bit_period. The output is sampled once a bit at
    every delay from 0 to max_delay bits, in `steps` steps a bit, and compared with the
    bits over those sampled at or after count_from (within the record). The delay with the
    most agreements fixes the latency, and the sampling delay is the centre of the longest
    run of delays that reach that count, the middle of the output's eye. Returns the
    sampling delay, the sample times of every bit, which of them are correct, the number
    counted and the errors among them.
    """
    t, data = check_trace(t, data, "data waveform")
    data = np.asarray(data, dtype=float)
    bits = check_pattern(t, bits, bit_period, t_first, max_delay)
    last_sample = t_first + (len(bits) + max_delay) * bit_period
    inside = np.count_nonzero((t >= t_first) & (t <= last_sample))
    if inside < 2 * len(bits):
        raise MeasurementError("record has fewer than two points a bit")

    starts = t_first + np.arange(len(bits)) * bit_period
    counted = starts >= count_from
    if not np.any(counted):
        raise MeasurementError(f"no bit is sent after {count_from:.4g} s")

    step = bit_period / steps
    agreements = []
    for delay_step in range(max_delay * steps):
        sampled = np.interp(starts + delay_step * step, t, data) > threshold
        agreements.append(int(np.count_nonzero(sampled[counted] == bits[counted].astype(bool))))
    best = max(agreements)
    delay = _plateau_centre(agreements, best) * step

    instants = starts + delay
    correct = (np.interp(instants, t, data) > threshold) == bits.astype(bool)
    counted = instants >= count_from
    if np.count_nonzero(counted) < min_counted:
        raise MeasurementError(
            f"{np.count_nonzero(counted)} bits sampled after {count_from:.4g} s, at least {min_counted} must be counted"
        )
    errors = int(np.count_nonzero(~correct[counted]))
    return {
        "delay": float(delay),
        "instants": instants,
        "correct": correct,
        "counted": int(np.count_nonzero(counted)),
        "errors": errors,
    }


def ready_time(instants, correct):
    """Sample time of the first bit of the unbroken run of correct bits that ends the record."""
    instants = np.asarray(instants, dtype=float)
    correct = np.asarray(correct, dtype=bool)
    if len(instants) == 0 or len(instants) != len(correct):
        raise MeasurementError("sample times and results must be of equal, non-zero length")
    if not correct[-1]:
        raise MeasurementError("the last bit is wrong, so no run of correct bits reaches the end of the record")
    wrong = np.nonzero(~correct)[0]
    first = wrong[-1] + 1 if len(wrong) else 0
    return float(instants[first])


def edge_jitter(t, data, threshold, bit_period, sample_delay, t_first, start, stop, min_edges=20):
    """Peak-to-peak spread of the output's edges about the bit grid, in unit intervals.

    The grid's edges lie half a bit before the sampling instants t_first + k*bit_period +
    sample_delay. Each edge between start and stop is taken as its distance from the nearest
    grid edge, and the spread is the largest less the smallest of those distances.
    """
    edges = crossings(t, data, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < min_edges:
        raise MeasurementError(f"{len(edges)} data edges between {start:.4g} and {stop:.4g} s, at least {min_edges} needed")
    grid = t_first + sample_delay - 0.5 * bit_period
    phase = (edges - grid) / bit_period
    phase -= np.round(phase)
    return float(phase.max() - phase.min())


def response_times(t, los, threshold, light_on, light_off):
    """Time from light_on to los clearing and from light_off to los setting."""
    clears = falling_edges(t, los, threshold)
    clears = clears[clears > light_on]
    if len(clears) == 0 or clears[0] > light_off:
        raise MeasurementError("los does not clear while the light is on")
    sets = rising_edges(t, los, threshold)
    sets = sets[sets > light_off]
    if len(sets) == 0:
        raise MeasurementError("los does not set after the light stops")
    return float(clears[0] - light_on), float(sets[0] - light_off)
