import numpy as np

from .errors import MeasurementError


def transfer_linearity(codes, output):
    """Average step, DNL and INL of a DAC transfer over consecutive codes.

    The step is the endpoint slope (last minus first over the number of steps), and DNL and
    INL are in steps against it, each given as its largest magnitude with its sign.
    """
    codes = np.asarray(codes)
    output = np.asarray(output, dtype=float)
    if codes.ndim != 1 or codes.shape != output.shape:
        raise MeasurementError("codes and outputs must be 1-D and of equal length")
    if len(codes) < 3:
        raise MeasurementError("fewer than three codes")
    if not np.all(np.isfinite(output)):
        raise MeasurementError("an output is not finite")
    if not np.array_equal(codes, np.arange(codes[0], codes[0] + len(codes))):
        raise MeasurementError("codes must be consecutive and rising")

    step = (output[-1] - output[0]) / (len(output) - 1)
    if step == 0:
        raise MeasurementError("the output does not change over the codes")
    steps = np.diff(output)
    dnl = steps / step - 1
    inl = (output - (output[0] + step * np.arange(len(output)))) / step
    return {
        "step": float(step),
        "dnl": float(dnl[np.argmax(np.abs(dnl))]),
        "inl": float(inl[np.argmax(np.abs(inl))]),
        "smallest_step": float(steps.min()),
        "largest_step": float(steps.max()),
        "monotonic": bool(np.all(steps * np.sign(step) > 0)),
    }


def rows_of_codes(codes, count):
    """Check that a table holds codes 0 to count - 1, once each and in order."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not np.array_equal(codes, np.arange(count)):
        raise MeasurementError(f"codes 0 to {count - 1} are not all there, once each and in order")


def fine_coverage(rounding, widest_step, span_low, span_high, fine_rounding, fine_step):
    """Whether the fine span cancels every residual that the coarse search can leave.

    With its rounding unit on, the coarse search stops with a residual between the rounding
    unit's current less the widest coarse step and the rounding unit's current. The fine trim
    cancels a residual r by adding -r, so its span about the zero trim, from span_low up to
    span_high, must reach the widest step less the rounding current upwards and the rounding
    current downwards. Each margin is positive where the span reaches.

    The fine search rounds as well, and leaves its residual between the fine rounding current
    less a fine step and the fine rounding current. A search that ends at either end of the
    span still meets that bound a little beyond the end, which the two reach figures add.
    """
    values = np.array([rounding, widest_step, span_low, span_high, fine_rounding, fine_step], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a coverage input is not finite")
    if min(rounding, widest_step, fine_rounding, fine_step) <= 0:
        raise MeasurementError("the rounding currents and the steps must be positive")
    if not span_low < 0 < span_high:
        raise MeasurementError("the fine span must run from below the zero trim to above it")
    residual_low = rounding - widest_step
    residual_high = rounding
    margin_negative = span_high + residual_low
    margin_positive = -span_low - residual_high
    return {
        "residual_low": float(residual_low),
        "residual_high": float(residual_high),
        "margin_negative": float(margin_negative),
        "margin_positive": float(margin_positive),
        "reach_negative": float(margin_negative + fine_step - fine_rounding),
        "reach_positive": float(margin_positive + fine_rounding),
    }


def saturation_margin(vsd, vdsat):
    """Smallest source-drain voltage above the saturation voltage over a set of units, and its index."""
    vsd = np.asarray(vsd, dtype=float)
    vdsat = np.asarray(vdsat, dtype=float)
    if vsd.ndim != 1 or vsd.shape != vdsat.shape or len(vsd) == 0:
        raise MeasurementError("source-drain and saturation voltages must be 1-D, of equal length and not empty")
    if not (np.all(np.isfinite(vsd)) and np.all(np.isfinite(vdsat))):
        raise MeasurementError("a unit voltage is not finite")
    if np.any(vdsat <= 0):
        raise MeasurementError("a saturation voltage is not positive")
    margins = vsd - vdsat
    index = int(np.argmin(margins))
    return float(margins[index]), index
