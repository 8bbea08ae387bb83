#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py    shortest benches at the crossings of the ranges
# ------------------------------------------------------------------

import argparse
import datetime
import math
import re
import resource
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "crossings/draintimer.toml"
DOC      = ROOT / "doc" / "crossings.rst"
OUT      = "build/crossings"
JOBS     = 2
CORNERS  = ["ss_hot_1v62", "ff_cold_1v62", "ff_hot_1v62", "fs_cold_1v62", "sf_hot_1v98"]

# process, supply and temperature of each crossing, as in CONFIG
CONDITIONS = {
    "ss_hot_1v62":  ("ss", 1.62, 105),
    "ff_cold_1v62": ("ff", 1.62, -40),
    "ff_hot_1v62":  ("ff", 1.62, 105),
    "fs_cold_1v62": ("fs", 1.62, -40),
    "sf_hot_1v98":  ("sf", 1.98, 105),
}


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    figures: tuple
    samples: int = 0


# signoff takes two samples at least, so the offset bench runs two
BLOCKS = [
    Block("control",   "input_window", ("errors",)),
    Block("sense_amp", "offset",       ("offset_mv",), samples=2),
    Block("macro",     "smoke",        ("errors",)),
    Block("power-up",  "power_up",     ("clear_ns",)),
    Block("bitcell",   "margins",      ("read_margin_mv", "write_margin_mv")),
]


# ------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------

SUMMARY  = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<mismatch> mismatch)?: (?P<rest>.*)$")
ROW      = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
NOMINAL  = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
SPREAD   = re.compile(r"^(?P<name>\w+)=(?P<low>[^.\s]\S*?)\.\.(?P<high>\S+)\(sigma (?P<sigma>\S+)\)$")
TRAILER  = re.compile(r"^Not a sign-off\.")
NOTE     = re.compile(r"^note:", re.IGNORECASE)
MET      = "met on the schematic"


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise CrossingError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise CrossingError(f"{what}: {text!r} is not finite")
    return value


def figures_of(rest, mismatch, where):
    # values of one summary line, or CrossingError for a failed run
    figures = {}
    for item in rest.split(", "):
        match = (SPREAD if mismatch else NOMINAL).match(item.strip())
        if not match:
            raise CrossingError(f"{where}: {rest}")
        name = match.group("name")
        if name in figures:
            raise CrossingError(f"{where}: {name} is given twice")
        if mismatch:
            low = number(match.group("low"), f"{where} {name}")
            high = number(match.group("high"), f"{where} {name}")
            if low > high:
                raise CrossingError(f"{where}: {name} runs from {low:g} down to {high:g}")
            figures[name] = (low, high)
        else:
            figures[name] = number(match.group("value"), f"{where} {name}")
    return figures


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def parse(text, block, corners):
    outcome = Outcome()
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
            corner = summary.group("corner")
            mismatch = bool(summary.group("mismatch"))
            if corner not in corners:
                outcome.failures.append(f"{block.bench} ran at {corner}, which was not asked for")
                continue
            if mismatch != bool(block.samples):
                kind = "mismatch" if mismatch else "nominal"
                outcome.failures.append(f"{block.bench} {corner}: unexpected {kind} run")
                continue
            try:
                found = figures_of(summary.group("rest"), mismatch, f"{block.bench} {corner}")
            except CrossingError as error:
                outcome.failures.append(str(error))
                continue
            if corner in outcome.figures:
                outcome.failures.append(f"{block.bench} {corner}: two summary lines")
                continue
            outcome.figures[corner] = found
            continue
        outcome.failures.append(f"unread line from signoff: {line}")

    # every figure at every crossing
    for corner in corners:
        for figure in block.figures:
            if figure not in outcome.figures.get(corner, {}):
                outcome.failures.append(f"{block.bench} printed no {figure} at {corner}")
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


def run(block, jobs):
    words = command(block, jobs)
    print(" ".join(words), flush=True)
    start = cpu_seconds()
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    print(text, end="", flush=True)
    outcome = parse(text, block, CORNERS)
    if result.returncode != 0 and not outcome.failures:
        outcome.failures.append(f"signoff sim {block.bench} ended with status {result.returncode}")
    return outcome, cpu_seconds() - start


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
        lines += [f"     - {entry}" for entry in row[1:]]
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
        "other bench ran at nominal process. A run that gave no figure is marked failed. "
        "The figures are given in the following table.")
    rows = []
    for block in BLOCKS:
        outcome = outcomes[block.name]
        for figure in block.figures:
            rows.append([block.name, block.bench, figure]
                        + [cell(outcome.figures.get(corner, {}).get(figure)) for corner in CORNERS])
    lines += list_table([10, 12, 16] + [12] * len(CORNERS), ["Block", "Bench", "Figure", *CORNERS],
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
        f"The table was written by ``make crossings`` on {date}, at commit {commit}, in "
        f"{cpu_minutes:.1f} CPU-minutes. It ran the following commands.")
    lines += ["::", ""]
    lines += ["   " + " ".join(command(block, jobs)) for block in BLOCKS]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="run the shortest benches at the crossings")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores for signoff sim")
    options = parser.parse_args()

    commit = revision()
    date = datetime.date.today().isoformat()
    outcomes = {}
    total = 0.0
    for block in BLOCKS:
        outcomes[block.name], seconds = run(block, options.jobs)
        total += seconds
    DOC.write_text(document(outcomes, date, commit, total / 60, options.jobs))
    print(f"wrote {DOC.relative_to(ROOT)}")

    failed = [f"{block.name}: {line}" for block in BLOCKS for line in outcomes[block.name].failures]
    for line in failed:
        print(f"crossings: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
