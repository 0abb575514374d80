import numpy as np

from .errors import MeasurementError


def loop_gain(voltage_ratio, current_ratio):
    """Return ratio of a loop from Tian's two injections at one break.

    voltage_ratio is v(driver side) / v(load side) with the series source driven, and
    current_ratio is i(from driver) / i(into load) with the shunt source driven. The
    return ratio is positive at DC for negative feedback.
    """
    gv = np.asarray(voltage_ratio, dtype=complex)
    gi = np.asarray(current_ratio, dtype=complex)
    denominator = 2 - gv - gi
    if np.any(np.abs(denominator) == 0):
        raise MeasurementError("degenerate injection results")
    return (gv * gi - 1) / denominator


def phase_margin(freq, return_ratio):
    """Phase margin in degrees at the first unity-gain crossing of a return ratio.

    Returns (margin, crossing frequency, low-frequency gain). A return ratio that starts
    below unity has no crossing and is an error, as is one that never falls to unity.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(return_ratio, dtype=complex)
    if len(freq) != len(ratio) or len(freq) < 3 or not np.all(np.isfinite(ratio)):
        raise MeasurementError("loop sweep is empty or not finite")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} is below unity at the first point")
    if np.real(ratio[0]) <= 0:
        raise MeasurementError("loop is not negative feedback at the first point")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls to unity (truncated sweep)")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    f0, f1 = np.log10(freq[index - 1]), np.log10(freq[index])
    m0, m1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = m0 / (m0 - m1)
    crossing = 10 ** (f0 + share * (f1 - f0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + phase_at), float(crossing), float(magnitude[0])
