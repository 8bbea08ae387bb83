# ------------------------------------------------------------------
# test_crossings.py    reading signoff sim output at the crossings
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("crossings_bench", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BLOCKS  = {block.bench: block for block in crossings.BLOCKS}
CORNERS = crossings.CORNERS


def parse(case, bench):
    return crossings.parse((CASES / case).read_text(), BLOCKS[bench], CORNERS)


# ------------------------------------------------------------------
# Runs that met their rows
# ------------------------------------------------------------------

def test_nominal_figures_by_crossing():
    outcome = parse("crossings_met.txt", "margins")
    assert not outcome.failures
    assert outcome.figures["ss_hot_1v62"]["read_margin_mv"] == pytest.approx(399.87)
    assert outcome.figures["fs_cold_1v62"]["write_margin_mv"] == pytest.approx(389.57)
    assert outcome.figures["sf_hot_1v98"]["write_margin_mv"] == pytest.approx(1200)
    assert set(outcome.rows) == {"read_margin", "write_margin"}


def test_mismatch_spread_keeps_sign_and_order():
    outcome = parse("crossings_offset.txt", "offset")
    assert not outcome.failures
    assert outcome.figures["ff_cold_1v62"]["offset_mv"] == pytest.approx((-6.0547, 9.4727))
    assert crossings.cell(outcome.figures["ss_hot_1v62"]["offset_mv"]) == "-5.273 to 8.398"


# ------------------------------------------------------------------
# Misses and failed runs
# ------------------------------------------------------------------

def test_missed_row_and_missing_figure_are_failures():
    outcome = parse("crossings_missed.txt", "margins")
    text = "\n".join(outcome.failures)
    assert "row read_margin, missed" in text
    assert "row write_margin, not measured" in text
    assert "printed no write_margin_mv at fs_cold_1v62" in text
    assert outcome.figures["sf_hot_1v98"]["read_margin_mv"] == pytest.approx(35.5)


def test_run_without_figures_is_a_failure():
    outcome = parse("crossings_failed_run.txt", "smoke")
    text = "\n".join(outcome.failures)
    assert "smoke ff_hot_1v62: no line 'name = number' was printed" in text
    assert "printed no errors at ff_hot_1v62" in text
    assert "row rw_crossing, missed" in text
    assert outcome.figures["sf_hot_1v98"]["errors"] == 2


def test_garbled_lines_fail():
    outcome = parse("crossings_garbled.txt", "margins")
    text = "\n".join(outcome.failures)
    assert "'5x2.5' is not a number" in text
    assert "'nan' is not finite" in text
    assert "read_margin_mv is given twice" in text
    assert "unread line from signoff: Traceback" in text
    for corner in ("ff_cold_1v62", "ff_hot_1v62", "fs_cold_1v62"):
        assert f"printed no write_margin_mv at {corner}" in text


def test_empty_output_fails_at_every_crossing():
    outcome = crossings.parse("", BLOCKS["power_up"], CORNERS)
    assert len(outcome.failures) == len(CORNERS)
    assert all("printed no clear_ns" in line for line in outcome.failures)


def test_nominal_line_for_mismatch_bench_fails():
    outcome = crossings.parse("offset tt: offset_mv=1.5\n", BLOCKS["offset"], ["tt"])
    assert any("unexpected nominal run" in line for line in outcome.failures)


def test_spread_running_downwards_fails():
    text = "offset tt mismatch: offset_mv=9.5..-3.2(sigma 8)\n"
    outcome = crossings.parse(text, BLOCKS["offset"], ["tt"])
    assert any("runs from 9.5 down to -3.2" in line for line in outcome.failures)


def test_corner_not_asked_for_fails():
    text = "smoke tt: errors=0\n"
    outcome = crossings.parse(text, BLOCKS["smoke"], ["ss_hot_1v62"])
    assert any("which was not asked for" in line for line in outcome.failures)


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def test_document_keeps_misses_and_failed_cells():
    outcomes = {block.name: crossings.Outcome() for block in crossings.BLOCKS}
    outcomes["bitcell"] = parse("crossings_missed.txt", "margins")
    text = crossings.document(outcomes, "2000-01-01", "abc1234", 1.0, 2)
    assert "     - failed" in text
    assert "- bitcell: ``row read_margin, missed" in text
    assert "signoff sim crossings/draintimer.toml margins --corner " in text
