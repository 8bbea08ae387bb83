#!/usr/bin/env python3
# ------------------------------------------------------------------
# split.py    bitline split at sense enable on a column slice
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from draintimer import deck, measure, netlist, runner
from draintimer.errors import MeasurementError
from draintimer.runner import ALL_ONES, FAR, FAR_ZERO
from draintimer.stimulus import DATA_BITS, Cycle, Stimulus, cell_of

PERIOD     = 8e-9
FIRST_EDGE = 1e-9
SAMPLE     = 4e-9
GROUP      = DATA_BITS - 1
FAR_CELL   = cell_of(FAR, GROUP)
ZERO_CELL  = cell_of(FAR_ZERO, GROUP)
CELL_NAME  = re.compile(r"xc(\d+)_(\d+)", re.IGNORECASE)

# Inputs change 2 ns after each edge. DOUT and the cells are sampled at
# the 4.0 ns read access limit after each edge, and a run stops just
# after its last sample. The period is 8 ns, not the 10 ns of the
# specification, to shorten the runs: after a write at ss_cold the ICLK
# reset (CLS) lets go 6.8 ns after the edge, so a 6 ns period lost the
# read that followed.


# ------------------------------------------------------------------
# Column slice
# ------------------------------------------------------------------
# The slice is the macro with most of its array left out. Every other
# instance line of the draintimer subcircuit is taken as written, so a
# change of ports in spice/ needs no change here. Of the array it keeps
# its wire loads, every cell of the two columns of the far row's words
# 63 and 60 in the measured group, and the far row in every other
# column, so the wordline that rises carries all its cells and the
# other groups read real data. The other 14 cells of those columns are
# left out, so their bitlines lack the cells' junctions.

def present(row, column):
    return column in (FAR_CELL[1], ZERO_CELL[1]) or row == FAR_CELL[0]


def column_slice(cells, fixture):
    top = netlist.subcircuit(cells, "draintimer")
    rename = netlist.net_names(top, deck.macro_nodes(), netlist.bench_nets(fixture))
    arrays = top.of_cell("array")
    if len(arrays) != 1:
        raise MeasurementError(f"draintimer holds {len(arrays)} arrays, not one")
    array = arrays[0]
    instances = [instance.renamed(rename) for instance in top.instances if instance is not array]

    # Cells and wire loads of the array
    inside = netlist.subcircuit(cells, array.cell)
    outside = netlist.inner_nets(inside, array, rename)
    for instance in inside.instances:
        found = CELL_NAME.fullmatch(instance.name)
        if not found:
            raise MeasurementError(f"array instance {instance.name} is not named xcROW_COLUMN")
        if present(int(found.group(1)), int(found.group(2))):
            instances.append(instance.renamed(outside))
    loads = [f"{name} {outside(first)} {outside(second)} {value}"
             for name, first, second, value in inside.capacitors]
    return instances, loads


class SliceDie(runner.Die):
    bits = (GROUP,)

    def make_scope(self):
        self.fixture = deck.supply() + deck.buffers() + deck.loads()
        self.instances, self.loads = column_slice(self.cells, self.fixture)
        return netlist.Scope(self.cells, self.instances)

    def circuit(self, at_trim):
        lines = list(self.fixture)
        lines += ["", "* macro without most of its array, from draintimer.sp"]
        lines += [instance.line() for instance in self.instances]
        lines += ["", "* wire loads of the array"] + self.loads
        return lines

    def present(self, row, column):
        return present(row, column)

    def stimulus(self, cycles, code, vdd, initial, period):
        return Stimulus(cycles, period or PERIOD, vdd, trim=code, first_edge=FIRST_EDGE,
                        initial=initial)

    def sample_time(self, stimulus, index):
        return stimulus.edges()[index] + SAMPLE

    def cell_path(self, row, column):
        return f"xc{row}_{column}"


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
# One run measures both bits in the far row. Word 63 starts at 0 in a
# column of zeros, is written with 1 and read twice; word 60 holds 0
# from the start state in a column of ones and is read once after. Each
# first read flips DOUT, and each column's other 15 cells hold the
# opposite bit, so every read works against its column's full leakage.

MEASURE_CYCLES = [Cycle(True, FAR, ALL_ONES), Cycle(False, FAR), Cycle(False, FAR),
                  Cycle(False, FAR_ZERO)]
MEASURED = {1: (FAR_CELL, (1, 2)), 0: (ZERO_CELL, (3,))}
WRITE    = 0


def measure_background():
    # as the search leaves it, but with word 63 at 0 before its write
    held = runner.search_background()
    del held[FAR]
    return held


def split(die):
    code = die.trim()
    wordline = die.vector(f"wl{FAR_CELL[0]}")
    dl, dlb, sae = (die.vector(f"xg{GROUP}.{name}") for name in ("dl", "dlb", "sae"))
    cells = {bit: die.cell_vectors(*cell) for bit, (cell, _) in MEASURED.items()}
    vectors = [dl, dlb, sae, wordline] + [node for pair in cells.values() for node in pair]
    run = die.simulate("measure", MEASURE_CYCLES, code, vectors, initial=measure_background(),
                       latch=0)
    edges = run.stimulus.edges()
    splits, found = {}, {}
    for bit, (cell, reads) in MEASURED.items():
        high, low = (dl, dlb) if bit else (dlb, dl)
        found[bit] = [measure.split_at(run.wave, sae, high, low, run.vdd, after=edges[index])
                      for index in reads]
        splits[bit] = measure.worst(found[bit])
    q, qb = cells[1]
    ratio = measure.write_pulse_ratio(run.wave, wordline, q, qb, edges[WRITE], run.vdd)
    if die.errors(run):
        raise MeasurementError(
            f"a far-row cell read or held wrong data at code {code}, splits "
            + "; ".join(f"holding {bit}: " + ", ".join(f"{1e3 * value:.1f}" for value in values)
                        for bit, values in found.items()) + " mV")

    die.check_draws()
    print(f"dv_one_mv = {1e3 * splits[1]:.6f}")
    print(f"dv_zero_mv = {1e3 * splits[0]:.6f}")
    print(f"dv_mv = {1e3 * measure.worst(splits.values()):.6f}")
    print(f"write_pulse_ratio = {ratio:.6f}")


def main():
    try:
        split(SliceDie(runner.conditions()))
    except MeasurementError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    finally:
        runner.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
