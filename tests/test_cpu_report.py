# ------------------------------------------------------------------
# test_cpu_report.py    CPU time of each bench from run folders
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_report  # noqa: E402


def write(root, relative, name, text):
    folder = root / relative
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_sums_commands_and_decks_per_bench(tmp_path):
    write(tmp_path, "spec/split/tt_sample_1", "command.log", "dv_mv = 300\ncpu_s = 120.0\n")
    write(tmp_path, "spec/split/tt_sample_2", "command.log", "cpu_s = 60.0\n")
    # a deck that reset twice prints its analysis time three times
    write(tmp_path, "spec/power_up/tt", "run.log",
          "Total analysis time (seconds) = 30\nx\nTotal analysis time (seconds) = 6\n"
          "Total analysis time (seconds) = 24\n")
    write(tmp_path, "faults/swapped/spec/offset/tt", "run.log",
          "Total analysis time (seconds) = 12\n")
    totals, runs, unread = cpu_report.collect(tmp_path)
    assert totals["split"] == pytest.approx(180.0) and runs["split"] == 2
    assert totals["power_up"] == pytest.approx(60.0) and runs["power_up"] == 1
    assert totals["faults/swapped offset"] == pytest.approx(12.0)
    assert not unread
    text = cpu_report.report([tmp_path])
    assert "3.0 CPU-min" in text and "4.2 CPU-min" in text


def test_a_run_without_cpu_time_is_listed_as_unread(tmp_path):
    write(tmp_path, "spec/smoke/tt", "run.log", "errors = 0\n")
    write(tmp_path, "spec/split/tt_sample_1", "command.log", "cpu_s = 60\n")
    text = cpu_report.report([tmp_path])
    assert "unread: " in text and "smoke" in text and "1.0 CPU-min" in text


def test_a_command_printing_cpu_twice_is_unread(tmp_path):
    write(tmp_path, "spec/access/tt", "command.log", "cpu_s = 1\ncpu_s = 2\n")
    assert cpu_report.collect(tmp_path)[2]


def test_a_garbled_figure_and_a_missing_folder_fail(tmp_path):
    write(tmp_path, "spec/access/tt", "command.log", "cpu_s = many\n")
    with pytest.raises(ValueError):
        cpu_report.collect(tmp_path)
    with pytest.raises(FileNotFoundError):
        cpu_report.collect(tmp_path / "none")
