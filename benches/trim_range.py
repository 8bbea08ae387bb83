#!/usr/bin/env python3
# ------------------------------------------------------------------
# trim_range.py    first passing codes of every split sample
# ------------------------------------------------------------------

import argparse
import datetime
import math
import re
import resource
import statistics
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/draintimer.toml"
DOC      = ROOT / "doc" / "trim_range.rst"
OUT      = "build/trim_range"
CORNERS  = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
SAMPLES  = 40
JOBS     = 2
TOP_CODE = 7
RESERVE  = 2
SIGMAS   = 4
# the highest first passing code that leaves RESERVE codes under the top
HIGHEST  = TOP_CODE - RESERVE - 1

PRINTED  = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
FOLDER   = re.compile(r"^(?P<corner>\w+)_sample_(?P<sample>\d+)$")
ROW      = re.compile(r"^row \w+, .*$")


class TrimRangeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    first_code: int
    trim_code: int
    dv_mv: float


# ------------------------------------------------------------------
# Output of one sample
# ------------------------------------------------------------------

def printed(text, name):
    values = [match.group(2) for match in map(PRINTED.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise TrimRangeError(f"{name} is printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError as error:
        raise TrimRangeError(f"{name} = {values[0]!r} is not a number") from error
    if not math.isfinite(value):
        raise TrimRangeError(f"{name} = {values[0]!r} is not finite")
    return value


def code(text, name):
    value = printed(text, name)
    if value != int(value) or not 0 <= value <= TOP_CODE:
        raise TrimRangeError(f"{name} = {value:g} is not a code from 0 to {TOP_CODE}")
    return int(value)


def parse_sample(text):
    first = code(text, "first_code")
    stored = code(text, "trim_code")
    if stored != min(first + 1, TOP_CODE):
        raise TrimRangeError(f"trim_code {stored} is not first_code {first} plus one")
    return Sample(first, stored, printed(text, "dv_mv"))


def read_corner(folder, corner, samples):
    # every sample of one corner, as a Sample or the reason it has none
    found = {}
    bench = Path(folder) / "spec" / "split"
    if bench.is_dir():
        for path in bench.iterdir():
            match = FOLDER.match(path.name)
            if match and match.group("corner") == corner:
                found[int(match.group("sample"))] = path
    extra = sorted(set(found) - set(range(1, samples + 1)))
    if extra:
        raise TrimRangeError(f"{corner} has samples {extra} beyond the {samples} asked for")

    results = {}
    for sample in range(1, samples + 1):
        log = found.get(sample, bench / f"{corner}_sample_{sample}") / "command.log"
        if not log.is_file():
            results[sample] = f"{log.relative_to(folder)} is missing"
            continue
        text = log.read_text()
        try:
            results[sample] = parse_sample(text)
        except TrimRangeError as error:
            # the bench's own last line usually names the cause
            last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "")
            results[sample] = f"{error}; the log ends with: {last}" if last else str(error)
    return results


# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    count: int
    mean: float
    sigma: float
    highest: int
    smallest_dv_mv: float
    smallest_sample: int
    smallest_code: int

    @property
    def reach(self):
        return self.mean + SIGMAS * self.sigma


def fit(results):
    good = {sample: result for sample, result in results.items() if isinstance(result, Sample)}
    if len(good) < 2:
        raise TrimRangeError(f"{len(good)} samples printed a code, too few to fit")
    codes = [result.first_code for result in good.values()]
    worst = min(good, key=lambda sample: (good[sample].dv_mv, sample))
    return Fit(count=len(good), mean=statistics.mean(codes), sigma=statistics.stdev(codes),
               highest=max(codes), smallest_dv_mv=good[worst].dv_mv, smallest_sample=worst,
               smallest_code=good[worst].trim_code)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def command(corner, samples, jobs):
    return ["signoff", "sim", CONFIG, "split", "--corner", corner, "--samples", str(samples),
            "-j", str(jobs), "--out", f"{OUT}/{corner}"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(corner, samples, jobs):
    # A bl_split miss makes signoff end with status 1 and still leaves
    # every code, so only the samples decide whether the record holds.
    words = command(corner, samples, jobs)
    print(" ".join(words), flush=True)
    start = cpu_seconds()
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = cpu_seconds() - start
    text = result.stdout + result.stderr
    print(text, end="", flush=True)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / f"{corner}.log").write_text(
        f"status {result.returncode}\ncpu_s {seconds:.1f}\ncommit {revision()}\n{text}")


def read_log(text, name):
    # status, CPU seconds, commit and terminal output of one corner
    parts = text.split("\n", 3)
    keys = ("status ", "cpu_s ", "commit ")
    if len(parts) < 4 or not all(part.startswith(key) for part, key in zip(parts, keys)):
        raise TrimRangeError(f"{name} does not start with its status, CPU time and commit")
    try:
        status = int(parts[0][len("status "):])
        seconds = float(parts[1][len("cpu_s "):])
    except ValueError as error:
        raise TrimRangeError(f"{name} has a garbled status or CPU time") from error
    return status, seconds, parts[2][len("commit "):].strip(), parts[3]


def signoff_rows(text):
    return [line.strip() for line in text.splitlines() if ROW.match(line.strip())]


def revision(checkout=ROOT):
    def git(*words):
        result = subprocess.run(["git", *words], cwd=checkout, capture_output=True, text=True)
        if result.returncode != 0:
            raise TrimRangeError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"{commit} with uncommitted changes" if changed else commit


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}".rstrip() for entry in row[1:]]
    return lines


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), width=76) + [""]


def document(corners, samples, results, fits, rows, run_note, jobs, commands=None):
    full = corners == CORNERS and samples == SAMPLES
    lines = [
        ".. ------------------------------------------------------------------",
        ".. trim_range.rst    written by benches/trim_range.py",
        ".. ------------------------------------------------------------------",
        "",
        "Trim range",
        "==========",
        "",
        "1 Sizing rule",
        "-------------",
        "",
    ]
    lines += paragraph(
        f"The tester stores the first passing trim code plus one. The eight codes must "
        f"cover {SIGMAS} sigma of the first passing codes, fitted as a normal distribution "
        f"at each corner, with {RESERVE} codes to spare under code {TOP_CODE}. The "
        f"{SIGMAS}-sigma point must therefore lie at or below code {HIGHEST}. Each sample "
        f"is one mismatch draw of the split bench on the column slice (schematic "
        f"transistors, the kit's statistical models), whose trim search runs at the "
        f"corner's process and the sample's mismatch but at 1.80 V and 27 C, and reads "
        f"the far row's word 63 holding 1 and word 60 holding 0.")
    if not full:
        lines += paragraph(
            f"This record covers {samples} samples at {', '.join(corners)} only. The full "
            f"record of {SAMPLES} samples at {', '.join(CORNERS)} has not been run.")

    lines += ["2 Fit", "-----", ""]
    lines += paragraph(
        "The fit at each corner is given in the following table. The smallest split is "
        "the lowest dv_mv of the corner's samples, each at its stored code and the worse "
        "of word 63 holding 1 and word 60 holding 0.")
    table = []
    for corner in corners:
        result = fits[corner]
        if isinstance(result, Fit):
            verdict = "yes" if result.reach <= HIGHEST else "no"
            table.append([corner, str(result.count), f"{result.mean:.3f}", f"{result.sigma:.3f}",
                          f"{result.reach:.2f}", verdict, str(result.highest),
                          f"{result.smallest_dv_mv:.1f} (sample {result.smallest_sample},"
                          f" code {result.smallest_code})"])
        else:
            table.append([corner, "", "", "", "", "no fit", "", result])
    lines += list_table([10, 8, 8, 8, 10, 10, 10, 24],
                        ["Corner", "Samples", "Mean", "Sigma", f"{SIGMAS}-sigma point",
                         f"At most {HIGHEST}", "Highest code", "Smallest split (mV)"], table)
    lines.append("")
    if any(isinstance(result, Fit) and result.sigma == 0 for result in fits.values()):
        lines += paragraph(
            "Where every sample chose the same code, the fit has a sigma of zero, so the "
            "record does not show how far the codes spread.")

    lines += ["3 First passing codes", "---------------------", ""]
    lines += paragraph("The first passing code of every sample is given in the following table.")
    table = []
    for sample in range(1, samples + 1):
        entries = []
        for corner in corners:
            result = results[corner][sample]
            entries.append(str(result.first_code) if isinstance(result, Sample) else "failed")
        table.append([str(sample)] + entries)
    lines += list_table([8] + [10] * len(corners), ["Sample", *corners], table)
    lines.append("")

    failed = [(corner, sample, result) for corner in corners
              for sample, result in results[corner].items() if not isinstance(result, Sample)]
    lines += ["4 Failed samples and rows", "-------------------------", ""]
    if failed:
        lines += paragraph("The following samples printed no complete result and are left "
                           "out of the fit.")
        for corner, sample, reason in failed:
            lines += [f"- {corner} sample {sample}: {reason}", ""]
    else:
        lines += paragraph("Every sample printed its first passing code, stored code and "
                           "split.")
    if rows:
        lines += paragraph("signoff judged the split row as follows.")
        for line in rows:
            lines += [f"- ``{line}``", ""]

    lines += ["5 Run", "-----", ""]
    lines += paragraph(run_note)
    lines += ["::", ""]
    commands = commands or [" ".join(command(corner, samples, jobs)) for corner in corners]
    lines += ["   " + line for line in commands]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Record from a sign-off run
# ------------------------------------------------------------------
# The split bench of `signoff run signoff/draintimer.toml` runs the same
# 40 samples at the same five corners, so its run folders can make the
# record without running them again. The record then names that run.

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


def run_cpu(folder, corner):
    seconds = 0.0
    for path in (Path(folder) / "spec" / "split").glob(f"{corner}_sample_*/command.log"):
        found = CPU_LINE.findall(path.read_text())
        if len(found) != 1:
            raise TrimRangeError(f"{path} prints cpu_s {len(found)} times, not once")
        seconds += float(found[0])
    return seconds


def fits_of(results, corners):
    # the fit of each corner, or the reason it has none
    fits = {}
    for corner in corners:
        try:
            fits[corner] = fit(results[corner])
        except TrimRangeError as error:
            fits[corner] = str(error)
    return fits


def finish(corners, results, fits):
    failed = [f"{corner} sample {sample}: {result}" for corner in corners
              for sample, result in results[corner].items() if not isinstance(result, Sample)]
    failed += [f"{corner}: {result}" for corner, result in fits.items() if not isinstance(result, Fit)]
    for line in failed:
        print(f"trim_range: {line}", file=sys.stderr)
    return 1 if failed else 0


def from_run(checkout, corners, samples):
    folder = checkout / "build" / "signoff" / "draintimer"
    if not (folder / "spec" / "split").is_dir():
        raise TrimRangeError(f"{folder} holds no split runs")
    results = {corner: read_corner(folder, corner, samples) for corner in corners}
    fits = fits_of(results, corners)
    seconds = sum(run_cpu(folder, corner) for corner in corners)
    date = datetime.date.fromtimestamp((folder / "spec" / "split").stat().st_mtime)
    run_note = (f"The runs are the split bench's of ``signoff run signoff/draintimer.toml``, "
                f"run by the project's CI script on a clean clone at commit "
                f"{revision(checkout)} on {date.isoformat()}, in {seconds / 60:.1f} CPU-minutes. "
                f"``benches/trim_range.py --from-run`` wrote this record from their run "
                f"folders, without running them again. The CI script's command was:")
    DOC.write_text(document(corners, samples, results, fits, [], run_note, JOBS,
                            ["bash .ci/run"]))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return finish(corners, results, fits)


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="record the first passing trim codes")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners, with commas between them")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores for signoff sim")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in build/trim_range without running")
    parser.add_argument("--from-run", metavar="CHECKOUT",
                        help="read the split runs of a `signoff run` in this checkout's "
                             "build/signoff/draintimer, without running")
    options = parser.parse_args()
    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = sorted(set(corners) - set(CORNERS))
    if unknown or not corners:
        parser.error(f"corners must be among {', '.join(CORNERS)}")
    if options.samples < 2:
        parser.error("a fit needs 2 samples at least")

    if options.from_run:
        return from_run(Path(options.from_run).resolve(), corners, options.samples)

    rows = []
    commits = set()
    seconds = 0.0
    for corner in corners:
        log = ROOT / OUT / f"{corner}.log"
        if not options.reuse:
            run(corner, options.samples, options.jobs)
        if not log.is_file():
            raise TrimRangeError(f"{log.relative_to(ROOT)} is missing")
        status, cpu, commit, text = read_log(log.read_text(), log.relative_to(ROOT))
        rows += signoff_rows(text)
        if status:
            rows.append(f"signoff sim ended with status {status} at {corner}")
        commits.add(commit)
        seconds += cpu

    results = {corner: read_corner(ROOT / OUT / corner, corner, options.samples)
               for corner in corners}
    fits = fits_of(results, corners)

    date = datetime.date.fromtimestamp(
        max((ROOT / OUT / f"{corner}.log").stat().st_mtime for corner in corners))
    names = sorted(commits)
    where = (f"commit {names[0]}" if len(names) == 1
             else f"commits {', '.join(names[:-1])} and {names[-1]}")
    run_note = (f"The runs were made by ``benches/trim_range.py`` on {date.isoformat()}, at"
                f" {where}, in {seconds / 60:.1f} CPU-minutes, with the following commands.")
    DOC.write_text(document(corners, options.samples, results, fits, rows, run_note,
                            options.jobs))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return finish(corners, results, fits)


if __name__ == "__main__":
    sys.exit(main())
