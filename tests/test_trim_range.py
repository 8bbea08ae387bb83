# ------------------------------------------------------------------
# test_trim_range.py    first passing codes and their fit
# ------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim_range_bench", ROOT / "benches" / "trim_range.py")
trim_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_range)

Sample = trim_range.Sample


# ------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------

def test_sample_reads_codes_and_split():
    sample = trim_range.parse_sample((CASES / "trim_sample.txt").read_text())
    assert sample == Sample(first_code=0, trim_code=1, dv_mv=pytest.approx(321.061325))


@pytest.mark.parametrize("case, message", [
    ("trim_sample_no_split.txt", "dv_mv is printed 0 times"),
    ("trim_sample_twice.txt", "first_code is printed 2 times"),
    ("trim_sample_fraction.txt", "not a code"),
    ("trim_sample_unguarded.txt", "not first_code 0 plus one"),
    ("trim_sample_nan.txt", "not finite"),
    ("trim_sample_empty.txt", "first_code is printed 0 times"),
])
def test_garbled_sample_fails(case, message):
    with pytest.raises(trim_range.TrimRangeError, match=message):
        trim_range.parse_sample((CASES / case).read_text())


def test_stored_code_saturates_at_top():
    text = "first_code = 7\ntrim_code = 7\ndv_mv = 150\n"
    assert trim_range.parse_sample(text) == Sample(7, 7, 150.0)


# ------------------------------------------------------------------
# Sample folders of one corner
# ------------------------------------------------------------------

def sample_folder(root, corner, sample, case):
    folder = root / "spec" / "split" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / case).read_text())


def test_corner_marks_missing_and_failed_samples(tmp_path):
    sample_folder(tmp_path, "tt", 1, "trim_sample.txt")
    sample_folder(tmp_path, "tt", 3, "trim_sample_no_split.txt")
    results = trim_range.read_corner(tmp_path, "tt", 3)
    assert results[1] == Sample(0, 1, pytest.approx(321.061325))
    assert "command.log is missing" in results[2]
    assert "dv_mv is printed 0 times" in results[3]
    assert results[3].endswith("the log ends with: cpu_s = 92.6")


def test_corner_with_extra_samples_fails(tmp_path):
    sample_folder(tmp_path, "tt", 1, "trim_sample.txt")
    sample_folder(tmp_path, "tt", 2, "trim_sample.txt")
    with pytest.raises(trim_range.TrimRangeError, match="beyond"):
        trim_range.read_corner(tmp_path, "tt", 1)


def test_corner_without_runs_fails_every_sample(tmp_path):
    results = trim_range.read_corner(tmp_path, "ss_cold", 2)
    assert all("is missing" in result for result in results.values())


# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------

def test_fit_known_answer():
    results = {1: Sample(0, 1, 300.0), 2: Sample(1, 2, 250.0), 3: Sample(1, 2, 280.0),
               4: Sample(2, 3, 260.0)}
    result = trim_range.fit(results)
    assert result.count == 4
    assert result.mean == pytest.approx(1.0)
    assert result.sigma == pytest.approx(math.sqrt(2 / 3))
    assert result.reach == pytest.approx(1 + 4 * math.sqrt(2 / 3))
    assert result.highest == 2


@pytest.mark.parametrize("first, second, worst", [(180.0, 120.0, 2), (120.0, 180.0, 1)])
def test_smallest_split_in_both_orders(first, second, worst):
    results = {1: Sample(1, 2, first), 2: Sample(2, 3, second), 3: Sample(0, 1, 400.0)}
    result = trim_range.fit(results)
    assert result.smallest_dv_mv == 120.0
    assert result.smallest_sample == worst
    assert result.smallest_code == results[worst].trim_code


def test_fit_leaves_out_failed_samples():
    results = {1: Sample(4, 5, 200.0), 2: "dv_mv is printed 0 times", 3: Sample(2, 3, 210.0)}
    result = trim_range.fit(results)
    assert result.count == 2
    assert result.mean == pytest.approx(3.0)


def test_fit_of_one_sample_fails():
    with pytest.raises(trim_range.TrimRangeError, match="too few"):
        trim_range.fit({1: Sample(1, 2, 200.0), 2: "command.log is missing"})


def test_log_header_round_trip():
    status, seconds, commit, text = trim_range.read_log(
        "status 1\ncpu_s 310.5\ncommit abc1234\nsplit tt mismatch: first_code=0\n", "tt.log")
    assert (status, seconds, commit, text) == (1, 310.5, "abc1234", "split tt mismatch: first_code=0\n")


@pytest.mark.parametrize("text", ["", "split tt mismatch: first_code=0\n",
                                  "status one\ncpu_s 1\ncommit abc\n\n"])
def test_garbled_log_fails(text):
    with pytest.raises(trim_range.TrimRangeError):
        trim_range.read_log(text, "tt.log")


def test_document_lists_failed_samples_and_partial_record():
    results = {"tt": {1: Sample(0, 1, 321.0), 2: Sample(1, 2, 300.0), 3: "dv_mv is printed 0 times"}}
    fits = {"tt": trim_range.fit(results["tt"])}
    text = trim_range.document(["tt"], 3, results, fits, [], "Run note.", 2)
    assert "- tt sample 3: dv_mv is printed 0 times" in text
    assert "has not been run" in text
    assert "300.0 (sample 2, code 2)" in text


# ------------------------------------------------------------------
# Record from a sign-off run
# ------------------------------------------------------------------

def test_run_cpu_sums_samples_and_fails_on_a_missing_figure(tmp_path):
    for sample, seconds in ((1, 60.0), (2, 90.0)):
        folder = tmp_path / "spec" / "split" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"first_code = 0\ncpu_s = {seconds}\n")
    assert trim_range.run_cpu(tmp_path, "tt") == pytest.approx(150.0)
    assert trim_range.run_cpu(tmp_path, "ss_cold") == 0.0
    (tmp_path / "spec" / "split" / "tt_sample_2" / "command.log").write_text("first_code = 0\n")
    with pytest.raises(trim_range.TrimRangeError, match="0 times"):
        trim_range.run_cpu(tmp_path, "tt")


def test_from_run_without_split_runs_fails(tmp_path):
    with pytest.raises(trim_range.TrimRangeError, match="no split runs"):
        trim_range.from_run(tmp_path, ["tt"], 2)
