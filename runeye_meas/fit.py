import math
import re

import numpy as np
from scipy.optimize import least_squares, nnls
from scipy.special import log_ndtr

from .errors import MeasurementError
from .waveform import check_trace


def pole_pair(freq, pole_freq, pole_q, gain=1.0):
    """Response of gain / (1 + s/(w0 q) + (s/w0)^2) at each frequency."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * pole_freq
    return gain / (1 + s / (w0 * pole_q) + (s / w0) ** 2)


def pole_frequencies(pole_freq, pole_q):
    """Magnitudes of the two poles of a pair, lower first; a complex pair gives w0 twice."""
    if pole_freq <= 0 or pole_q <= 0:
        raise MeasurementError("pole frequency and Q must be positive")
    if pole_q > 0.5:
        return float(pole_freq), float(pole_freq)
    root = math.sqrt(1 - 4 * pole_q**2)
    low = pole_freq * (1 - root) / (2 * pole_q)
    high = pole_freq * (1 + root) / (2 * pole_q)
    return float(low), float(high)


def photodiode_divider(freq, rin, cpd, rpd):
    """Share of the photocurrent that reaches an input of resistance rin through cpd and rpd."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 1 / (1 + s * cpd * (rpd + rin))


def fit_pole_pair(freq, response, start, stop):
    """Low-frequency gain, natural frequency and Q of the pole pair that best fits a complex response.

    Magnitude and phase are fitted together, as the log of the ratio, between start and stop.
    """
    freq, response = check_trace(freq, response, "response")
    response = np.asarray(response, dtype=complex)
    inside = (freq >= start) & (freq <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(f"fewer than eight points between {start:g} and {stop:g} Hz")
    if np.any(response[inside] == 0):
        raise MeasurementError("response has a zero inside the fitted band")
    freq, response = freq[inside], response[inside]

    # Gain and frequency go in as logarithms, so the fit can't make them negative.
    gain = abs(response[0])
    magnitude = np.abs(response) / gain
    below = np.nonzero(magnitude < 10 ** (-3 / 20))[0]
    guess = freq[below[0]] if len(below) else freq[-1]

    def residual(values):
        ratio = np.log(pole_pair(freq, 10 ** values[1], 10 ** values[2], 10 ** values[0]) / response)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, [math.log10(gain), math.log10(guess), math.log10(0.6)])
    if not result.success:
        raise MeasurementError(f"pole fit did not converge: {result.message}")
    rms_error = math.sqrt(np.mean(result.fun**2))
    if rms_error > 0.1:
        raise MeasurementError(f"a pole pair does not fit the response (rms log error {rms_error:.3f})")
    return {
        "gain": float(10 ** result.x[0]),
        "pole_freq": float(10 ** result.x[1]),
        "pole_q": float(10 ** result.x[2]),
        "rms_error": rms_error,
    }


def noise_density(freq, white, flicker_corner, voltage, cpd):
    """Input-referred current density: white, flicker and a series voltage seen through cpd."""
    freq = np.asarray(freq, dtype=float)
    power = white**2 * (1 + flicker_corner / freq) + (2 * np.pi * freq * cpd * voltage) ** 2
    return np.sqrt(power)


def fit_noise(freq, density, cpd):
    """White density, flicker corner and series voltage density that fit an input-referred spectrum.

    The power is linear in the three terms, so a non-negative least-squares fit weighted by
    the measured power needs no starting guess.
    """
    freq, density = check_trace(freq, density, "noise density")
    density = np.asarray(density, dtype=float)
    if np.any(freq <= 0) or np.any(density <= 0):
        raise MeasurementError("noise frequencies and densities must be positive")
    power = density**2
    basis = np.column_stack([np.ones_like(freq), 1 / freq, (2 * np.pi * freq * cpd) ** 2])
    terms, _ = nnls(basis / power[:, None], np.ones_like(freq))
    if terms[0] <= 0:
        raise MeasurementError("noise fit found no white floor")
    white = math.sqrt(terms[0])
    return {
        "white": white,
        "flicker_corner": float(terms[1] / terms[0]),
        "voltage": math.sqrt(terms[2]),
    }


def trim_offset(codes, fine, round_coarse, round_fine, offset_mid, step, fine_step,
                round_coarse_step, round_fine_step, swing_limit, mid_code=32, fine_zero=3):
    """Differential output against the trim: linear in the codes and rounding units, compressed by a tanh."""
    linear = (offset_mid
              + step * (np.asarray(codes, dtype=float) - mid_code)
              + fine_step * (np.asarray(fine, dtype=float) - fine_zero)
              + round_coarse_step * np.asarray(round_coarse, dtype=float)
              + round_fine_step * np.asarray(round_fine, dtype=float))
    return swing_limit * np.tanh(linear / swing_limit)


SWEEP_LINE = re.compile(r"^sweep\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")


def read_trim_sweep(text):
    """Rows of code, fine code, round_coarse, round_fine and offset from lines `sweep C F RC RF V`.

    Other lines are skipped, and a line that starts with `sweep` but does not read is an error.
    """
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("sweep"):
            continue
        match = SWEEP_LINE.match(line)
        try:
            if not match:
                raise ValueError
            row = [int(match.group(index)) for index in range(1, 5)] + [float(match.group(5))]
        except ValueError:
            raise MeasurementError(f"code sweep: unreadable line {line[:60]!r}") from None
        rows.append(row)
    if not rows:
        raise MeasurementError("code sweep: no sweep lines")
    return np.array(rows, dtype=float)


def fit_trim_sweep(codes, fine, round_coarse, round_fine, offsets, mid_code=32, fine_zero=3):
    """Offset at the zero trim, coarse and fine steps, both rounding units and compression from a DC sweep.

    The offsets are fitted by trim_offset. Four coarse codes or more, four fine codes or more
    and both states of each rounding unit are needed.
    """
    columns = [np.asarray(values, dtype=float) for values in (codes, fine, round_coarse, round_fine, offsets)]
    if any(column.ndim != 1 or len(column) != len(columns[0]) for column in columns):
        raise MeasurementError("code sweep: codes, fine codes, rounding states and offsets must be 1-D and of equal length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasurementError("code sweep: holds a value that is not finite")
    codes, fine, round_coarse, round_fine, offsets = columns
    if np.any((codes < 0) | (codes > 63) | (codes != np.round(codes))):
        raise MeasurementError("code sweep: coarse codes must be whole numbers from 0 to 63")
    if np.any((fine < 0) | (fine > 7) | (fine != np.round(fine))):
        raise MeasurementError("code sweep: fine codes must be whole numbers from 0 to 7")
    for name, states in (("round_coarse", round_coarse), ("round_fine", round_fine)):
        if not np.all((states == 0) | (states == 1)):
            raise MeasurementError(f"code sweep: {name} states must be 0 or 1")
        if not (np.any(states == 0) and np.any(states == 1)):
            raise MeasurementError(f"code sweep: needs both {name} states")
    if len(np.unique(codes)) < 4 or len(np.unique(fine)) < 4:
        raise MeasurementError("code sweep: needs four coarse codes or more and four fine codes or more")

    # Start from a plane through the points nearest the zero trim, where compression is least.
    distance = np.abs(codes - mid_code)
    near = distance <= np.sort(np.unique(distance))[min(len(np.unique(distance)) - 1, 2)]
    basis = np.column_stack([np.ones_like(codes), codes - mid_code, fine - fine_zero, round_coarse, round_fine])
    if np.linalg.matrix_rank(basis[near]) < basis.shape[1]:
        near = np.ones_like(codes, dtype=bool)
    start, _, rank, _ = np.linalg.lstsq(basis[near], offsets[near], rcond=None)
    if rank < basis.shape[1] or start[1] == 0:
        raise MeasurementError("code sweep: the offset does not move with each trim term")
    widest = np.max(np.abs(offsets))

    def residual(values):
        return trim_offset(codes, fine, round_coarse, round_fine, *values[:5], 10 ** values[5],
                           mid_code, fine_zero) - offsets

    result = least_squares(residual, list(start) + [math.log10(4 * widest)])
    if not result.success:
        raise MeasurementError(f"code sweep fit did not converge: {result.message}")
    return {
        "offset_mid": float(result.x[0]),
        "step": float(result.x[1]),
        "fine_step": float(result.x[2]),
        "round_coarse_step": float(result.x[3]),
        "round_fine_step": float(result.x[4]),
        "swing_limit": float(10 ** result.x[5]),
        "worst_residual": float(np.max(np.abs(result.fun))),
    }


def error_pct(value, reference):
    """Relative difference in percent of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise MeasurementError("error needs finite values and a non-zero reference")
    return 100.0 * abs(value - reference) / abs(reference)


def bit_error_ratio(high, low, sigma):
    """Q factor, bit-error ratio and its log10 for two levels with equal Gaussian noise about their mid level."""
    if not (math.isfinite(high) and math.isfinite(low)) or not (math.isfinite(sigma) and sigma > 0):
        raise MeasurementError("bit-error ratio needs finite levels and a positive noise sigma")
    if high <= low:
        raise MeasurementError("the high level must lie above the low level")
    q = (high - low) / (2 * sigma)
    return {
        "q": float(q),
        "ber": float(0.5 * math.erfc(q / math.sqrt(2))),
        "ber_log10": float(log_ndtr(-q) / math.log(10)),
    }


def seeded_noise(density, count, step, seed):
    """Samples of Gaussian noise every `step` seconds whose one-sided density is density(f).

    Each frequency bin gets a seeded random phase and amplitude, so a record is repeatable.
    The mean is zero.
    """
    if count < 4 or step <= 0:
        raise MeasurementError("noise record needs four samples or more and a positive step")
    generator = np.random.default_rng(seed)
    freq = np.fft.rfftfreq(count, step)
    power = np.zeros_like(freq)
    power[1:] = np.asarray(density(freq[1:]), dtype=float) ** 2
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise MeasurementError("noise density must be finite")
    spread = np.sqrt(power * count / (2 * step))
    bins = spread * (generator.standard_normal(len(freq)) + 1j * generator.standard_normal(len(freq))) / math.sqrt(2)
    if count % 2 == 0:
        bins[-1] = spread[-1] * generator.standard_normal()
    return np.fft.irfft(bins, n=count)
