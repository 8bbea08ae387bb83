# ------------------------------------------------------------------
# stimulus.py    PWL input sources for the macro benches
# ------------------------------------------------------------------

from dataclasses import dataclass

ADDRESS_BITS = 6
DATA_BITS    = 4
TRIM_BITS    = 3
ROWS         = 16
COLUMNS      = 16
WORDS        = 2 ** ADDRESS_BITS
MUX          = COLUMNS // DATA_BITS

PINS = (["clk", "en", "we"]
        + [f"a{bit}" for bit in range(ADDRESS_BITS)]
        + [f"din{bit}" for bit in range(DATA_BITS)]
        + [f"trim{bit}" for bit in range(TRIM_BITS)])

PAIRS_PER_LINE = 4


@dataclass(frozen=True)
class Cycle:
    write: bool
    address: int
    data: int = 0
    enable: bool = True

    def __post_init__(self):
        if not 0 <= self.address < WORDS:
            raise ValueError(f"address {self.address} is outside 0 to {WORDS - 1}")
        if not 0 <= self.data < 2 ** DATA_BITS:
            raise ValueError(f"data {self.data} does not fit {DATA_BITS} bits")


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
# Every ramp starts at its nominal time and lasts one edge, so CLK
# crosses vdd/2 half an edge after the nominal rise. edges() returns
# those crossings, and the input times are taken from them.

class Stimulus:
    def __init__(self, cycles, period, vdd, trim, first_edge=5e-9, edge=100e-12,
                 change=2e-9, window=None, initial=None):
        self.cycles = list(cycles)
        self.initial = dict(initial or {})
        self.period = float(period)
        self.vdd = float(vdd)
        self.trim = trim
        self.first_edge = float(first_edge)
        self.edge = float(edge)
        self.change = float(change)
        self.window = None if window is None else tuple(float(value) for value in window)
        self._check()
        self._expected, self._held, self._memory = self._replay()

    def _check(self):
        if not self.cycles:
            raise ValueError("no cycles")
        if not all(isinstance(cycle, Cycle) for cycle in self.cycles):
            raise ValueError("every cycle must be a Cycle")
        if not isinstance(self.trim, int) or not 0 <= self.trim < 2 ** TRIM_BITS:
            raise ValueError(f"trim code {self.trim} does not fit {TRIM_BITS} bits")
        if self.vdd <= 0:
            raise ValueError(f"vdd {self.vdd} must be positive")
        if self.edge <= 0 or self.first_edge <= 0:
            raise ValueError("edge and first_edge must be positive")
        if self.period <= 2 * self.edge:
            raise ValueError(f"period {self.period} leaves no flat top for {self.edge} edges")

        if self.window is None:
            if not 0 < self.change < self.period - self.edge:
                raise ValueError(
                    f"inputs changing {self.change} s after an edge do not settle "
                    f"before the next one")
            return

        if len(self.window) != 2 or min(self.window) < 0:
            raise ValueError(f"window {self.window} is not (setup, hold) of two spans >= 0")
        setup, hold = self.window
        if setup + hold + 3 * self.edge >= self.period:
            raise ValueError(f"window {self.window} with its ramps does not fit one period")
        if self.edges()[0] - setup - self.edge <= 0:
            raise ValueError(f"setup {setup} s reaches back before t = 0")

    # Expected memory contents
    def _replay(self):
        for address, word in self.initial.items():
            if not 0 <= address < WORDS or not 0 <= word < 2 ** DATA_BITS:
                raise ValueError(f"initial word {word} at address {address} does not fit")
        memory = dict(self.initial)
        expected = {}
        held = {}
        for index, cycle in enumerate(self.cycles):
            if not cycle.enable:
                continue
            if cycle.write:
                memory[cycle.address] = cycle.data
            elif cycle.address in memory:
                expected[index] = memory[cycle.address]
            else:
                raise ValueError(
                    f"cycle {index} reads address {cycle.address}, which was never written")
            held[index] = memory[cycle.address]
        return expected, held, memory

    # ------------------------------------------------------------------
    # Timing
    # ------------------------------------------------------------------

    def edges(self):
        return [self.first_edge + index * self.period + self.edge / 2
                for index in range(len(self.cycles))]

    def stop_time(self):
        return self.edges()[-1] + self.period

    def accesses(self):
        # (cycle index, address, word held there after the access)
        return [(index, self.cycles[index].address, word) for index, word in self._held.items()]

    def memory(self):
        return dict(self._memory)

    def read_samples(self, margin=0.2e-9):
        if not 0 < margin < self.period:
            raise ValueError(f"margin {margin} s is outside one period")
        edges = self.edges()
        return [(index, edges[index] + self.period - margin, word)
                for index, word in self._expected.items()]

    # ------------------------------------------------------------------
    # Waveforms
    # ------------------------------------------------------------------

    def _bits(self, cycle):
        bits = {"en": int(cycle.enable), "we": int(cycle.write)}
        for bit in range(ADDRESS_BITS):
            bits[f"a{bit}"] = (cycle.address >> bit) & 1
        for bit in range(DATA_BITS):
            bits[f"din{bit}"] = (cycle.data >> bit) & 1
        for bit in range(TRIM_BITS):
            bits[f"trim{bit}"] = (self.trim >> bit) & 1
        return bits

    def _clock(self):
        points = [(0.0, 0.0)]
        for edge in self.edges():
            rise = edge - self.edge / 2
            fall = rise + self.period / 2
            points += [(rise, 0.0), (rise + self.edge, self.vdd),
                       (fall, self.vdd), (fall + self.edge, 0.0)]
        return points

    def _levels(self, pin):
        # (start of ramp, new level) for every change of the pin
        edges = self.edges()
        values = [self._bits(cycle)[pin] for cycle in self.cycles]
        if self.window is None:
            steps = [(edges[index - 1] + self.change, values[index])
                     for index in range(1, len(values))]
            return values[0], steps

        # Each input sits at the complement of its value just outside
        # both ends of its window. Where two cycles want different
        # complements, the pin swaps halfway between their windows.
        setup, hold = self.window
        steps = []
        for index, (edge, value) in enumerate(zip(edges, values)):
            if index > 0:
                middle = (edges[index - 1] + hold + edge - setup) / 2
                steps.append((middle - self.edge / 2, 1 - value))
            steps.append((edge - setup - self.edge, value))
            steps.append((edge + hold, 1 - value))
        return 1 - values[0], steps

    def points(self, pin):
        if pin == "clk":
            return self._clock()
        if pin not in PINS:
            raise ValueError(f"no pin {pin!r}")
        level, steps = self._levels(pin)
        points = [(0.0, level * self.vdd)]
        for start, new in steps:
            if new != level:
                points += [(start, level * self.vdd), (start + self.edge, new * self.vdd)]
                level = new
        return points

    def sources(self, high=None):
        # high, such as "{vdd}", writes that text for the upper level so
        # the deck follows the supply parameter
        def level(value):
            if high is None:
                return f"{value:.6e}"
            return high if value == self.vdd else f"{value:.6e}"

        lines = []
        for pin in PINS:
            pairs = [f"{time:.9e} {level(value)}" for time, value in self.points(pin)]
            lines.append(f"v{pin} src_{pin} 0 pwl(")
            for first in range(0, len(pairs), PAIRS_PER_LINE):
                lines.append("+ " + "  ".join(pairs[first:first + PAIRS_PER_LINE]))
            lines.append("+ )")
        return lines


# ------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------

def cell_of(address, bit):
    row, column = divmod(address, MUX)
    return row, MUX * bit + column


def checkerboard(inverse=False):
    pattern = []
    for address in range(WORDS):
        word = 0
        for bit in range(DATA_BITS):
            row, column = cell_of(address, bit)
            if (row + column) % 2 != int(inverse):
                word |= 1 << bit
        pattern.append((address, word))
    return pattern
