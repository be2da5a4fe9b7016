class MeasureError(ValueError):
    """A waveform or figure that cannot be measured."""
