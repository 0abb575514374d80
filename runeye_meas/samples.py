import numpy as np

from .errors import MeasurementError


def summarize(values):
    """Mean, sample standard deviation and worst (largest magnitude, with its sign) of one figure over samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError("at least two samples are needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not finite")
    worst = values[np.argmax(np.abs(values))]
    return {
        "count": len(values),
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)),
        "worst": float(worst),
        "least": float(values.min()),
        "greatest": float(values.max()),
    }
