"""Measurements for the Runeye benches: bandwidth, eye opening, offset and cycle counts."""

from .errors import MeasurementError
from .waveform import read_wrdata
from .bandwidth import bandwidth, gain_at
from .eye import eye_opening, prbs7
from .offset import window_mean
from .cycles import rising_edges, cycles_between
from .loop import loop_gain, phase_margin

__all__ = [
    "MeasurementError",
    "read_wrdata",
    "bandwidth",
    "gain_at",
    "eye_opening",
    "prbs7",
    "window_mean",
    "rising_edges",
    "cycles_between",
    "loop_gain",
    "phase_margin",
]
