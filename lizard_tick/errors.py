# ============================================================================
# errors.py   measurement failure
# ============================================================================


class MeasurementError(ValueError):
    """A record or a waveform that cannot give a valid figure."""
