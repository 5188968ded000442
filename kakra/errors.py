# ============================================================================
# errors.py      exceptions shared by the measurement code
# ============================================================================


class MeasurementError(ValueError):
    """A reading or a simulation result that cannot be used."""
