#!/usr/bin/env python3
# ------------------------------------------------------------------
# cpu_report.py    CPU time of each bench in a sign-off run
# ------------------------------------------------------------------
# Reads the run folders that `signoff run` leaves under build/signoff/
# and prints the CPU minutes of each bench. A command bench prints
# cpu_s, the CPU time of its ngspice runs, in command.log; a deck
# prints ngspice's analysis time (CPU seconds of its analyses, without
# reading the netlist) in run.log, once per reset. A run folder from
# which neither can be read, such as a run that its time-out ended, is
# listed as unread with no time, and its CPU time is then missing from
# the sums; signoff judges that run itself. A missing or garbled record
# fails the report.

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE      = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def run_seconds(folder):
    # (seconds, kind) of one run folder, or None when nothing is printed
    command = folder / "command.log"
    if command.exists():
        found = CPU_LINE.findall(command.read_text(errors="replace"))
        if len(found) == 1:
            return float(found[0]), "command"
        return None
    deck = folder / "run.log"
    if deck.exists():
        found = ANALYSIS_LINE.findall(deck.read_text(errors="replace"))
        if found:
            return sum(float(value) for value in found), "deck"
    return None


def bench_of(folder, root):
    # spec/BENCH/POINT, or faults/NAME/.../spec/BENCH/POINT
    parts = folder.relative_to(root).parts
    if "spec" not in parts:
        return None
    where = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) < where + 3:
        return None
    prefix = "/".join(parts[:2]) + " " if parts[0] == "faults" else ""
    return prefix + parts[where + 1]


def collect(root):
    root = Path(root)
    if not root.is_dir():
        raise FileNotFoundError(f"{root} is not a folder of a sign-off run")
    totals, runs, unread = defaultdict(float), defaultdict(int), []
    folders = {path.parent for name in ("command.log", "run.log") for path in root.rglob(name)}
    for folder in sorted(folders):
        bench = bench_of(folder, root)
        if bench is None:
            continue
        found = run_seconds(folder)
        if found is None:
            unread.append(folder)
            continue
        totals[bench] += found[0]
        runs[bench] += 1
    return totals, runs, unread


def report(roots):
    lines, grand = [], 0.0
    for root in roots:
        totals, runs, unread = collect(root)
        lines.append(f"CPU time of each bench in {root}")
        for bench in sorted(totals):
            lines.append(f"  {bench:<32} {runs[bench]:4d} runs  {totals[bench] / 60:8.1f} CPU-min")
        subtotal = sum(totals.values())
        grand += subtotal
        lines.append(f"  {'all benches':<32} {sum(runs.values()):4d} runs  {subtotal / 60:8.1f} CPU-min")
        for folder in unread:
            lines.append(f"  unread: {folder} prints no CPU time, which the sums lack")
    lines.append(f"CPU time of every bench: {grand / 60:.1f} CPU-min")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU time of each bench of sign-off runs")
    parser.add_argument("roots", nargs="+", help="build/signoff/NAME folders")
    options = parser.parse_args()
    try:
        text = report(options.roots)
    except (OSError, ValueError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
