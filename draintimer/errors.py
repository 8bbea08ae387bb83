# ------------------------------------------------------------------
# errors.py    exception raised by every failed measurement
# ------------------------------------------------------------------


class MeasurementError(RuntimeError):
    pass
