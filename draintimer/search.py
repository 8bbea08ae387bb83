# ------------------------------------------------------------------
# search.py    tester trim search over the SAE delay codes
# ------------------------------------------------------------------

import numpy as np

from draintimer.errors import MeasurementError

CODES    = range(8)
TOP_CODE = 7


class NoPassingCode(MeasurementError):
    pass


def first_passing_code(passes, codes=CODES):
    tried = []
    for code in codes:
        result = passes(code)
        if not isinstance(result, (bool, np.bool_)):
            raise TypeError(f"pass check for code {code} returned {result!r}, not a bool")
        if result:
            return code
        tried.append(code)
    raise NoPassingCode(f"no code passes, tried {tried}")


def stored_code(first, top=TOP_CODE):
    if not 0 <= first <= top:
        raise ValueError(f"first passing code {first} is outside 0 to {top}")
    return min(first + 1, top)
