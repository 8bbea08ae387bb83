# ------------------------------------------------------------------
# test_die.py    access, cell and output checks of one die
# ------------------------------------------------------------------

import numpy as np
import pytest

from draintimer import MeasurementError, runner, waveform
from draintimer.stimulus import Cycle, Stimulus

VDD  = 1.8
NS   = 1e-9
TIME = np.linspace(0.0, 16 * NS, 1601)

# word 5 is row 1, column 1 of each group: bit 0 in column 1, bit 1 in 5
CYCLES = [Cycle(True, 5, 0b01), Cycle(False, 5)]


class FakeDie(runner.Die):
    bits = (0, 1)

    def __init__(self):
        self.draws = {}

    def node(self, path):
        return path

    def sample_time(self, stimulus, index):
        return stimulus.edges()[index] + 4 * NS

    def cell_path(self, row, column):
        return f"xc{row}_{column}"


def level(*steps):
    # (time in ns, level in V) steps from 0 V
    values = np.zeros_like(TIME)
    for at, volts in steps:
        values[TIME >= at * NS] = volts
    return values


def make_run(iclk=((1.3, VDD), (2.0, 0.0), (11.3, VDD), (12.0, 0.0)),
             dout=((12.0, VDD),), cells=None):
    stimulus = Stimulus(CYCLES, 10 * NS, VDD, trim=1, first_edge=1 * NS)
    names = ["time", "v(clk)", "v(iclk)", "v(dout0)", "v(dout1)"]
    table = np.column_stack([TIME, level((1.0, VDD), (6.0, 0.0), (11.0, VDD)), level(*iclk),
                             level(*dout), np.zeros_like(TIME)])
    cells = cells or {"c0b0": (VDD, 0.0), "c0b1": (0.0, VDD), "c1b0": (VDD, 0.0),
                      "c1b1": (0.0, VDD)}
    log = "".join(f"{name}q = {q}\n{name}qb = {qb}\n" for name, (q, qb) in cells.items())
    return runner.Run("test", 1, VDD, stimulus, waveform.Waveform(names, table), log)


def test_right_run_has_no_errors():
    die = FakeDie()
    run = make_run()
    die.check_accesses(run)
    assert die.errors(run) == 0


def test_wrong_output_bit_counts():
    assert FakeDie().errors(make_run(dout=())) == 1


def test_wrong_or_undecided_cell_counts():
    cells = {"c0b0": (0.0, VDD), "c0b1": (0.0, VDD), "c1b0": (0.9, 0.9), "c1b1": (0.0, VDD)}
    assert FakeDie().errors(make_run(cells=cells)) == 2


def test_missing_cell_sample_fails():
    cells = {"c0b0": (VDD, 0.0), "c0b1": (0.0, VDD), "c1b0": (VDD, 0.0)}
    with pytest.raises(MeasurementError, match="c1b1q is printed 0 times"):
        FakeDie().errors(make_run(cells=cells))


def test_access_that_did_not_happen_fails():
    with pytest.raises(MeasurementError, match=r"cycles \[1\]"):
        FakeDie().check_accesses(make_run(iclk=((1.3, VDD), (2.0, 0.0))))


def test_draws_must_agree():
    die = FakeDie()
    die.draws = {"search_code0": 2.38e-3, "measure_1": 2.38e-3}
    die.check_draws()
    die.draws["measure_0"] = 2.39e-3
    with pytest.raises(MeasurementError, match="different draws"):
        die.check_draws()
