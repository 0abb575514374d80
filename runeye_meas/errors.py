class MeasurementError(ValueError):
    """A waveform or sweep that can't give the figure asked for."""
