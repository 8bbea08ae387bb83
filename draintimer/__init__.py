# ------------------------------------------------------------------
# __init__.py    measurement and stimulus code for the macro benches
# ------------------------------------------------------------------

from draintimer.errors import MeasurementError
from draintimer import measure, search, stimulus, waveform

__all__ = ["MeasurementError", "measure", "search", "stimulus", "waveform"]
