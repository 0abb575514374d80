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
