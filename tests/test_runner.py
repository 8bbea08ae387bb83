# ------------------------------------------------------------------
# test_runner.py    header rewrite, printed figures and conditions
# ------------------------------------------------------------------

import pytest

from draintimer.errors import MeasurementError
from draintimer.runner import conditions, header_at, printed

HEADER = """* ss_cold sample 3
.param MC_MM_SWITCH=1
.include /kit/models.spice
.option seed=3
.temp -40
.param vdd=1.62
"""


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

def test_header_moves_to_trim_conditions():
    text = header_at(HEADER, 1.8, 27)
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert "-40" not in text and "1.62" not in text
    assert ".option seed=3" in text and "MC_MM_SWITCH=1" in text


def test_header_without_temperature_fails():
    with pytest.raises(MeasurementError, match=".temp"):
        header_at(HEADER.replace(".temp -40\n", ""), 1.8, 27)


def test_header_with_two_supplies_fails():
    with pytest.raises(MeasurementError, match="vdd"):
        header_at(HEADER + ".param vdd=1.98\n", 1.8, 27)


# ------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------

LOG = """Circuit: draintimer access
delvto_probe = 7.516939e-02
Doing analysis at TEMP = -40.000000
errors = 0
"""


def test_printed_reads_named_value():
    assert printed(LOG, "delvto_probe") == pytest.approx(0.07516939)
    assert printed(LOG, "errors") == 0


def test_printed_missing_fails():
    with pytest.raises(MeasurementError, match="0 times"):
        printed(LOG, "access_ns")


def test_printed_twice_fails():
    with pytest.raises(MeasurementError, match="2 times"):
        printed(LOG + "errors = 3\n", "errors")


def test_printed_garbled_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        printed("errors = 1.2.3\n", "errors")
    with pytest.raises(MeasurementError, match="not finite"):
        printed("errors = nan\n", "errors")


# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

def environment(folder):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text("")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "ss_cold",
            "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40", "SIGNOFF_FREQ_MHZ": "100"}


def test_conditions_read_corner_and_parameters(tmp_path):
    found = conditions(environment(tmp_path))
    assert found.corner == "ss_cold"
    assert found.vdd == pytest.approx(1.62) and found.temp == pytest.approx(-40)
    assert found.params["freq_mhz"] == "100"


def test_conditions_missing_variable_fails(tmp_path):
    environ = environment(tmp_path)
    del environ["SIGNOFF_VDD"]
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        conditions(environ)


def test_conditions_missing_header_fails(tmp_path):
    environ = environment(tmp_path)
    environ["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    with pytest.raises(MeasurementError, match="does not exist"):
        conditions(environ)
