#!/usr/bin/env python3
# ------------------------------------------------------------------
# split.py    bitline split at sense enable on a column slice
# ------------------------------------------------------------------

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "spice"))

import gen_array
from draintimer import deck, measure, runner, search
from draintimer.errors import MeasurementError
from draintimer.stimulus import DATA_BITS, MUX, WORDS, Cycle, Stimulus, cell_of

PERIOD     = 10e-9
FIRST_EDGE = 2e-9
SAMPLE     = 4e-9
TAIL       = 0.1e-9
TSTEP      = "100p"
TRTOL      = 0.5
GROUP      = DATA_BITS - 1
FAR        = WORDS - 1
NEAR       = 0
ALL_ONES   = 2 ** DATA_BITS - 1
LEVELS     = ["control", "row_decoder", "replica_column", "column_group"]

COLUMNS    = [MUX * GROUP + offset for offset in range(MUX)]
OTHERS     = [group for group in range(DATA_BITS) if group != GROUP]
FAR_CELL   = cell_of(FAR, GROUP)
NEAR_CELL  = cell_of(NEAR, GROUP)

OUTPUT     = f"v(dout{GROUP})"
DL         = "v(xg.dl)"
DLB        = "v(xg.dlb)"
SAE        = "v(xg.sae)"

# The default trtol of 7 let the wordline of a 100 ps run arrive 50 ps
# late and read the split 60 mV high against a 5 ps run at tt, so the
# tolerance is tightened. At trtol=0.5 the split came within 2 mV of
# 5 ps and 10 ps runs at tt and ff_hot, for about 1.5 times the CPU.

# Inputs change 2 ns after each edge. DOUT is sampled at the 4.0 ns
# read access limit after each read edge, and a run stops just after
# its last sample rather than a full period later, to save CPU.

# One device whose mismatch draw every run of a sample prints, so the
# search and the measurement are shown to see the same die.
PROBE = (f"@m.xc{FAR_CELL[0]}_{FAR_CELL[1]}.xmpdl"
         f".msky130_fd_pr__nfet_01v8[delvto]")

# ------------------------------------------------------------------
# Macro loads outside the slice
# ------------------------------------------------------------------
# The nodes that the slice keeps also drive leaves of the macro that it
# leaves out. For each supply and temperature of a sample, those leaves
# are simulated on their own, driven by 100 ps ramps with bitlines and
# data lines held at vdd, and each set is replaced by a capacitor of
# its charge per edge over vdd, rise and fall averaged. The wordline
# set is the 12 cells of the other groups, the sense amplifier sees
# 50 mV on its inputs and the write drivers hold D low.

MISSING_CELLS = gen_array.COLUMNS - MUX
LOAD_RAMP     = 100e-12
LOAD_EDGES    = (1e-9, 4e-9)
LOAD_SETTLE   = 2.5e-9
LOAD_NAMES    = ["wordline", "preb", "sel", "selb", "wen", "data", "sense"]


def load_deck(header, netlist, vdd):
    rise, fall = LOAD_EDGES

    def ramp(start, end):
        return (f"pwl(0 {start} {rise:.4g} {start} {rise + LOAD_RAMP:.4g} {end} "
                f"{fall:.4g} {end} {fall + LOAD_RAMP:.4g} {start})")

    up, down = ramp(0, f"{vdd:g}"), ramp(f"{vdd:g}", 0)
    lines = ["draintimer column slice, macro loads outside the slice", "",
             f".include {header}", f".include {netlist}", "",
             f"vhold hold 0 {vdd:g}", "vlow  low  0 0", f"vinn  inn  0 {vdd - 0.05:g}", ""]

    # Drivers
    for name in LOAD_NAMES:
        lines.append(f"v{name:<9} {name:<9} 0 {down if name == 'selb' else up}")

    # Leaves
    states = []
    lines.append("")
    for cell in range(MISSING_CELLS):
        lines.append(f"xcell{cell} hold hold wordline hold 0 bitcell")
        bit = cell % 2
        states += [f"v(xcell{cell}.q)={bit * vdd:g}", f"v(xcell{cell}.qb)={(1 - bit) * vdd:g}"]
    for index in range(len(OTHERS) * (MUX + 1)):
        lines.append(f"xpre{index} hold hold preb hold precharge")
    for group in OTHERS:
        lines.append(f"xmux{group} hold hold hold hold sel selb hold 0 column_mux")
        lines.append(f"xwen{group} hold hold low wen hold 0 write_driver")
    lines.append("xdata hold hold data low hold 0 write_driver")
    lines.append("xsense hold inn sense out hold 0 sense_amp")
    lines.append(".ic " + " ".join(states))

    # Charge per edge
    lines += ["", ".control", f"tran 5p {fall + LOAD_SETTLE + LOAD_RAMP:.4g}"]
    for name in LOAD_NAMES:
        lines += [f"meas tran rise_{name} integ i(v{name}) "
                  f"from={rise - LOAD_RAMP:.4g} to={rise + LOAD_SETTLE:.4g}",
                  f"meas tran fall_{name} integ i(v{name}) "
                  f"from={fall - LOAD_RAMP:.4g} to={fall + LOAD_SETTLE:.4g}",
                  f"let load_{name}_ff = 1e15 * (abs(rise_{name}) + abs(fall_{name})) / 2 / {vdd:g}",
                  f"print load_{name}_ff"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Column slice
# ------------------------------------------------------------------

def _capacitor(name, node, femtofarads):
    return f"{name:<14} {node:<8} 0 {femtofarads:.4g}f"


def slice_netlist(loads):
    wordlines = [f"wl{row}" for row in range(gen_array.ROWS)]
    bitlines = " ".join(f"bl{column} blb{column}" for column in COLUMNS)
    selects = " ".join(f"sel{offset}" for offset in range(MUX))
    selects_b = " ".join(f"selb{offset}" for offset in range(MUX))
    lines = [
        "* ------------------------------------------------------------------",
        f"* column slice of draintimer around group {GROUP}",
        "* ------------------------------------------------------------------",
        "* Generated by benches/split.py for the split bench.",
        "",
        "* control, row decoder and replica column",
        "xctl clk en we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 trim0 trim1 trim2",
        f"+ done0 iclk preb wlen wen rd {selects} {selects_b}",
        "+ aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 tq0 tq1 tq2 vdd 0 control",
        "xdec aq2 aq3 aq4 aq5 wlen",
        "+ " + " ".join(wordlines),
        "+ vdd 0 row_decoder",
        "xrep iclk preb rbl_det vdd 0 replica_column",
        "",
        f"* group {GROUP}",
        f"xg {bitlines}",
        f"+ preb {selects} {selects_b}",
        f"+ dq{GROUP} wen rd rbl_det tq0 tq1 tq2 done{GROUP} dout{GROUP} vdd 0 column_group",
    ]

    # Columns of the group
    for row in range(gen_array.ROWS):
        lines.append("")
        lines.append(f"* row {row}")
        for column in COLUMNS:
            lines.append(f"xc{row}_{column} bl{column} blb{column} wl{row} vdd 0 bitcell")
    lines += ["", "* bitline wire"]
    bitline_ff = gen_array.BITLINE_FF_PER_CELL * gen_array.ROWS
    for column in COLUMNS:
        lines.append(_capacitor(f"cbl{column}", f"bl{column}", bitline_ff))
        lines.append(_capacitor(f"cblb{column}", f"blb{column}", bitline_ff))

    # Whole wordline wire and the cells of the other groups
    lines += ["", f"* wordline wire and the {MISSING_CELLS} cells outside the slice"]
    for row, wordline in enumerate(wordlines):
        lines.append(_capacitor(f"cwl{row}", wordline,
                                gen_array.WORDLINE_FF_PER_CELL * gen_array.COLUMNS))
        lines.append(_capacitor(f"cwlx{row}", wordline, loads["wordline"]))

    # Timing path of the other groups
    lines += ["", "* trim delay and sense enable gate of the other groups"]
    for group in OTHERS:
        lines += [f"xtrim{group} rbl_det done{group} tq0 tq1 tq2 vdd 0 trim_delay",
                  f"xsaeg{group} done{group} rd saeb{group} vdd 0 nand2",
                  f"xsaei{group} saeb{group} sae{group} vdd 0 inverter",
                  _capacitor(f"csae{group}", f"sae{group}", loads["sense"]),
                  _capacitor(f"cdq{group}", f"dq{group}", loads["data"])]

    # Column controls into the other groups
    lines += ["", "* column controls into the other groups"]
    lines.append(_capacitor("cpreb", "preb", loads["preb"]))
    for offset in range(MUX):
        lines.append(_capacitor(f"csel{offset}", f"sel{offset}", loads["sel"]))
        lines.append(_capacitor(f"cselb{offset}", f"selb{offset}", loads["selb"]))
    lines.append(_capacitor("cwen", "wen", loads["wen"]))
    return lines


def output_load():
    lines = ["", f"* DOUT{GROUP} load"]
    lines += deck.inverter(f"load{GROUP}", f"doutb{GROUP}", f"dout{GROUP}", "vb")
    lines.append(f"cdout{GROUP} dout{GROUP} 0 {deck.DOUT_LOAD}")
    return lines


def initial_conditions(states, latch, vdd):
    # states maps (row, column) to the stored bit, latch is the bit that
    # the sense amplifier's output latch holds from an earlier read
    pairs = []
    for (row, column), bit in sorted(states.items()):
        cell = f"xc{row}_{column}"
        pairs += [f"v({cell}.q)={bit * vdd:g}", f"v({cell}.qb)={(1 - bit) * vdd:g}"]
    pairs += [f"v(xg.xsa.q)={latch * vdd:g}", f"v(xg.xsa.qb)={(1 - latch) * vdd:g}"]
    return [".ic " + " ".join(pairs[first:first + 4]) for first in range(0, len(pairs), 4)]


def every_cell(bit):
    return {(row, column): bit for row in range(gen_array.ROWS) for column in COLUMNS}


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def slice_deck(title, header, netlist, loads, stimulus, conditions, vectors, table,
               accurate=True):
    probes = " ".join(vectors)
    lines = [title, "", f".include {header}", f".include {netlist}"]
    lines += [f".include {runner.ROOT / 'spice' / level}.sp" for level in LEVELS]
    lines += [""] + slice_netlist(loads) + [""] + deck.supply() + deck.buffers() + output_load()
    lines += ["", "* input sources"] + stimulus.sources(high="{vdd}")
    lines += ["", "* stored states"] + conditions
    # The split needs the tighter truncation error, which costs about half
    # again the CPU. The search only reads DOUT, so it keeps the default.
    if accurate:
        lines += ["", f".option trtol={TRTOL}"]
    lines += ["", ".control", f"save {probes}",
              f"tran {TSTEP} {stimulus.edges()[-1] + SAMPLE + TAIL:.6e}",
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
        self.loads = {}

    def macro_loads(self, at_trim):
        if at_trim not in self.loads:
            vdd = runner.TRIM_VDD if at_trim else self.conditions.vdd
            header = self.search_header if at_trim else self.conditions.header
            name = "loads_search" if at_trim else "loads"
            log = runner.run(load_deck(header, self.conditions.netlist, vdd), self.folder, name)
            self.loads[at_trim] = {load: runner.printed(log, f"load_{load}_ff")
                                   for load in LOAD_NAMES}
        return self.loads[at_trim]

    def simulate(self, name, cycles, code, states, latch, vectors, at_trim=False):
        vdd = runner.TRIM_VDD if at_trim else self.conditions.vdd
        header = self.search_header if at_trim else self.conditions.header
        stimulus = Stimulus(cycles, PERIOD, vdd, trim=code, first_edge=FIRST_EDGE)
        table = f"{name}.txt"
        text = slice_deck(f"draintimer column slice {name}", header, self.conditions.netlist,
                          self.macro_loads(at_trim), stimulus,
                          initial_conditions(states, latch, vdd), vectors, table,
                          accurate=not at_trim)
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

    def errors(self, stimulus, wave, vdd):
        total = 0
        for index, at, word in stimulus.read_samples(margin=PERIOD - SAMPLE):
            bits = measure.sample_bits(wave, [OUTPUT], at, vdd)
            total += measure.count_errors((word >> GROUP) & 1, bits)
        return total

    # ------------------------------------------------------------------
    # Trim search
    # ------------------------------------------------------------------
    # Each cell starts opposite to its first write, and the other cells
    # of its column opposite to its first read, so the first read of
    # each cell is made against the leaking background.

    def trim(self):
        cycles = [Cycle(True, FAR, ALL_ONES), Cycle(True, NEAR, 0),
                  Cycle(False, FAR), Cycle(False, NEAR),
                  Cycle(True, FAR, 0), Cycle(True, NEAR, ALL_ONES),
                  Cycle(False, FAR), Cycle(False, NEAR)]
        states = every_cell(0)
        states.update({(row, NEAR_CELL[1]): 1 for row in range(gen_array.ROWS)})

        def passes(code):
            stimulus, wave, vdd = self.simulate(f"search_code{code}", cycles, code, states, 0,
                                                [OUTPUT], at_trim=True)
            return self.errors(stimulus, wave, vdd) == 0

        first = search.first_passing_code(passes)
        code = search.stored_code(first)
        print(f"first_code = {first}")
        print(f"trim_code = {code}")
        return code


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
# The far cell starts opposite to the value under test and is written
# in the first cycle. The other 15 cells of its column and the output
# latch hold the opposite value, so the read in the second cycle must
# flip DOUT against the full leakage of its column.

def split(die):
    code = die.trim()
    splits = {}
    for bit in (1, 0):
        states = every_cell(1 - bit)
        cycles = [Cycle(True, FAR, ALL_ONES * bit), Cycle(False, FAR)]
        stimulus, wave, vdd = die.simulate(f"measure_{bit}", cycles, code, states, 1 - bit,
                                           [OUTPUT, DL, DLB, SAE])
        high, low = (DL, DLB) if bit else (DLB, DL)
        value = measure.split_at(wave, SAE, high, low, vdd, after=stimulus.edges()[1])
        if die.errors(stimulus, wave, vdd):
            raise MeasurementError(
                f"far cell holding {bit} read wrong data at code {code}, "
                f"split {1e3 * value:.1f} mV")
        splits[bit] = value

    die.check_draws()
    for name, value in die.macro_loads(False).items():
        print(f"load_{name}_ff = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dv_one_mv = {1e3 * splits[1]:.6f}")
    print(f"dv_zero_mv = {1e3 * splits[0]:.6f}")
    print(f"dv_mv = {1e3 * measure.worst(splits.values()):.6f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def main():
    try:
        split(Die(runner.conditions()))
    except MeasurementError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
