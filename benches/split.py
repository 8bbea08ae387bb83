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
from draintimer.runner import ALL_ONES, FAR, NEAR
from draintimer.stimulus import DATA_BITS, WORDS, Cycle, Stimulus, cell_of

PERIOD     = 6e-9
FIRST_EDGE = 1e-9
SAMPLE     = 4e-9
GROUP      = DATA_BITS - 1
FAR_CELL   = cell_of(FAR, GROUP)
NEAR_CELL  = cell_of(NEAR, GROUP)
CELL_NAME  = re.compile(r"xc(\d+)_(\d+)", re.IGNORECASE)

# Inputs change 2 ns after each edge. DOUT and the cells are sampled at
# the 4.0 ns read access limit after each edge, and a run stops just
# after its last sample.


# ------------------------------------------------------------------
# Column slice
# ------------------------------------------------------------------
# The slice is the macro with most of its array left out. Every other
# instance line of the draintimer subcircuit is taken as written, so a
# change of ports in spice/ needs no change here. Of the array it keeps
# its wire loads, every cell of the two columns that the near and far
# words use in the measured group, and the near and far rows in every
# other column, so the wordlines that rise carry all their cells and
# the other groups read real data. The other 14 cells of those columns
# are left out, so their bitlines lack the cells' junctions.

def present(row, column):
    return column in (FAR_CELL[1], NEAR_CELL[1]) or row in (FAR_CELL[0], NEAR_CELL[0])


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
# The far cell starts opposite to the value under test and is written
# in the first cycle, then read twice. The other 15 cells of its column
# and the output latch hold the opposite value, so the first read must
# flip DOUT against the full leakage of its column.

def split(die):
    code = die.trim()
    q, qb = die.cell_vectors(*FAR_CELL)
    wordline = die.vector(f"wl{FAR_CELL[0]}")
    dl, dlb, sae = (die.vector(f"xg{GROUP}.{name}") for name in ("dl", "dlb", "sae"))
    splits, ratios = {}, []
    for bit in (1, 0):
        background = {address: ALL_ONES * (1 - bit) for address in range(WORDS)}
        cycles = [Cycle(True, FAR, ALL_ONES * bit), Cycle(False, FAR), Cycle(False, FAR)]
        run = die.simulate(f"measure_{bit}", cycles, code, [dl, dlb, sae, wordline, q, qb],
                           initial=background, latch=ALL_ONES * (1 - bit))
        edges = run.stimulus.edges()
        high, low = (dl, dlb) if bit else (dlb, dl)
        values = [measure.split_at(run.wave, sae, high, low, run.vdd, after=edges[index])
                  for index in (1, 2)]
        if die.errors(run):
            raise MeasurementError(
                f"far cell holding {bit} read or held wrong data at code {code}, "
                f"splits {', '.join(f'{1e3 * value:.1f}' for value in values)} mV")
        splits[bit] = measure.worst(values)
        ratios.append(measure.write_pulse_ratio(run.wave, wordline, q, qb, edges[0], run.vdd))

    die.check_draws()
    print(f"dv_one_mv = {1e3 * splits[1]:.6f}")
    print(f"dv_zero_mv = {1e3 * splits[0]:.6f}")
    print(f"dv_mv = {1e3 * measure.worst(splits.values()):.6f}")
    print(f"write_pulse_ratio = {measure.worst(ratios):.6f}")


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
