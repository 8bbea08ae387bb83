# ------------------------------------------------------------------
# test_runner.py    header rewrite, printed figures and conditions
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from draintimer.errors import MeasurementError
from draintimer.runner import (SimulationError, check_log, check_start_nodes, cleared_state,
                               conditions, control, group_bit,
                               header_at, initial_conditions, printed, search_background)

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


# ------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------

def test_clean_log_passes():
    check_log(LOG + "Note: Dynamic gmin stepping completed\n", "search_code0")


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed",
                                  "Warning: True gmin stepping failed",
                                  "Warning: source stepping failed"])
def test_failed_operating_point_gives_no_figure(line):
    with pytest.raises(SimulationError, match="operating point"):
        check_log(LOG + line + "\n", "search_code0")


def test_error_line_or_exit_status_fails():
    with pytest.raises(SimulationError, match="out of interval"):
        check_log(LOG + "Error: measure  c3b0q  find(AT) : out of interval\n", "access")
    with pytest.raises(SimulationError, match="exit status 1"):
        check_log(LOG, "access", 1)


# ------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------

def test_control_saves_samples_but_writes_only_vectors():
    samples = [(f"c0b{bit}q", f"v(xc{bit}.q)", 4e-9) for bit in range(9)]
    lines = control(["v(clk)", "v(iclk)", "v(clk)"], 5.1e-9, "run.txt", "@m.x[delvto]", samples)
    saves = [line for line in lines if line.startswith("save ")]
    saved = " ".join(saves).replace("save ", "").split()
    assert len(saves) == 2 and len(saved) == 11 and saved.count("v(clk)") == 1
    assert "tran 100p 5.100000e-09" in lines
    assert "meas tran c0b8q find v(xc8.q) at=4.000000e-09" in lines
    assert lines[-2] == "wrdata run.txt v(clk) v(iclk)"
    assert lines[0] == ".control" and lines[-1] == ".endc"


def test_initial_conditions_in_volts():
    lines = initial_conditions({"xc0_0.q": 1, "xc0_0.qb": 0, "xctl.xfen.s1": 1,
                                "xg3.xsa.q": 0, "xg3.xsa.qb": 1}, 1.62)
    assert lines == [".ic v(xc0_0.q)=1.62 v(xc0_0.qb)=0 v(xctl.xfen.s1)=1.62 v(xg3.xsa.q)=0",
                     ".ic v(xg3.xsa.qb)=1.62"]


def test_search_background_is_opposite_to_first_access():
    background = search_background()
    # word 63 holds 1 in a column of zeros, word 60 holds 0 in a column of ones
    assert background[63] == 15 and background[60] == 0
    assert all(background[address] == 15 for address in range(0, 60, 4))
    assert all(address % 4 == 0 for address in background if address != 63)
    assert 59 not in background and 62 not in background and 1 not in background


def test_search_reads_the_far_row_holding_each_bit():
    from draintimer.runner import SEARCH_CYCLES
    assert not any(cycle.write for cycle in SEARCH_CYCLES)
    assert [cycle.address for cycle in SEARCH_CYCLES] == [63, 60]


def test_latch_bit_of_each_group():
    assert group_bit("xg3.xsa", 0b1000) == 1
    assert group_bit("xg0.xsa", 0b1000) == 0
    assert group_bit("xrep.xrsa", 0b1111) == 0


def test_cleared_state_of_each_leaf():
    leaves = [("xdt.xctl.xfen", "dff"), ("xdt.xg2.xsa", "sense_amp"),
              ("xdt.xarr.xc0_8", "bitcell"), ("xdt.xrep.xrd4", "bitcell")]
    levels = cleared_state(leaves, {"xdt.xarr.xc0_8": 1}, 0b0100, "xdt.")
    assert levels == {"xdt.xctl.xfen.s1": 1, "xdt.xg2.xsa.q": 1, "xdt.xg2.xsa.qb": 0,
                      "xdt.xarr.xc0_8.q": 1, "xdt.xarr.xc0_8.qb": 0,
                      "xdt.xrep.xrd4.q": 0, "xdt.xrep.xrd4.qb": 1}
    with pytest.raises(MeasurementError, match="no start state"):
        cleared_state([("xdt.xctl.xnew", "latch")], {}, 0)


# ------------------------------------------------------------------
# Operating point check of deck runs
# ------------------------------------------------------------------

def op_check(folder, log=None):
    if log is not None:
        (folder / "run.log").write_text(log)
    script = Path(__file__).resolve().parent.parent / "benches" / "op_check.py"
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_op_check_passes_clean_log(tmp_path):
    result = op_check(tmp_path, LOG + "Note: Dynamic gmin stepping completed\n")
    assert result.returncode == 0 and "operating_point_failures = 0" in result.stdout


def test_op_check_fails_failed_stepping_and_missing_log(tmp_path):
    result = op_check(tmp_path, LOG + "Warning: Dynamic gmin stepping failed\n")
    assert result.returncode == 1 and "gmin stepping failed" in result.stderr
    (tmp_path / "run.log").unlink()
    assert op_check(tmp_path).returncode == 1


def test_start_nodes_must_exist_in_schematic():
    leaves = [("xdt.xctl.xfen", "dff"), ("xdt.xg0.xsa", "sense_amp")]
    check_start_nodes({"xdt.xctl.xfen.s1": 1, "xdt.xg0.xsa.q": 0}, leaves)
    with pytest.raises(MeasurementError, match="dff has no node s2"):
        check_start_nodes({"xdt.xctl.xfen.s2": 1}, leaves)
    with pytest.raises(MeasurementError, match="no schematic"):
        check_start_nodes({"xdt.xg0.xnew.q": 1}, [("xdt.xg0.xnew", "latch")])


def test_initial_conditions_follow_supply_parameter():
    assert initial_conditions({"xdt.xctl.xfen.s1": 1, "xdt.xg0.xsa.q": 0}, "{vdd}") == \
        [".ic v(xdt.xctl.xfen.s1)={vdd} v(xdt.xg0.xsa.q)=0"]
