import numpy as np

from .errors import MeasurementError
from .waveform import check_trace


def prbs7(count, state=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), the pattern that the eye bench drives."""
    if not 0 < state < 128:
        raise MeasurementError("PRBS7 state must be 1 to 127")
    bits = np.empty(count, dtype=int)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & 0x7F
    return bits


def check_pattern(t, bits, bit_period, t_first, max_delay):
    """The bits as an integer array, once the record is known to cover them and a delay of max_delay bits."""
    bits = np.asarray(bits, dtype=int)
    if bit_period <= 0:
        raise MeasurementError("bit period must be positive")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be 0 or 1")
    last_needed = t_first + (len(bits) + max_delay) * bit_period
    if t_first < t[0] or last_needed > t[-1]:
        raise MeasurementError(
            f"record {t[0]:.4g} to {t[-1]:.4g} s does not cover the bits and a delay up to {last_needed:.4g} s (truncated)"
        )
    return bits


def nrz_points(bits, start, bit_period, edge, low, high):
    """PWL corners of an NRZ current from `start`, each change ramped over `edge` from its bit boundary."""
    if edge <= 0 or edge >= bit_period:
        raise MeasurementError("the edge must be positive and shorter than a bit")
    points = [(0.0, low), (start, low)]
    level = low
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            time = start + index * bit_period
            points += [(time, level), (time + edge, target)]
            level = target
    return points


def _run_ends(bits, length):
    """Indices of bits that end a run of at least `length` equal bits."""
    ends = []
    run = 1
    for index in range(1, len(bits)):
        run = run + 1 if bits[index] == bits[index - 1] else 1
        if run >= length:
            ends.append(index)
    return np.array(ends, dtype=int)


def eye_opening(t, v, bits, bit_period, t_first, skip=8, settle_run=4, steps=64, max_delay=4):
    """Vertical eye opening of an NRZ response, in percent of its settled swing.

    Bit k of `bits` drives the input from t_first + k*bit_period. The response is sampled
    once a bit at every delay from 0 to `max_delay` bits in `steps` steps a bit, and the delay
    with the widest opening is kept. The opening is taken about the eye's own mid level,
    halfway between the settled high and low levels (the ends of runs of `settle_run` or
    more equal bits): twice the smaller of the lowest one's and the highest zero's margins
    from that level. The first `skip` bits are left out. Polarity is the input's: a response
    that falls for a one does not correlate with the pattern and is an error.
    """
    t, v = check_trace(t, v, "eye waveform")
    v = np.asarray(v, dtype=float)
    bits = check_pattern(t, bits, bit_period, t_first, max_delay)
    if len(bits) <= skip + 2 * settle_run:
        raise MeasurementError("too few bits for an eye")
    last_needed = t_first + (len(bits) + max_delay) * bit_period
    step = bit_period / steps
    inside = np.count_nonzero((t >= t_first) & (t <= last_needed))
    if inside < 4 * (len(bits) + max_delay):
        raise MeasurementError("waveform has fewer than four points a bit")

    keep = np.arange(skip, len(bits))
    ends = _run_ends(bits, settle_run)
    ends = ends[ends >= skip]
    high_ends = ends[bits[ends] == 1]
    low_ends = ends[bits[ends] == 0]
    if len(high_ends) == 0 or len(low_ends) == 0:
        raise MeasurementError(f"pattern has no run of {settle_run} ones and of {settle_run} zeros after the skipped bits")
    ones = keep[bits[keep] == 1]
    zeros = keep[bits[keep] == 0]

    # The delay that best correlates with the pattern fixes which bit is which. Phases
    # within half a bit of it are then searched for the widest opening.
    times = t_first + np.arange(len(bits)) * bit_period
    pattern = bits[keep] - bits[keep].mean()
    samples = []
    correlation = []
    for delay_step in range(max_delay * steps):
        sample = np.interp(times + delay_step * step, t, v)
        centred = sample[keep] - sample[keep].mean()
        spread = np.sqrt(np.sum(centred**2) * np.sum(pattern**2))
        samples.append(sample)
        correlation.append(np.sum(centred * pattern) / spread if spread > 0 else 0.0)
    aligned = int(np.argmax(correlation))
    if correlation[aligned] < 0.5:
        raise MeasurementError(
            f"response does not follow the input (best correlation with the pattern {correlation[aligned]:.2f})"
        )

    best = None
    for delay_step in range(max(0, aligned - steps // 2), min(len(samples), aligned + steps // 2 + 1)):
        sample = samples[delay_step]
        high = sample[high_ends].mean()
        low = sample[low_ends].mean()
        swing = high - low
        if swing <= 0:
            continue
        mid = 0.5 * (high + low)
        lowest_one = sample[ones].min()
        highest_zero = sample[zeros].max()
        margin = min(lowest_one - mid, mid - highest_zero)
        opening = 200.0 * margin / swing
        if best is None or opening > best["opening_pct"]:
            best = {
                "opening_pct": float(opening),
                "swing": float(swing),
                "mid": float(mid),
                "delay": float(delay_step * step),
                "lowest_one": float(lowest_one),
                "highest_zero": float(highest_zero),
            }
    if best is None:
        raise MeasurementError("no delay gives a positive swing: the response does not follow the input")
    return best
