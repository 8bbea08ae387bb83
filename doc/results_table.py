#!/usr/bin/env python3
# ------------------------------------------------------------------
# results_table.py    README results table from a sign-off run
# ------------------------------------------------------------------
# Reads spec/values.csv of a `signoff run` (default build/signoff/
# draintimer) and the limits of each row from the configuration, and
# prints a Markdown table with the worst value of each row at each
# corner: the largest for a row with a maximum, the smallest for a row
# with a minimum, over the corner's samples where it has any. Rows with
# a statistic (sigma, 3sigma) print that statistic. A row that signoff
# could not judge, because a run gave no value, is read from the figures
# that its command bench printed in each run folder, and is marked *.

import argparse
import csv
import statistics
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "draintimer.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]


def rows_of(config):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    found = []
    for name in [own.get("include")] if own.get("include") else []:
        with open(ROOT / name, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found + own.get("spec", [])


def values_of(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values[record["row"]][corner].append(float(record["value"]))
    return values


def printed_values(run, row):
    # a row that signoff could not judge has no line in values.csv; its
    # figure is then read from every run folder of its command bench
    bench, name = row["figure"].split(".", 1)
    values = defaultdict(list)
    for log in sorted((Path(run) / "spec" / bench).glob("*/command.log")):
        corner = log.parent.name.split("_sample_")[0].split("_freq_")[0]
        for line in log.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == name and words[1] == "=":
                values[corner].append(float(words[2]))
    return values


def statistic(row, found, run):
    kind = row.get("statistic")
    if kind and not run:
        # values.csv holds the statistic itself
        return min(found) if "min" in row else max(found)
    if kind == "sigma":
        return statistics.stdev(found) if len(found) > 1 else None
    if kind == "3sigma":
        if len(found) < 2:
            return None
        mean, sigma = statistics.mean(found), statistics.stdev(found)
        return mean - 3 * sigma if "min" in row else mean + 3 * sigma
    return min(found) if "min" in row else max(found)


def table(rows, values, run):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        name = row["name"]
        found_in = values.get(name)
        from_runs = False
        if not found_in and "figure" in row and not row.get("at"):
            found_in, from_runs = printed_values(run, row), True
        if not found_in:
            continue
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        cells = []
        for corner in CORNERS:
            found = found_in.get(corner, [])
            value = statistic(row, found, from_runs) if found else None
            if value is None:
                cells.append("")
                continue
            bad = value < row["min"] if "min" in row else value > row["max"]
            text = f"{value:.4g}"
            cells.append(f"{text} ({'stretch, ' if row.get('stretch') else ''}missed)" if bad
                         else text)
        unit = row.get("unit", "")
        mark = " *" if from_runs else ""
        lines.append(f"| {name} ({unit}){mark} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="README results table from a sign-off run")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/draintimer"))
    options = parser.parse_args()
    path = Path(options.run) / "spec" / "values.csv"
    try:
        print(table(rows_of(CONFIG), values_of(path), options.run))
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
