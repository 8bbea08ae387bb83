# ------------------------------------------------------------------
# test_search.py    first passing code and stored code
# ------------------------------------------------------------------

import pytest

from draintimer import MeasurementError
from draintimer.search import NoPassingCode, first_passing_code, stored_code


def test_stops_at_first_pass():
    calls = []

    def passes(code):
        calls.append(code)
        return code >= 3

    assert first_passing_code(passes) == 3
    assert calls == [0, 1, 2, 3]


def test_code_zero_passing_ends_search():
    calls = []

    def passes(code):
        calls.append(code)
        return True

    assert first_passing_code(passes) == 0
    assert calls == [0]


def test_no_passing_code_tries_all_eight():
    calls = []

    def passes(code):
        calls.append(code)
        return False

    with pytest.raises(NoPassingCode):
        first_passing_code(passes)
    assert calls == list(range(8))
    assert issubclass(NoPassingCode, MeasurementError)


def test_failed_simulation_propagates():
    calls = []

    def passes(code):
        calls.append(code)
        if code == 2:
            raise MeasurementError("no crossing of v(sae)")
        return False

    with pytest.raises(MeasurementError, match="v\\(sae\\)") as caught:
        first_passing_code(passes)
    assert not isinstance(caught.value, NoPassingCode)
    assert calls == [0, 1, 2]


def test_non_bool_answer_fails():
    with pytest.raises(TypeError):
        first_passing_code(lambda code: None)


@pytest.mark.parametrize("first, stored", [(0, 1), (3, 4), (6, 7), (7, 7)])
def test_stored_code_adds_guard_and_saturates(first, stored):
    assert stored_code(first) == stored


def test_stored_code_outside_range_fails():
    with pytest.raises(ValueError):
        stored_code(8)
    with pytest.raises(ValueError):
        stored_code(-1)
