class MeasurementError(ValueError):
    """Bad or incomplete input to a measurement."""
