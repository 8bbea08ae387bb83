# ------------------------------------------------------------------
# test_waveform.py    wrdata reader on good and garbled tables
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from draintimer import MeasurementError, waveform

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_table():
    wave = waveform.load(CASES / "access.txt")
    assert wave.names == ("time", "v(clk)", "v(xdut.dout0)", "v(xdut.dout1)")
    assert len(wave.time) == 10
    assert wave.time[-1] == pytest.approx(10e-9, abs=1e-18)
    assert wave["v(clk)"][2] == pytest.approx(1.8)
    assert wave["v(xdut.dout1)"][6] == pytest.approx(1.8)
    assert wave["v(xdut.dout1)"][5] == pytest.approx(0.0)


def test_lookup_ignores_case():
    wave = waveform.load(CASES / "access.txt")
    assert np.array_equal(wave["V(XDUT.DOUT0)"], wave["v(xdut.dout0)"])
    assert "V(CLK)" in wave


def test_unknown_vector_fails():
    wave = waveform.load(CASES / "access.txt")
    with pytest.raises(MeasurementError, match="v\\(dout0\\)"):
        wave["v(dout0)"]


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        waveform.load(CASES / "no_such_table.txt")


@pytest.mark.parametrize("name, line, message", [
    ("no_header.txt",   1, "no header"),
    ("wrong_scale.txt", 1, "not the time scale"),
    ("duplicate.txt",   1, "appears twice"),
    ("short_row.txt",   3, "2 fields"),
    ("not_number.txt",  3, "'1.8V' is not a number"),
    ("nan.txt",         3, "nan is not finite"),
    ("overflow.txt",    3, "out of range"),
    ("backwards.txt",   4, "time decreases"),
])
def test_garbled_table_fails_at_its_line(name, line, message):
    with pytest.raises(MeasurementError) as caught:
        waveform.load(CASES / name)
    text = str(caught.value)
    assert f"{name}:{line}:" in text
    assert message in text


@pytest.mark.parametrize("name, message", [
    ("empty.txt",   "is empty"),
    ("one_row.txt", "1 rows"),
])
def test_table_without_data_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        waveform.load(CASES / name)


def test_table_shape_must_match_names():
    with pytest.raises(MeasurementError):
        waveform.Waveform(["time", "v(q)"], np.zeros((4, 3)))
    with pytest.raises(MeasurementError):
        waveform.Waveform(["time", "v(q)", "V(Q)"], np.zeros((4, 3)))
