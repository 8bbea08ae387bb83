#!/usr/bin/env python3
# ------------------------------------------------------------------
# macro.py    trim search and whole-macro command benches
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from draintimer import deck, measure, runner, search
from draintimer.errors import MeasurementError
from draintimer.stimulus import DATA_BITS, WORDS, Cycle, Stimulus, cell_of, checkerboard

PERIOD       = 10e-9
SETUP        = 0.5e-9
HOLD         = 0.1e-9
FAR          = WORDS - 1
NEAR         = 0
ALL_ONES     = 2 ** DATA_BITS - 1
OUTPUTS      = [f"v(dout{bit})" for bit in range(DATA_BITS)]
SUPPLY       = "i(vsupply)"
TRTOL        = 0.5

# One device whose mismatch draw every run of a sample prints, so the
# search and the measurement are shown to see the same die.
PROBE = "@m.xdt.xarr.xc15_15.xmpdl.msky130_fd_pr__nfet_01v8[delvto]"


def far_cell():
    row, column = cell_of(FAR, DATA_BITS - 1)
    return f"xdt.xarr.xc{row}_{column}", f"v(xdt.wl{row})"


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def macro_deck(title, header, netlist, stimulus, vectors, table, accurate=False):
    probes = " ".join(vectors)
    lines = [title, "", f".include {header}", f".include {netlist}"]
    lines += deck.levels(runner.ROOT / "spice") + [""] + deck.fixture()
    lines += ["", "* input sources"] + stimulus.sources(high="{vdd}")

    # At the default truncation error a split in the first 100 ps after
    # the wordline read 40 mV high, so timing runs take the tighter one.
    # Runs that only read DOUT keep the default, which is faster.
    if accurate:
        lines += ["", f".option trtol={TRTOL}"]
    lines += ["", ".control", f"save {probes}",
              f"tran 100p {stimulus.stop_time():.6e}",
              f"let delvto_probe = {PROBE}",
              "print delvto_probe",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Die:
    def __init__(self, conditions):
        self.conditions = conditions
        self.folder = conditions.folder
        self.search_header = self.folder / "search_header.spice"
        self.search_header.write_text(
            runner.header_at(conditions.header.read_text(), runner.TRIM_VDD, runner.TRIM_TEMP))
        self.draws = {}

    def simulate(self, name, cycles, code, vectors, at_trim=False, period=PERIOD,
                 accurate=False):
        vdd = runner.TRIM_VDD if at_trim else self.conditions.vdd
        header = self.search_header if at_trim else self.conditions.header
        stimulus = Stimulus(cycles, period, vdd, trim=code, window=(SETUP, HOLD))
        table = f"{name}.txt"
        text = macro_deck(f"draintimer {name}", header, self.conditions.netlist, stimulus,
                          vectors, table, accurate)
        log, wave = runner.run_wave(text, self.folder, name, table)
        self.draws[name] = runner.printed(log, "delvto_probe")
        return stimulus, wave, vdd

    def check_draws(self):
        # the same mismatch draw in every run of this sample
        values = sorted(set(self.draws.values()))
        for name, value in self.draws.items():
            print(f"delvto_{name}_mv = {1000 * value:.6f}")
        if len(values) != 1:
            raise MeasurementError(f"runs of one sample saw different draws: {self.draws}")

    # ------------------------------------------------------------------
    # Trim search
    # ------------------------------------------------------------------

    def errors(self, stimulus, wave, vdd):
        total = 0
        for index, at, word in stimulus.read_samples():
            bits = measure.sample_bits(wave, OUTPUTS, at, vdd)
            total += measure.count_errors(word, bits)
        return total

    def trim(self):
        cycles = [Cycle(True, FAR, ALL_ONES), Cycle(True, NEAR, 0),
                  Cycle(False, FAR), Cycle(False, NEAR),
                  Cycle(True, FAR, 0), Cycle(True, NEAR, ALL_ONES),
                  Cycle(False, FAR), Cycle(False, NEAR)]

        def passes(code):
            stimulus, wave, vdd = self.simulate(f"search_code{code}", cycles, code, OUTPUTS,
                                                at_trim=True)
            return self.errors(stimulus, wave, vdd) == 0

        first = search.first_passing_code(passes)
        code = search.stored_code(first)
        print(f"first_code = {first}")
        print(f"trim_code = {code}")
        return code


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def access(die):
    code = die.trim()
    cell, wordline = far_cell()
    q, qb = f"v({cell}.q)", f"v({cell}.qb)"
    vectors = ["v(clk)"] + OUTPUTS + [wordline, q, qb]
    cycles = [Cycle(True, FAR, ALL_ONES), Cycle(True, NEAR, 0),
              Cycle(False, NEAR), Cycle(False, FAR),
              Cycle(True, FAR, 0), Cycle(False, FAR),
              Cycle(True, FAR, ALL_ONES)]
    reads = [3, 5]
    writes = [4, 6]

    figures = {}
    for name, used in (("access", code), ("access_code7", search.TOP_CODE)):
        stimulus, wave, vdd = die.simulate(name, cycles, used, vectors, accurate=True)
        if die.errors(stimulus, wave, vdd):
            raise MeasurementError(f"{name} run at code {used} read wrong data")
        edges = stimulus.edges()
        times = [measure.access_time(wave, "v(clk)", OUTPUTS, edges[index], vdd)
                 for index in reads]
        figures[name] = measure.worst(times, smallest=False)
        if name == "access":
            flips = [measure.flip_time(wave, wordline, q, qb, vdd, edges[index])
                     for index in writes]
            figures["flip"] = measure.worst(flips, smallest=False)

    die.check_draws()
    print(f"access_ns = {1e9 * figures['access']:.6f}")
    print(f"flip_ns = {1e9 * figures['flip']:.6f}")
    print(f"access_code7_ns = {1e9 * figures['access_code7']:.6f}")


def pattern(die):
    params = die.conditions.params
    try:
        frequency = float(params["freq_mhz"]) * 1e6
        inverse = int(float(params["inverse"]))
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"pattern needs freq_mhz and inverse: {error}") from error
    if inverse not in (0, 1):
        raise MeasurementError(f"inverse is {inverse}, not 0 or 1")
    code = die.trim()

    # Checkerboard in, the read-then-write case on word 0 and word 4 of
    # the same column, then every word out.
    board = dict(checkerboard(bool(inverse)))
    cycles = [Cycle(True, address, word) for address, word in board.items()]
    cycles += [Cycle(False, NEAR), Cycle(True, NEAR + 4, ALL_ONES ^ board[NEAR])]
    cycles += [Cycle(False, address) for address in board]
    stimulus, wave, vdd = die.simulate("pattern", cycles, code, OUTPUTS, period=1 / frequency)
    errors = die.errors(stimulus, wave, vdd)
    die.check_draws()
    print(f"errors = {errors}")


def power(die):
    code = die.trim()
    # alternating writes and reads of changing data over four words
    words = [NEAR, 21, 42, FAR]
    cycles = []
    for index in range(16):
        address = words[index % 4]
        data = 0x5 if index % 8 < 4 else 0xA
        cycles += [Cycle(True, address, data), Cycle(False, address)]
    settle = 4
    stimulus, wave, vdd = die.simulate("power", cycles, code, OUTPUTS + [SUPPLY])
    edges = stimulus.edges()
    start = edges[settle] - PERIOD / 2
    stop = edges[-1] - PERIOD / 2
    current = measure.average_current(wave.time, wave[SUPPLY], start, stop)
    die.check_draws()
    print(f"idd_ma = {-1e3 * current:.6f}")


BENCHES = {"access": access, "pattern": pattern, "power": power}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    try:
        BENCHES[arguments.bench](Die(runner.conditions()))
    except MeasurementError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
