import numpy as np

from .cycles import rising_edges
from .errors import MeasurementError
from .waveform import check_trace


def decisions_from_levels(levels, supply, margin=0.1):
    """Decisions (True for high) from output levels, each of which must lie within margin x supply of a rail."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0:
        raise MeasurementError("no output levels")
    if not np.all(np.isfinite(levels)) or not np.isfinite(supply) or supply <= 0:
        raise MeasurementError("output levels or supply not finite")
    undecided = (levels > margin * supply) & (levels < (1 - margin) * supply)
    if np.any(undecided):
        level = levels[np.argmax(undecided)]
        raise MeasurementError(f"output at {level:.3g} V is no logic level on a {supply:.3g} V supply")
    return levels > supply / 2


def switching_point(inputs, decisions):
    """Input where the decision turns from low to high, from the trials of a search.

    Returns the midpoint between the highest input decided low and the lowest input decided
    high, and the width of that bracket. A low decision above a high one is an error.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape:
        raise MeasurementError("inputs and decisions must be 1-D and of equal length")
    if not np.all(np.isfinite(inputs)):
        raise MeasurementError("an input is not finite")
    if decisions.dtype != bool:
        raise MeasurementError("decisions must be booleans")
    if not np.any(decisions) or np.all(decisions):
        raise MeasurementError("the trials do not bracket the switching point (out of the search range)")
    highest_low = inputs[~decisions].max()
    lowest_high = inputs[decisions].min()
    if highest_low >= lowest_high:
        raise MeasurementError(
            f"decided low at {highest_low:g} but high at {lowest_high:g}: the decision is not monotonic in the input"
        )
    return 0.5 * (highest_low + lowest_high), lowest_high - highest_low


def decision_delay(t, clock, out, threshold, after):
    """Time from the first rising clock edge after `after` to the next crossing of out, either way."""
    t, clock = check_trace(t, clock, "clock")
    t, out = check_trace(t, out, "comparator output")
    edges = rising_edges(t, clock, threshold)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasurementError(f"no rising clock edge after {after:g} s")
    edge = edges[0]
    crossings = np.concatenate((rising_edges(t, out, threshold), rising_edges(t, -np.asarray(out), -threshold)))
    crossings = np.sort(crossings[crossings > edge])
    if len(crossings) == 0:
        raise MeasurementError(f"the output does not change after the clock edge at {edge:g} s")
    return float(crossings[0] - edge)
