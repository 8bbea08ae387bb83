# ------------------------------------------------------------------
# test_netlist.py    subcircuits, node names, detector and slice
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from draintimer import MeasurementError, deck, netlist

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "small_macro.sp").read_text()

sys.path.insert(0, str(ROOT / "benches"))
import split  # noqa: E402

PINS = {"inverter": {"A": "in", "Y": "out", "VDD": "inout", "VSS": "inout"},
        "nand2": {"A": "in", "B": "in", "Y": "out", "VDD": "inout", "VSS": "inout"},
        "bitcell": {"BL": "inout", "BLB": "inout", "WL": "in", "VDD": "inout", "VSS": "inout"}}


def cells(text=SMALL):
    return netlist.library(text)


def macro_scope(found):
    return netlist.Scope(found, [netlist.Instance("xdt", deck.macro_nodes(), "draintimer")])


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def test_continuations_comments_and_parameters():
    found = netlist.library(""".subckt top A B
* a comment
xone A
+ B mid cell w=1 ad='int((nf+1)/2) * W'
c1 B 0 2f $ wire
.ends
""")
    top = found["top"]
    assert top.ports == ("A", "B")
    assert top.instances == [netlist.Instance("xone", ("A", "B", "mid"), "cell")]
    assert top.capacitors == [("c1", "B", "0", "2f")]


def test_small_macro_levels():
    found = cells()
    top = found["draintimer"]
    assert len(top.ports) == 22
    assert [item.cell for item in top.instances] == [
        "control", "row_decoder", "replica_column", "array", "column_group", "column_group"]
    assert top.instance("xrep").nets == ("ICLK", "PREB", "RBL_DET", "VDD", "VSS")
    with pytest.raises(MeasurementError, match="0 instances"):
        top.instance("xg1")


@pytest.mark.parametrize("text, message", [
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "inside"),
    (".subckt a X\nx1 X cell\n", "no .ends"),
    (".ends\n", "without .subckt"),
    (".subckt a X\n.ends\n.subckt A Y\n.ends\n", "defined twice"),
    ("+ X Y\n", "nothing to continue"),
    (".subckt a X\nxlonely\n.ends\n", "without a cell"),
    (".subckt a X\nc1 X 0\n.ends\n", "without a value"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        netlist.library(text)


def test_port_count_mismatch_fails():
    found = netlist.library(".subckt inv A Y\n.ends\n.subckt top\nx1 a inv\n.ends\n")
    with pytest.raises(MeasurementError, match="1 nets to inv, which has 2 ports"):
        netlist.ports_of(found, found["top"].instances[0])


# ------------------------------------------------------------------
# Node names
# ------------------------------------------------------------------

def test_node_names_follow_ports_up():
    scope = macro_scope(cells())
    assert scope.node("xdt.iclk") == "xdt.iclk"
    assert scope.node("xdt.xctl.iclk") == "xdt.iclk"
    assert scope.node("xdt.xrep.rwl") == "xdt.xrep.rwl"
    assert scope.node("xdt.xg3.dout") == "dout3"
    assert scope.node("xdt.xg3.done") == "xdt.done3"
    assert scope.node("xdt.xarr.xc15_15.q") == "xdt.xarr.xc15_15.q"
    assert scope.node("xdt.xctl.xfen.s1") == "xdt.xctl.xfen.s1"
    assert scope.node("xdt.xctl.vss") == "0"


def test_node_name_of_a_replica_wordline_made_a_port():
    # RWL moved out of replica_column: the same path now names the macro net
    text = SMALL.replace("xrep ICLK PREB RBL_DET VDD VSS replica_column",
                         "xrep ICLK PREB RBL_DET RWL VDD VSS replica_column")
    text = text.replace(".subckt replica_column ICLK PREB RBL_DET VDD VSS",
                        ".subckt replica_column ICLK PREB RBL_DET RWL VDD VSS")
    assert macro_scope(cells(text)).node("xdt.xrep.rwl") == "xdt.rwl"


def test_unknown_instance_in_path_fails():
    scope = macro_scope(cells())
    with pytest.raises(MeasurementError, match="0 instances named xg2"):
        scope.node("xdt.xg2.sae")
    with pytest.raises(MeasurementError, match="empty part"):
        scope.node("xdt..iclk")


def test_leaves_below_the_macro():
    scope = macro_scope(cells())
    found = scope.leaves(["dff", "sense_amp", "bitcell"])
    assert ("xdt.xctl.xfen", "dff") in found
    assert ("xdt.xrep.xrc0", "bitcell") in found
    assert ("xdt.xg3.xsa", "sense_amp") in found
    assert sum(cell == "bitcell" for path, cell in found) == 6
    assert netlist.nets_inside(cells()["dff"]) >= {"s1", "m1"}


# ------------------------------------------------------------------
# Symbol pins and the replica detector
# ------------------------------------------------------------------

def test_pin_directions_from_symbol():
    symbol = (ROOT / "xschem" / "nand2.sym").read_text()
    assert netlist.pin_directions(symbol) == PINS["nand2"]


def test_symbol_without_pins_fails():
    with pytest.raises(MeasurementError, match="no pins"):
        netlist.pin_directions("v {xschem version=3.4.5}\n")
    with pytest.raises(MeasurementError, match="without name or dir"):
        netlist.pin_directions("B 5 0 0 1 1 {name=A}\n")


def test_trip_copy_of_parallel_detector():
    gate, copy = netlist.trip_copy(cells(), PINS.get, "xtrip", "trip", {"VDD": "vdd", "VSS": "0"})
    assert gate.name == "xdeta"
    assert copy.line() == "xtrip trip trip vdd 0 inverter"


def test_detector_of_two_kinds_fails():
    text = SMALL.replace("xdetb RBL RBL_DET VDD VSS inverter",
                         "xdetb RBL VDD RBL_DET VDD VSS nand2\n"
                         ".subckt nand2 A B Y VDD VSS\n.ends nand2")
    text = text.replace(".ends replica_column\n", "")
    text = text.replace(".subckt nand2", ".ends replica_column\n.subckt nand2")
    with pytest.raises(MeasurementError, match="not one detector"):
        netlist.detector(cells(text), PINS.get)


def test_detector_with_second_input_cannot_be_copied():
    text = SMALL.replace("xdeta RBL RBL_DET VDD VSS inverter\nxdetb RBL RBL_DET VDD VSS inverter",
                         "xdeta RBL ICLK RBL_DET VDD VSS nand2")
    text += ".subckt nand2 A B Y VDD VSS\n.ends nand2\n"
    with pytest.raises(MeasurementError, match="input B besides RBL"):
        netlist.trip_copy(cells(text), PINS.get, "xtrip", "trip", {"VDD": "vdd", "VSS": "0"})


def test_no_detector_fails():
    text = SMALL.replace("xdeta RBL RBL_DET", "xdeta ICLK RBL_DET")
    text = text.replace("xdetb RBL RBL_DET", "xdetb ICLK RBL_DET")
    with pytest.raises(MeasurementError, match="no gate input on RBL"):
        netlist.detector(cells(text), PINS.get)


# ------------------------------------------------------------------
# Column slice
# ------------------------------------------------------------------

FIXTURE = deck.supply() + deck.buffers() + deck.loads()


def slice_lines(text=SMALL):
    instances, loads = split.column_slice(cells(text), FIXTURE)
    return [instance.line() for instance in instances], loads


def test_slice_takes_macro_lines_with_bench_names():
    lines, loads = slice_lines()
    assert "xctl clk en we done0 iclk preb wlen vdd 0 control" in lines
    assert "xdec wlen wl0 wl1 wl15 vdd 0 row_decoder" in lines
    assert "xrep iclk preb rbl_det vdd 0 replica_column" in lines
    assert "xg3 bl12 blb12 preb rbl_det done3 dout3 vdd 0 column_group" in lines
    assert "xg0 bl0 blb0 preb rbl_det done0 dout0 vdd 0 column_group" in lines
    assert not any(line.startswith("xarr") for line in lines)
    assert loads == ["cbl12 bl12 0 4.8f", "cwl1 wl1 0 8f"]


def test_slice_keeps_tested_columns_and_accessed_rows():
    lines, loads = slice_lines()
    kept = {line.split()[0] for line in lines if line.endswith(" bitcell")}
    # column 0 keeps only the far row 15, which it lacks here; columns
    # 12 and 15 keep every row
    assert kept == {"xc1_12", "xc15_15", "xc1_15"}
    assert "xc15_15 bl15 blb15 wl15 vdd 0 bitcell" in lines


def test_slice_follows_a_change_of_ports():
    text = SMALL.replace("xctl CLK EN WE DONE0 ICLK PREB WLEN VDD VSS control",
                         "xctl CLK EN WE DONE0 ICLK RWLEN PREB WLEN VDD VSS control")
    text = text.replace(".subckt control CLK EN WE DONE0 ICLK PREB WLEN VDD VSS",
                        ".subckt control CLK EN WE DONE0 ICLK RWLEN PREB WLEN VDD VSS")
    text = text.replace("xrep ICLK PREB RBL_DET VDD VSS replica_column",
                        "xrep RWLEN PREB RBL_DET VDD VSS replica_column")
    lines, loads = slice_lines(text)
    assert "xctl clk en we done0 iclk rwlen preb wlen vdd 0 control" in lines
    assert "xrep rwlen preb rbl_det vdd 0 replica_column" in lines


def test_slice_net_clashing_with_the_bench_fails():
    text = SMALL.replace("PREB", "VB").replace("VBAR", "PREB")
    with pytest.raises(MeasurementError, match="already nets of the bench"):
        slice_lines(text)


def test_slice_of_badly_named_array_fails():
    with pytest.raises(MeasurementError, match="xcROW_COLUMN"):
        slice_lines(SMALL.replace("xc1_0 BL0", "xcell BL0"))


def test_slice_without_array_fails():
    text = SMALL.replace("xarr BL0 BLB0 BL12 BLB12 BL15 BLB15 WL0 WL1 WL15 VDD VSS array\n", "")
    with pytest.raises(MeasurementError, match="0 arrays"):
        slice_lines(text)


def test_project_macro_slices():
    levels = [(ROOT / "spice" / f"{level}.sp").read_text() for level in deck.LEVELS]
    instances, loads = split.column_slice(netlist.library(*levels), FIXTURE)
    cells = [instance for instance in instances if instance.cell == "bitcell"]
    # two full columns of 16 and the far row of the other 14
    assert len(cells) == 2 * 16 + 14
    assert {instance.name for instance in instances} >= {"xctl", "xdec", "xrep", "xg3"}
    assert loads


def test_port_directions_of_a_level():
    pins = dict(PINS, dff={"D": "in", "CLK": "in", "R": "in", "Q": "out", "VDD": "inout",
                           "VSS": "inout"})
    found = netlist.port_directions(cells(), "control", pins.get)
    assert found == {"CLK": "in", "EN": "in", "WE": "in", "DONE0": "in", "ICLK": "out",
                     "PREB": "out", "WLEN": "out", "VDD": "in", "VSS": "in"}


def test_port_directions_need_every_leaf():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        netlist.port_directions(cells(), "absent", PINS.get)


def test_long_instance_line_wraps():
    nets = tuple(f"n{index}" for index in range(20))
    assert netlist.Instance("xbig", nets, "cell").line() == (
        "xbig " + " ".join(nets[:16]) + "\n+ " + " ".join(nets[16:]) + " cell")


# ------------------------------------------------------------------
# Levels held by the sign-off netlist
# ------------------------------------------------------------------

def test_drawn_level_is_left_out():
    from draintimer import deck
    cells = ".subckt inverter A Y VDD VSS\n.ends\n.subckt column_group BL0 BLB0\n.ends\n"
    assert deck.drawn(cells) == {"column_group"}
    included = deck.levels("spice", deck.drawn(cells))
    assert not any("column_group" in line for line in included)
    assert any("control" in line for line in included)


def test_no_drawn_level_keeps_every_include():
    from draintimer import deck
    assert deck.drawn(".subckt inverter A Y VDD VSS\n.ends\n") == set()
    assert len(deck.levels("spice")) == len(deck.LEVELS)


def test_flat_names_follow_the_extracted_level_only():
    from draintimer import runner
    levels = {"xdt.xg0.xsa.q": 0, "xdt.xg0.xsa.qb": 1, "xdt.xg10.xsa.q": 1, "xdt.xctl.xfen.s1": 1}
    renamed = runner.flat_names(levels, ["xdt.xg0"])
    assert renamed == {"xdt.xg0.xsa_q": 0, "xdt.xg0.xsa_qb": 1, "xdt.xg10.xsa.q": 1,
                       "xdt.xctl.xfen.s1": 1}


def test_without_levels_drops_only_the_drawn_subcircuit():
    from draintimer import deck
    text = ".subckt column_group A B\nX0 A B VDD VDD pfet\n.ends column_group\n" \
           ".subckt nand2 A B Y VDD VSS\n.ends\n"
    kept = deck.without_levels(text)
    assert "column_group" not in kept and ".subckt nand2" in kept
    assert deck.drawn(text) == {"column_group"}


def test_a_missing_start_node_fails_the_run():
    import pytest
    from draintimer import runner
    from draintimer.errors import MeasurementError
    log = "Warning : IC on non-existent node - xdt.xg0.xsa.q, ignored\n"
    with pytest.raises(Exception):
        runner.check_operating_point(log, "run")
