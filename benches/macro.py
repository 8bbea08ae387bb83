#!/usr/bin/env python3
# ------------------------------------------------------------------
# macro.py    trim search and whole-macro command benches
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from draintimer import deck, measure, netlist, runner, search
from draintimer.errors import MeasurementError
from draintimer.runner import ALL_ONES, FAR, NEAR
from draintimer.stimulus import (COLUMNS, DATA_BITS, MUX, ROWS, WORDS, Cycle, Stimulus, cell_of,
                                 checkerboard)
from split import SliceDie

PERIOD = 10e-9
SETUP  = 0.5e-9
HOLD   = 0.1e-9
MARGIN = 0.2e-9
SUPPLY = "i(vsupply)"
TRIP   = "trip"


# ------------------------------------------------------------------
# Whole macro
# ------------------------------------------------------------------

class MacroDie(runner.Die):
    prefix = "xdt."

    def make_scope(self):
        top = netlist.subcircuit(self.cells, "draintimer")
        if [port.upper() for port in top.ports] != [pin.upper() for pin in deck.MACRO_PINS]:
            raise MeasurementError(
                f"draintimer ports {top.ports} differ from the bench's {deck.MACRO_PINS}")
        macro = netlist.Instance("xdt", tuple(deck.macro_nodes()), "draintimer")
        return netlist.Scope(self.cells, [macro])

    def circuit(self, at_trim):
        return deck.fixture()

    def stimulus(self, cycles, code, vdd, initial, period):
        return Stimulus(cycles, period or PERIOD, vdd, trim=code, window=(SETUP, HOLD),
                        initial=initial)

    def sample_time(self, stimulus, index):
        return stimulus.edges()[index] + stimulus.period - MARGIN

    def cell_path(self, row, column):
        return f"xarr.xc{row}_{column}"

    def trim(self):
        # The search runs on the column slice of the same netlist, at the
        # same corner: it simulates about a quarter of the macro's devices,
        # they read the same far-row cells through the same control,
        # decoder, replica and column groups. Its runs join this die's
        # check that every run saw one mismatch draw.
        die = SliceDie(self.conditions)
        code = die.trim()
        self.draws.update(die.draws)
        return code

    def wordline(self, address):
        return self.vector(f"wl{address // MUX}")

    def select(self, address):
        return self.vector(f"sel{address % MUX}")

    def senses(self):
        return [self.vector(f"xg{bit}.sae") for bit in range(DATA_BITS)]


# ------------------------------------------------------------------
# Access
# ------------------------------------------------------------------
# The stored code's run also carries a copy of the replica detector
# with its input tied to its output, whose level is the detector's
# switching threshold at this supply and temperature.

ACCESS_CYCLES = [Cycle(True, FAR, ALL_ONES), Cycle(True, NEAR, 0),
                 Cycle(False, NEAR), Cycle(False, FAR),
                 Cycle(True, FAR, 0), Cycle(False, FAR),
                 Cycle(True, FAR, ALL_ONES)]
READS  = [2, 3, 5]
WRITES = [4, 6]

# At the slowest code only the far word's read access is timed: one read
# of each bit, each flipping DOUT.
CODE7_CYCLES = [Cycle(True, FAR, ALL_ONES), Cycle(False, FAR),
                Cycle(True, FAR, 0), Cycle(False, FAR)]
CODE7_READS  = [1, 3]

DATASHEET_EDGES = [("iclk_rise", "iclk", "rise"), ("preb_rise", "preb", "rise"),
                   ("rwl_rise", "xrep.rwl", "rise"), ("wl_rise", "wl", "rise"),
                   ("sae_rise", "xg0.sae", "rise"), ("wl_fall", "wl", "fall"),
                   ("sel_fall", "sel", "fall"), ("preb_fall", "preb", "fall"),
                   ("sae_fall", "xg0.sae", "fall")]


def access_figures(die, run):
    wave, vdd, edges = run.wave, run.vdd, run.stimulus.edges()
    rwl, rbl, trip = die.vector("xrep.rwl"), die.vector("xrep.rbl"), f"v({TRIP})"
    dl, dlb = die.vector("xg0.dl"), die.vector("xg0.dlb")
    figures = {}

    # Replica share of the window from RWL to SAE, far reads
    shares = []
    for index in READS:
        if ACCESS_CYCLES[index].address != FAR:
            continue
        window, replica = measure.replica_timing(wave, rwl, rbl, trip, die.senses(),
                                                 edges[index], vdd)
        if window <= 0:
            raise MeasurementError(f"SAE rose {-1e12 * window:.0f} ps before RWL in cycle {index}")
        shares.append((replica / window, window, replica, index))
    share, window, replica, far_read = min(shares)
    figures.update(rwl_to_sae_ns=1e9 * window, replica_ns=1e9 * replica, replica_share=share)
    figures["trip_v"] = measure.value_at(wave.time, wave[trip], edges[far_read])

    # Wordline closing, precharge return and data-line peak
    closes, gaps, peaks = [], [], []
    for index, cycle in enumerate(ACCESS_CYCLES):
        closing = [die.wordline(cycle.address), die.select(cycle.address)]
        if cycle.write:
            closing.append(die.vector("wen"))
        gaps.append(measure.precharge_gap(wave, die.vector("preb"), closing, edges[index], vdd))
        if not cycle.write:
            closes.append(measure.wordline_close(wave, die.wordline(cycle.address),
                                                 die.senses(), edges[index], vdd))
            peaks.append(measure.peak_after_sense(wave, [dl, dlb], die.vector("xg0.sae"),
                                                  edges[index], edges[index + 1], vdd))
    figures["wl_close_ns"] = 1e9 * measure.worst(closes, smallest=False)
    figures["precharge_gap_ns"] = 1e9 * measure.worst(gaps)
    figures["r8_dl_peak_v"] = measure.worst(peaks, smallest=False)

    # Edge times of the far read, from CLK crossing vdd/2
    start = edges[far_read]
    half = vdd / 2
    names = {"wl": die.wordline(FAR), "sel": die.select(FAR)}
    for label, path, direction in DATASHEET_EDGES:
        vector = names.get(path) or die.vector(path)
        if direction == "fall":
            at = measure.pulse_fall(wave, vector, start, vdd)
        else:
            at = measure.edge_time(wave, vector, "rise", start, half)
        figures[f"edge_{label}_ns"] = 1e9 * (at - start)
    detect = measure.first_crossing(wave.time, wave[rbl] - wave[trip], 0.0, "fall", after=start)
    figures["edge_rbl_trip_ns"] = 1e9 * (detect - start)
    return figures


def access(die):
    code = die.trim()
    row, column = cell_of(FAR, DATA_BITS - 1)
    q, qb = die.cell_vectors(row, column)
    wordline = die.wordline(FAR)
    vectors = [wordline, die.wordline(NEAR), q, qb, die.vector("preb"), die.vector("wen"),
               die.vector("xrep.rwl"), die.vector("xrep.rbl"), f"v({TRIP})",
               die.vector("xg0.dl"), die.vector("xg0.dlb")]
    vectors += [die.vector(f"sel{offset}") for offset in range(MUX)] + die.senses()
    gate, copy = netlist.trip_copy(die.cells, runner.directions, "xtrip", TRIP,
                                   {"VDD": "vdd", "VSS": "0"})
    extra = ["", f"* copy of the replica detector {gate.name}, input tied to output",
             copy.line()]

    figures = {}
    runs = (("access", code, ACCESS_CYCLES, READS),
            ("access_code7", search.TOP_CODE, CODE7_CYCLES, CODE7_READS))
    for name, used, cycles, reads in runs:
        run = die.simulate(name, cycles, used, vectors, extra=extra)
        if die.errors(run):
            raise MeasurementError(f"{name} run at code {used} read or held wrong data")
        edges = run.stimulus.edges()
        times = [measure.access_time(run.wave, "v(clk)", die.outputs(), edges[index], run.vdd)
                 for index in reads if cycles[index].address == FAR]
        figures[f"{name}_ns"] = 1e9 * measure.worst(times, smallest=False)
        if name == "access":
            flips = [measure.flip_time(run.wave, wordline, q, qb, run.vdd, edges[index])
                     for index in WRITES]
            figures["flip_ns"] = 1e9 * measure.worst(flips, smallest=False)
            figures.update(access_figures(die, run))

    die.check_draws()
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")


# ------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------
# Checkerboard in, the read-then-write case on word 0 and word 4 of the
# same column, then every word out. Every cell is checked after each
# access and once more at the end.
#
# At trtol=0.5 the 130 cycles would take several times longer, so this
# run alone keeps the default truncation error, and the trim search
# before it keeps trtol=0.5. At sf_cold the run once passed the
# bench's 45-minute limit, mostly in its operating point, which the
# supply bleed of the bench fixture now shortens.
# The parameters step_ps (a cap on the time step) and words (only that
# many words from each end of the array) serve the comparison against a
# 10 ps step that supports this.

def pattern(die):
    params = die.conditions.params
    try:
        frequency = float(params["freq_mhz"]) * 1e6
        inverse = int(float(params["inverse"]))
        step = f"{float(params['step_ps']):g}p" if "step_ps" in params else runner.TSTEP
        ends = int(float(params.get("words", WORDS // 2)))
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"pattern needs freq_mhz and inverse: {error}") from error
    if inverse not in (0, 1):
        raise MeasurementError(f"inverse is {inverse}, not 0 or 1")
    if not NEAR + 4 < ends <= WORDS // 2:
        raise MeasurementError(f"words is {ends}, not {NEAR + 5} to {WORDS // 2}")
    code = die.trim()

    pattern_words = checkerboard(bool(inverse))
    board = dict(pattern_words[:ends] + pattern_words[WORDS - ends:])
    cycles = [Cycle(True, address, word) for address, word in board.items()]
    cycles += [Cycle(False, NEAR), Cycle(True, NEAR + 4, ALL_ONES ^ board[NEAR])]
    cycles += [Cycle(False, address) for address in board]
    period = 1 / frequency
    stimulus = die.stimulus(cycles, code, 1.0, {}, period)
    end = die.sample_time(stimulus, len(cycles) - 1)
    written = [(row, column) for row in range(ROWS) for column in range(COLUMNS)
               if row * MUX + column % MUX in board]
    every = [(f"end_{row}_{column}_{side}", die.cell_vectors(row, column)[place], end)
             for row, column in written for place, side in enumerate(("q", "qb"))]

    run = die.simulate("pattern", cycles, code, samples=every, period=period, accurate=False,
                       tstep=step)
    errors = die.errors(run)
    memory = run.stimulus.memory()
    held = []
    for row, column in written:
        bit = (memory[row * MUX + column % MUX] >> (column // MUX)) & 1
        held.append((run.value(f"end_{row}_{column}_q"), run.value(f"end_{row}_{column}_qb"), bit))
    end_errors = measure.cell_errors(held, run.vdd)
    die.check_draws()
    print(f"end_cell_errors = {end_errors}")
    print(f"errors = {errors + end_errors}")


# ------------------------------------------------------------------
# Power
# ------------------------------------------------------------------

def power(die):
    code = die.trim()
    # alternating writes and reads of changing data over four words: each
    # word is written and read with 0101 over the cleared zeros, then
    # with 1010, which flips all four of its cells; the average runs over
    # the last 12 of the 16 cycles
    words = [NEAR, 21, 42, FAR]
    cycles = []
    for index in range(8):
        address = words[index % 4]
        data = 0x5 if index < 4 else 0xA
        cycles += [Cycle(True, address, data), Cycle(False, address)]
    settle = 4
    run = die.simulate("power", cycles, code, [SUPPLY])
    if die.errors(run):
        raise MeasurementError(f"power run at code {code} read or held wrong data")
    edges = run.stimulus.edges()
    start = edges[settle] - PERIOD / 2
    stop = edges[-1] - PERIOD / 2
    current = measure.average_current(run.wave.time, run.wave[SUPPLY], start, stop)
    die.check_draws()
    print(f"idd_ma = {1e3 * macro_current(current, run.vdd):.6f}")


def macro_current(supply, vdd):
    # i(vsupply) is negative while it sources current, and it carries the
    # bench's bleed as well as the macro
    return -supply - vdd / deck.BLEED


BENCHES = {"access": access, "pattern": pattern, "power": power}


def main():
    parser = argparse.ArgumentParser(description="whole-macro command benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    try:
        BENCHES[arguments.bench](MacroDie(runner.conditions()))
    except MeasurementError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    finally:
        runner.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
