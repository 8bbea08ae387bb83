#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py    shortest benches at the crossings of the ranges
# ------------------------------------------------------------------

import argparse
import csv
import datetime
import io
import math
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "crossings/draintimer.toml"
DOC      = ROOT / "doc" / "crossings.rst"
OUT      = "build/crossings"
JOBS     = 2

# process, supply and temperature of each crossing
with open(ROOT / CONFIG, "rb") as handle:
    CONDITIONS = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"])
                  for corner in tomllib.load(handle)["corner"]}
CORNERS = list(CONDITIONS)


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    rows: tuple
    samples: int = 0


# signoff takes two samples at least, so the offset bench runs two
BLOCKS = [
    Block("control",   "input_window", ("input_window",)),
    Block("sense_amp", "offset",       ("sa_offset_samples",), samples=2),
    Block("macro",     "smoke",        ("rw_crossing",)),
    Block("power-up",  "power_up",     ("power_up",)),
    Block("bitcell",   "margins",      ("read_margin", "write_margin")),
]


# ------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------
# The figures are read from spec/values.csv, which holds every row's
# value at every corner and sample. The summary lines on the terminal
# stop after 30 figures, so they are only checked for their form.

SUMMARY  = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)( mismatch)?: .*$")
ROW      = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
WHERE    = re.compile(r"^(?P<corner>\w+)( sample (?P<sample>\d+))?$")
TRAILER  = re.compile(r"^Not a sign-off\.")
NOTE     = re.compile(r"^note:", re.IGNORECASE)
MET      = "met on the schematic"
HEADER   = ["row", "where", "value", "unit", "netlist"]


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise CrossingError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise CrossingError(f"{what}: {text!r} is not finite")
    return value


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def read_terminal(text, block, outcome):
    for line in text.splitlines():
        line = line.strip()
        if not line or TRAILER.match(line):
            continue
        if NOTE.match(line):
            outcome.notes.append(line)
            continue
        row = ROW.match(line)
        if row:
            outcome.rows[row.group("name")] = line
            if row.group("status") != MET:
                outcome.failures.append(line)
            continue
        summary = SUMMARY.match(line)
        if summary and summary.group("bench") == block.bench:
            continue
        outcome.failures.append(f"unread line from signoff: {line}")
    for name in block.rows:
        if name not in outcome.rows:
            outcome.failures.append(f"signoff judged no row {name}")


def read_values(text, block, corners, outcome):
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != HEADER:
        raise CrossingError(f"values.csv does not start with {','.join(HEADER)}")
    values = {}
    for entry in lines[1:]:
        if len(entry) != len(HEADER):
            raise CrossingError(f"values.csv line {entry} does not have {len(HEADER)} fields")
        name, where, value, unit, netlist = entry
        match = WHERE.match(where)
        if name not in block.rows or not match:
            raise CrossingError(f"values.csv holds {name} at {where!r}, which was not asked for")
        corner, sample = match.group("corner"), match.group("sample")
        if corner not in corners or bool(sample) != bool(block.samples):
            raise CrossingError(f"values.csv holds {name} at {where!r}, which was not asked for")
        if netlist != "schematic":
            raise CrossingError(f"values.csv holds {name} at {where} on the {netlist} netlist")
        key = (name, corner, sample)
        if key in values:
            raise CrossingError(f"values.csv holds {name} at {where} twice")
        values[key] = number(value, f"{name} at {where}")
        outcome.units[name] = unit

    expected = block.samples or 1
    for name in block.rows:
        short = []
        for corner in corners:
            taken = [value for (row, place, _), value in values.items()
                     if row == name and place == corner]
            if len(taken) != expected:
                short.append(f"{len(taken)} of {expected} at {corner}")
            elif block.samples:
                outcome.figures.setdefault(corner, {})[name] = (min(taken), max(taken))
            else:
                outcome.figures.setdefault(corner, {})[name] = taken[0]
        if short:
            outcome.failures.append(f"{name} gave " + ", ".join(short))


def parse(terminal, values, block, corners):
    # values is the text of values.csv, or None where signoff left none
    outcome = Outcome()
    read_terminal(terminal, block, outcome)
    if values is None:
        outcome.failures.append(f"signoff left no values.csv for {block.bench}")
        return outcome
    try:
        read_values(values, block, corners, outcome)
    except CrossingError as error:
        outcome.failures.append(str(error))
    return outcome


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def command(block, jobs):
    words = ["signoff", "sim", CONFIG, block.bench, "--corner", ",".join(CORNERS),
             "-j", str(jobs), "--out", f"{OUT}/{block.bench}"]
    if block.samples:
        words += ["--samples", str(block.samples)]
    return words


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def folder(block):
    return ROOT / OUT / block.bench


def run(block, jobs):
    words = command(block, jobs)
    print(" ".join(words), flush=True)
    start = cpu_seconds()
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = cpu_seconds() - start
    text = result.stdout + result.stderr
    print(text, end="", flush=True)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / f"{block.bench}.log").write_text(
        f"status {result.returncode}\ncpu_s {seconds:.1f}\ncommit {revision()}\n{text}")
    return read(block)


def read(block):
    # the terminal output and values that run() left for one block
    log = ROOT / OUT / f"{block.bench}.log"
    if not log.is_file():
        raise CrossingError(f"{log.relative_to(ROOT)} is missing")
    status, seconds, commit, text = log_header(log.read_text(), log.relative_to(ROOT))
    values = folder(block) / "spec" / "values.csv"
    outcome = parse(text, values.read_text() if values.is_file() else None, block, CORNERS)
    if status != 0 and not outcome.failures:
        outcome.failures.append(f"signoff sim {block.bench} ended with status {status}")
    return outcome, seconds, commit


def log_header(text, name):
    parts = text.split("\n", 3)
    keys = ("status ", "cpu_s ", "commit ")
    if len(parts) < 4 or not all(part.startswith(key) for part, key in zip(parts, keys)):
        raise CrossingError(f"{name} does not start with its status, CPU time and commit")
    status = number(parts[0][len("status "):], f"{name} status")
    seconds = number(parts[1][len("cpu_s "):], f"{name} cpu_s")
    return int(status), seconds, parts[2][len("commit "):].strip(), parts[3]


def commit_words(commits):
    names = sorted(commits)
    if len(names) == 1:
        return f"commit {names[0]}"
    return f"commits {', '.join(names[:-1])} and {names[-1]}"


def revision():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"{commit} with uncommitted changes" if changed else commit


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def cell(value):
    if value is None:
        return "failed"
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}".rstrip() for entry in row[1:]]
    return lines


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), width=76) + [""]


def document(outcomes, date, commit, cpu_minutes, jobs):
    lines = [
        ".. ------------------------------------------------------------------",
        ".. crossings.rst    written by benches/crossings.py",
        ".. ------------------------------------------------------------------",
        "",
        "Crossings of the operating ranges",
        "=================================",
        "",
        "1 Conditions",
        "------------",
        "",
    ]
    lines += paragraph(
        "The five sign-off corners pair each process with one end of the supply and "
        "temperature ranges. Before the corners are closed, the shortest bench of each "
        "block also runs once at the combinations that they leave out. The macro holds no "
        "resistor or capacitor of the kit, so no crossing sets the passives against the "
        "transistors. The crossings are given in the following table.")
    lines += list_table([20, 10, 10, 14], ["Crossing", "Process", "Supply (V)", "Temperature (C)"],
                        [[name, *map(str, CONDITIONS[name])] for name in CORNERS])
    lines.append("")

    lines += ["2 Results", "---------", ""]
    lines += paragraph(
        "Every figure below is from schematic transistors with the kit's combined models "
        "and estimated wire loads. The offset bench ran two mismatch samples, the fewest "
        "that signoff takes, and its cell gives the lower and the upper of the two. Every "
        "other bench ran without mismatch. A run that gave no figure is marked failed. "
        "The figures are given in the following table.")
    rows = []
    for block in BLOCKS:
        outcome = outcomes[block.name]
        for name in block.rows:
            unit = outcome.units.get(name, "")
            rows.append([block.name, block.bench, f"{name} ({unit})" if unit else name]
                        + [cell(outcome.figures.get(corner, {}).get(name)) for corner in CORNERS])
    lines += list_table([10, 12, 18] + [12] * len(CORNERS), ["Block", "Bench", "Row", *CORNERS],
                        rows)
    lines.append("")

    lines += ["3 Misses and failures", "---------------------", ""]
    missed = [(block, line) for block in BLOCKS for line in outcomes[block.name].failures]
    if missed:
        lines += paragraph("The following lines report each block that failed or missed a row.")
        for block, line in missed:
            lines += [f"- {block.name}: ``{line}``", ""]
    else:
        lines += paragraph("Every block ran at every crossing and met every row of the "
                           "crossing configuration.")
    notes = [(block, line) for block in BLOCKS for line in outcomes[block.name].notes]
    if notes:
        lines += paragraph("signoff printed the following notes.")
        for block, line in notes:
            lines += [f"- {block.name}: ``{line}``", ""]

    lines += ["4 Run", "-----", ""]
    lines += paragraph(
        f"The runs were made by benches/crossings.py on {date}, at {commit}, in "
        f"{cpu_minutes:.1f} CPU-minutes, with the following commands.")
    lines += ["::", ""]
    lines += ["   " + " ".join(command(block, jobs)) for block in BLOCKS]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def chosen(names, reuse):
    # blocks to run; the others are read from build/crossings
    if reuse:
        return set()
    return set(names) if names else {block.name for block in BLOCKS}


def main():
    parser = argparse.ArgumentParser(description="run the shortest benches at the crossings")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores for signoff sim")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in build/crossings without running")
    parser.add_argument("--block", action="append", choices=[block.name for block in BLOCKS],
                        help="run only this block and read the others from build/crossings")
    options = parser.parse_args()
    running = chosen(options.block, options.reuse)

    outcomes = {}
    commits = set()
    total = 0.0
    for block in BLOCKS:
        outcome, seconds, commit = run(block, options.jobs) if block.name in running else read(block)
        outcomes[block.name] = outcome
        commits.add(commit)
        total += seconds
    date = datetime.date.fromtimestamp(
        max((ROOT / OUT / f"{block.bench}.log").stat().st_mtime for block in BLOCKS))
    DOC.write_text(document(outcomes, date.isoformat(), commit_words(commits), total / 60,
                            options.jobs))
    print(f"wrote {DOC.relative_to(ROOT)}")

    failed = [f"{block.name}: {line}" for block in BLOCKS for line in outcomes[block.name].failures]
    for line in failed:
        print(f"crossings: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
