class MeasurementError(ValueError):
    """A simulation output that is missing, garbled or holds nothing to measure."""
