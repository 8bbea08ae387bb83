# ------------------------------------------------------------------
# runner.py    ngspice runs and trim search of the command benches
# ------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from draintimer import deck, measure, netlist, search, waveform
from draintimer.errors import MeasurementError
from draintimer.stimulus import COLUMNS, DATA_BITS, MUX, ROWS, WORDS, Cycle, Stimulus, cell_of

ROOT    = Path(__file__).resolve().parent.parent
SPICE   = ROOT / "spice"
SYMBOLS = ROOT / "xschem"

TRIM_VDD  = 1.80
TRIM_TEMP = 27.0
TRTOL     = 0.5
TSTEP     = "100p"
TAIL      = 0.1e-9
SAVE_LINE = 8
FAR       = WORDS - 1
FAR_ZERO  = WORDS - 4
NEAR      = 0
ALL_ONES  = 2 ** DATA_BITS - 1

# From the cleared state the plain Newton solve took 430 to 1,200
# iterations, and where it was cut short the dynamic gmin stepping that
# followed it failed. Started at once, gmin stepping converged in about
# 220 iterations in every run tried.
OPERATING_POINT = "noopiter"

# Device bypass skips the model evaluation of a device whose terminal
# voltages moved less than the tolerances. It took 14 to 27 % off the
# split, pattern, access and power runs, and moved the splits by a few
# mV (README, Simulator settings).
BYPASS = "bypass=1"

TEMP_LINE  = re.compile(r"^\.temp[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
VDD_LINE   = re.compile(r"^\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
PRINTED    = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
# the sky130 models are written for HSPICE-compatible parsing
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
OP_FAILURE = re.compile(r"(gmin|source) stepping failed|IC on non-existent node \S+",
                        re.IGNORECASE)


class SimulationError(MeasurementError):
    pass


# ------------------------------------------------------------------
# Conditions from signoff
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Conditions:
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    params: dict = field(default_factory=dict)


def _environment(name, environ):
    value = environ.get(name)
    if value is None or not value.strip():
        raise MeasurementError(f"{name} is not set; run this bench under signoff")
    return value.strip()


def _finite(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what} {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} {text!r} is not finite")
    return value


def conditions(environ=None):
    environ = os.environ if environ is None else environ
    folder = Path(_environment("SIGNOFF_DIR", environ))
    header = Path(_environment("SIGNOFF_HEADER", environ))
    netlist = Path(_environment("SIGNOFF_NETLIST", environ))
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasurementError(f"{path} does not exist")
    known = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"}
    params = {name[len("SIGNOFF_"):].lower(): value for name, value in environ.items()
              if name.startswith("SIGNOFF_") and name not in known}
    return Conditions(
        corner=_environment("SIGNOFF_CORNER", environ),
        vdd=_finite(_environment("SIGNOFF_VDD", environ), "SIGNOFF_VDD"),
        temp=_finite(_environment("SIGNOFF_TEMP", environ), "SIGNOFF_TEMP"),
        folder=folder, header=header, netlist=netlist, params=params)


# ------------------------------------------------------------------
# Header at other supply and temperature
# ------------------------------------------------------------------
# The trim search runs at the corner's process and the sample's
# mismatch, but at 1.80 V and 27 C, so only these two lines change.

def header_at(text, vdd, temp):
    for pattern, what in ((TEMP_LINE, ".temp"), (VDD_LINE, ".param vdd")):
        found = pattern.findall(text)
        if len(found) != 1:
            raise MeasurementError(f"header holds {len(found)} {what} lines, not exactly one")
    text = TEMP_LINE.sub(f".temp {temp:g}", text)
    return VDD_LINE.sub(f".param vdd={vdd:g}", text)


# ------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------

def printed(text, name):
    values = []
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1).lower() == name.lower():
            values.append(match.group(2))
    if len(values) != 1:
        raise MeasurementError(f"{name} is printed {len(values)} times, not once")
    return _finite(values[0], name)


# ------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------
# An operating point that needed failed gmin or source stepping can
# leave a latch between the rails, as the EN flip-flop once was at
# 0.72 V, so such a run gives no figure.

def check_operating_point(log, name):
    failure = OP_FAILURE.search(log)
    if failure:
        raise SimulationError(f"ngspice run {name}: operating point with '{failure.group(0)}'")


def check_log(log, name, status=0):
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise SimulationError(f"ngspice run {name} failed: {detail}")
    check_operating_point(log, name)


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, name, result.returncode)
    return log


def run_wave(deck_text, folder, name, table):
    log = run(deck_text, folder, name)
    return log, waveform.load(Path(folder) / table)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------
# Control section
# ------------------------------------------------------------------
# Every run prints one device's mismatch draw (probe), and samples
# (name, vector, time) are taken by meas, so the vectors behind them
# are kept in memory but never written to the table.

def control(vectors, stop, table, probe, samples=(), tstep=TSTEP):
    vectors = list(dict.fromkeys(vectors))
    kept = list(dict.fromkeys(vectors + [vector for name, vector, at in samples]))
    lines = [".control"]
    for first in range(0, len(kept), SAVE_LINE):
        lines.append("save " + " ".join(kept[first:first + SAVE_LINE]))
    lines += [f"tran {tstep} {stop:.6e}",
              f"let delvto_probe = {probe}",
              "print delvto_probe"]
    lines += [f"meas tran {name} find {vector} at={at:.6e}" for name, vector, at in samples]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} " + " ".join(vectors), ".endc"]
    return lines


def initial_conditions(levels, vdd):
    # levels maps a node to its start level as a fraction of vdd, and vdd
    # is a number or a parameter such as {vdd}
    def volts(level):
        if isinstance(vdd, str):
            return vdd if level else "0"
        return f"{level * vdd:g}"
    pairs = [f"v({node})={volts(level)}" for node, level in levels.items()]
    return [".ic " + " ".join(pairs[first:first + 4]) for first in range(0, len(pairs), 4)]


# ------------------------------------------------------------------
# Design read from the netlists
# ------------------------------------------------------------------

def design(leaf_netlist, schematic=False):
    # the circuit as simulated, with a drawn level taken from the sign-off
    # netlist; or, with schematic=True, every level as hand-written, from
    # which the start state is found
    cells = Path(leaf_netlist).read_text()
    skip = set() if schematic else deck.drawn(cells)
    if schematic:
        cells = deck.without_levels(cells)
    texts = [(SPICE / f"{level}.sp").read_text() for level in deck.LEVELS if level not in skip]
    texts.append(cells)
    return netlist.library(*texts)


def flat_names(levels, drawn_paths):
    # An extracted level is flat: the node q of its instance xsa is the
    # net xsa_q of the drawn cell. levels maps schematic node paths.
    renamed = {}
    for node, level in levels.items():
        for path in drawn_paths:
            if node.startswith(path + "."):
                node = path + "." + node[len(path) + 1:].replace(".", "_")
                break
        renamed[node] = level
    return renamed


def directions(cell):
    path = SYMBOLS / f"{cell}.sym"
    if not path.exists():
        raise MeasurementError(f"no symbol {path} for the pins of {cell}")
    return netlist.pin_directions(path.read_text())


# ------------------------------------------------------------------
# One die
# ------------------------------------------------------------------
# A bench owns one Die for its corner and sample. Every run starts from
# the cleared state: ICLK and every flip-flop low, each sense
# amplifier's output latch set, every cell holding a known bit. The
# search runs at the corner's process and the sample's mismatch, but
# at 1.80 V and 27 C.

FLIP_FLOP   = {"s1": 1}
IDLE_CELL   = {"q": 0, "qb": 1}
START_CELLS = ("dff", "sense_amp", "bitcell")


def check_start_nodes(levels, leaves):
    # ngspice ignores an initial condition on a node that does not exist
    cells = dict(leaves)
    nets = {}
    for cell in set(cells.values()):
        schematic = SYMBOLS / f"{cell}.sch"
        if not schematic.exists():
            raise MeasurementError(f"no schematic {schematic} to find the nodes of {cell}")
        nets[cell] = netlist.schematic_nets(schematic.read_text())
    for node in levels:
        path, name = node.rsplit(".", 1)
        if path not in cells:
            raise MeasurementError(f"{node} is not inside a known leaf cell")
        if name not in nets[cells[path]]:
            raise MeasurementError(f"{cells[path]} has no node {name} to start from")


def cleared_state(leaves, held, latch, prefix=""):
    # leaves are (path, cell); held maps the path of each array cell to
    # its bit, and latch is the word that the output latches hold
    levels = {}
    for path, cell in leaves:
        if cell == "dff":
            states = FLIP_FLOP
        elif cell == "sense_amp":
            bit = group_bit(path[len(prefix):], latch)
            states = {"q": bit, "qb": 1 - bit}
        elif cell == "bitcell" and path in held:
            states = {"q": held[path], "qb": 1 - held[path]}
        elif cell == "bitcell":
            states = IDLE_CELL
        else:
            raise MeasurementError(f"no start state for {cell} {path}")
        for name, level in states.items():
            levels[f"{path}.{name}"] = level
    return levels


@dataclass
class Run:
    name: str
    code: int
    vdd: float
    stimulus: Stimulus
    wave: waveform.Waveform
    log: str

    def value(self, name):
        return printed(self.log, name)


# The search reads the far row from the start state: word 63 holding 1
# and then word 60 holding 0. Both sit in the far row, in the farthest
# group, on a column whose other cells hold the opposite bit, so each
# read flips DOUT against its column's full leakage. The near word,
# whose wordline rises first, is not searched, and the search writes
# nothing: the write is checked by each bench's own run at the stored
# code.

def search_background():
    # words 63 and 60 hold 1 and 0; the rest of word 60's column holds
    # 1, and word 63's column is left at 0
    held = {address: ALL_ONES for address in range(WORDS) if address % MUX == FAR_ZERO % MUX}
    held.update({FAR: ALL_ONES, FAR_ZERO: 0})
    return held


SEARCH_CYCLES = [Cycle(False, FAR), Cycle(False, FAR_ZERO)]


class Die:
    bits   = tuple(range(DATA_BITS))
    prefix = ""

    def __init__(self, conditions):
        self.conditions = conditions
        self.folder = conditions.folder
        self.search_header = self.folder / "search_header.spice"
        self.search_header.write_text(
            header_at(conditions.header.read_text(), TRIM_VDD, TRIM_TEMP))
        self.cells = design(conditions.netlist)
        self.drawn = deck.drawn(Path(conditions.netlist).read_text())
        self.schematic = design(conditions.netlist, schematic=True)
        self.scope = self.make_scope()
        self.draws = {}

    # Hooks of each bench
    def make_scope(self):
        raise NotImplementedError

    def circuit(self, at_trim):
        raise NotImplementedError

    def stimulus(self, cycles, code, vdd, initial, period):
        raise NotImplementedError

    def sample_time(self, stimulus, index):
        raise NotImplementedError

    def cell_path(self, row, column):
        raise NotImplementedError

    def present(self, row, column):
        return True

    # ------------------------------------------------------------------
    # Names
    # ------------------------------------------------------------------

    def node(self, path):
        return self.scope.node(self.prefix + path)

    def vector(self, path):
        return f"v({self.node(path)})"

    def outputs(self):
        return [self.vector(f"dout{bit}") for bit in self.bits]

    def cell_vectors(self, row, column):
        path = self.cell_path(row, column)
        return self.vector(f"{path}.q"), self.vector(f"{path}.qb")

    def probe(self):
        row, column = cell_of(FAR, DATA_BITS - 1)
        path = self.prefix + self.cell_path(row, column)
        return f"@m.{path}.xmpdl.msky130_fd_pr__nfet_01v8[delvto]"

    # ------------------------------------------------------------------
    # Start state
    # ------------------------------------------------------------------

    def start_levels(self, memory, latch):
        held = {}
        for row in range(ROWS):
            for column in range(COLUMNS):
                if self.present(row, column):
                    address = row * MUX + column % MUX
                    held[self.prefix + self.cell_path(row, column)] = \
                        (memory.get(address, 0) >> (column // MUX)) & 1
        # found on the hand-written levels, then named as simulated
        instances, prefix = self.scope.instances, self.scope.prefix
        leaves = netlist.leaves(self.schematic, instances, START_CELLS, prefix)
        levels = cleared_state(leaves, held, latch, self.prefix)
        check_start_nodes(levels, leaves)
        drawn = [path for path, cell in netlist.leaves(self.schematic, instances, self.drawn, prefix)]
        return flat_names(levels, drawn)

    # ------------------------------------------------------------------
    # Runs
    # ------------------------------------------------------------------

    def supply(self, at_trim):
        return TRIM_VDD if at_trim else self.conditions.vdd

    def samples(self, stimulus):
        found = []
        for index, address, word in stimulus.accesses():
            at = self.sample_time(stimulus, index)
            for bit in self.bits:
                row, column = cell_of(address, bit)
                q, qb = self.cell_vectors(row, column)
                found += [(f"c{index}b{bit}q", q, at), (f"c{index}b{bit}qb", qb, at)]
        return found

    def stop_time(self, stimulus):
        return self.sample_time(stimulus, len(stimulus.cycles) - 1) + TAIL

    def simulate(self, name, cycles, code, vectors=(), at_trim=False, initial=None, latch=0,
                 extra=(), samples=(), period=None, accurate=True, tstep=TSTEP):
        vdd = self.supply(at_trim)
        header = self.search_header if at_trim else self.conditions.header
        stimulus = self.stimulus(cycles, code, vdd, initial or {}, period)
        table = f"{name}.txt"
        vectors = ["v(clk)", self.vector("iclk")] + self.outputs() + list(vectors)
        lines = [f"draintimer {name}", "", f".include {header}",
                 f".include {self.conditions.netlist}"]
        skip = deck.drawn(Path(self.conditions.netlist).read_text())
        lines += deck.levels(SPICE, skip) + [""] + self.circuit(at_trim) + list(extra)
        lines += ["", "* input sources"] + stimulus.sources(high="{vdd}")
        lines += ["", "* cleared start state"]
        lines += initial_conditions(self.start_levels(stimulus.initial, latch), vdd)
        lines += ["", f".option {OPERATING_POINT} {BYPASS}"]
        if accurate:
            lines.append(f".option trtol={TRTOL}")
        lines += [""] + control(vectors, self.stop_time(stimulus), table, self.probe(),
                                self.samples(stimulus) + list(samples), tstep)
        lines += [".end"]
        log, wave = run_wave("\n".join(lines) + "\n", self.folder, name, table)
        self.draws[name] = printed(log, "delvto_probe")
        result = Run(name, code, vdd, stimulus, wave, log)
        self.check_accesses(result)
        return result

    # ------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------

    def check_accesses(self, run):
        stimulus = run.stimulus
        wrong = measure.wrong_accesses(run.wave.time, run.wave[self.vector("iclk")],
                                       stimulus.edges(),
                                       [cycle.enable for cycle in stimulus.cycles], run.vdd)
        if wrong:
            raise MeasurementError(
                f"{run.name}: ICLK did not follow EN at the edges of cycles {wrong}, "
                f"so those accesses did not happen as driven")

    def errors(self, run):
        # wrong DOUT bits at each read and wrong cells after each access
        stimulus = run.stimulus
        outputs = self.outputs()
        total = 0
        cells = []
        for index, address, word in stimulus.accesses():
            if not stimulus.cycles[index].write:
                at = self.sample_time(stimulus, index)
                expected = sum(((word >> bit) & 1) << place for place, bit in enumerate(self.bits))
                total += measure.count_errors(expected,
                                              measure.sample_bits(run.wave, outputs, at, run.vdd))
            for bit in self.bits:
                cells.append((run.value(f"c{index}b{bit}q"), run.value(f"c{index}b{bit}qb"),
                              (word >> bit) & 1))
        return total + measure.cell_errors(cells, run.vdd)

    def check_draws(self):
        # the same mismatch draw in every run of this sample
        for name, value in self.draws.items():
            print(f"delvto_{name}_mv = {1000 * value:.6f}")
        if len(set(self.draws.values())) != 1:
            raise MeasurementError(f"runs of one sample saw different draws: {self.draws}")

    # ------------------------------------------------------------------
    # Trim search
    # ------------------------------------------------------------------

    def trim(self):
        def passes(code):
            run = self.simulate(f"search_code{code}", SEARCH_CYCLES, code, at_trim=True,
                                initial=search_background())
            return self.errors(run) == 0

        first = search.first_passing_code(passes)
        code = search.stored_code(first)
        print(f"first_code = {first}")
        print(f"trim_code = {code}")
        return code


def group_bit(path, word):
    # xgN is the column group of data bit N, and any other sense amplifier
    # starts with its latch low
    match = re.fullmatch(r"xg(\d+)", path.split(".")[0])
    return (word >> int(match.group(1))) & 1 if match else 0


def report_cpu():
    print(f"cpu_s = {cpu_seconds():.1f}")
