# ------------------------------------------------------------------
# test_crossings.py    reading signoff sim output at the crossings
# ------------------------------------------------------------------

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("crossings_bench", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BLOCKS  = {block.bench: block for block in crossings.BLOCKS}
CORNERS = crossings.CORNERS
HEADER  = "row,where,value,unit,netlist\n"


def parse(case, bench, values=None):
    terminal = (CASES / f"{case}.txt").read_text()
    if values is None:
        values = (CASES / f"{case}.csv").read_text()
    return crossings.parse(terminal, values, BLOCKS[bench], CORNERS)


def failures(outcome):
    return "\n".join(outcome.failures)


# ------------------------------------------------------------------
# Runs that met their rows
# ------------------------------------------------------------------

def test_nominal_values_by_crossing():
    outcome = parse("crossings_met", "margins")
    assert not outcome.failures
    assert outcome.figures["ss_hot_1v62"]["read_margin"] == pytest.approx(399.87)
    assert outcome.figures["fs_cold_1v62"]["write_margin"] == pytest.approx(389.57361731)
    assert outcome.figures["sf_hot_1v98"]["write_margin"] == pytest.approx(1200)
    assert outcome.units == {"read_margin": "mV", "write_margin": "mV"}


def test_truncated_summary_line_is_accepted():
    # the terminal summary of input_window stops after 30 figures
    outcome = parse("crossings_input_window", "input_window")
    assert not outcome.failures
    assert all(outcome.figures[corner]["input_window"] == 0 for corner in CORNERS)


def test_samples_give_lower_and_upper():
    outcome = parse("crossings_offset", "offset")
    assert not outcome.failures
    assert outcome.figures["ff_hot_1v62"]["sa_offset_samples"] == pytest.approx(
        (-11.03515625, 9.47265625))
    assert crossings.cell(outcome.figures["ss_hot_1v62"]["sa_offset_samples"]) == "-8.301 to 10.06"


# ------------------------------------------------------------------
# Misses and failed runs
# ------------------------------------------------------------------

def test_missed_row_and_missing_value_are_failures():
    outcome = parse("crossings_missed", "margins")
    text = failures(outcome)
    assert "row read_margin, missed" in text
    assert "row write_margin, not measured" in text
    assert "write_margin gave 0 of 1 at fs_cold_1v62" in text
    assert outcome.figures["sf_hot_1v98"]["read_margin"] == pytest.approx(35.5)


def test_run_without_figures_is_a_failure():
    outcome = parse("crossings_failed_run", "smoke")
    text = failures(outcome)
    assert "rw_crossing gave 0 of 1 at ff_hot_1v62" in text
    assert "row rw_crossing, missed" in text
    assert outcome.figures["sf_hot_1v98"]["rw_crossing"] == 2


def test_missing_values_file_fails():
    outcome = crossings.parse((CASES / "crossings_met.txt").read_text(), None, BLOCKS["margins"],
                              CORNERS)
    assert "left no values.csv" in failures(outcome)


def test_garbled_value_fails():
    outcome = parse("crossings_met", "margins", (CASES / "crossings_garbled.csv").read_text())
    assert "'nan' is not finite" in failures(outcome)


@pytest.mark.parametrize("values, message", [
    ("", "does not start with"),
    ("row,where,value\n", "does not start with"),
    (HEADER + "read_margin,ss_hot_1v62,1.0,mV\n", "does not have 5 fields"),
    (HEADER + "read_margin,tt,1.0,mV,schematic\n", "not asked for"),
    (HEADER + "read_margin,ss_hot_1v62 sample 1,1.0,mV,schematic\n", "not asked for"),
    (HEADER + "access,ss_hot_1v62,1.0,ns,schematic\n", "not asked for"),
    (HEADER + "read_margin,ss_hot_1v62,1.0,mV,extracted\n", "extracted netlist"),
    (HEADER + "read_margin,ss_hot_1v62,1.0,mV,schematic\n"
     "read_margin,ss_hot_1v62,2.0,mV,schematic\n", "twice"),
    (HEADER + "read_margin,ss_hot_1v62,4O0,mV,schematic\n", "not a number"),
])
def test_garbled_values_file_fails(values, message):
    outcome = parse("crossings_met", "margins", values)
    assert message in failures(outcome)


def test_unread_terminal_line_fails():
    terminal = (CASES / "crossings_met.txt").read_text() + "Traceback (most recent call last):\n"
    outcome = crossings.parse(terminal, (CASES / "crossings_met.csv").read_text(),
                              BLOCKS["margins"], CORNERS)
    assert "unread line from signoff: Traceback" in failures(outcome)


def test_row_not_judged_fails():
    outcome = crossings.parse("", (CASES / "crossings_met.csv").read_text(), BLOCKS["margins"],
                              CORNERS)
    assert "judged no row read_margin" in failures(outcome)
    assert "judged no row write_margin" in failures(outcome)


def test_one_sample_of_two_fails():
    values = HEADER + "sa_offset_samples,ss_hot_1v62 sample 1,4.0,mV,schematic\n"
    outcome = parse("crossings_offset", "offset", values)
    assert "sa_offset_samples gave 1 of 2 at ss_hot_1v62, 0 of 2 at ff_cold_1v62" in failures(outcome)


# ------------------------------------------------------------------
# Log of one block
# ------------------------------------------------------------------

def test_log_header_round_trip():
    status, seconds, commit, text = crossings.log_header(
        "status 1\ncpu_s 12.5\ncommit abc1234\nsmoke tt: errors=0\n", "smoke.log")
    assert (status, seconds, commit, text) == (1, 12.5, "abc1234", "smoke tt: errors=0\n")


def test_log_without_header_fails():
    with pytest.raises(crossings.CrossingError, match="does not start"):
        crossings.log_header("smoke tt: errors=0\n", "smoke.log")


def test_chosen_blocks():
    every = {block.name for block in crossings.BLOCKS}
    assert crossings.chosen(None, False) == every
    assert crossings.chosen(["macro"], False) == {"macro"}
    assert crossings.chosen(["macro"], True) == set()


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def test_document_keeps_misses_and_failed_cells():
    outcomes = {block.name: crossings.Outcome() for block in crossings.BLOCKS}
    outcomes["bitcell"] = parse("crossings_missed", "margins")
    text = crossings.document(outcomes, "2000-01-01", "abc1234", 1.0, 2)
    assert "     - failed" in text
    assert "- bitcell: ``row read_margin, missed" in text
    assert "read_margin (mV)" in text
    assert "signoff sim crossings/draintimer.toml margins --corner " in text


# ------------------------------------------------------------------
# Crossing configuration
# ------------------------------------------------------------------

def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def test_crossing_configuration_follows_sign_off():
    crossing = load(crossings.CONFIG)
    sign_off = load("signoff/draintimer.toml")
    assert crossing["cell"] == sign_off["cell"]
    decks = {bench["name"]: bench.get("deck") for bench in sign_off["bench"]}
    for bench in crossing["bench"]:
        if bench["name"] in decks:
            assert bench["deck"] == decks[bench["name"]]
    assert {bench["name"] for bench in crossing["bench"]} == set(BLOCKS)
