class MeasureError(ValueError):
    """A waveform or a set of figures that cannot give a valid measurement."""
