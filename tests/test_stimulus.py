# ------------------------------------------------------------------
# test_stimulus.py    PWL sources, edges, windows and patterns
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from draintimer import measure
from draintimer.stimulus import Cycle, Stimulus, checkerboard

VDD    = 1.8
PERIOD = 10e-9
EDGE   = 100e-12
PINS   = (["clk", "en", "we"] + [f"a{bit}" for bit in range(6)]
          + [f"din{bit}" for bit in range(4)] + [f"trim{bit}" for bit in range(3)])
HEADER = re.compile(r"v(\w+) src_(\w+) 0 pwl\($")

CYCLES = [
    Cycle(write=True, address=5, data=0xA),
    Cycle(write=True, address=42, data=0x3),
    Cycle(write=False, address=5),
    Cycle(write=True, address=5, data=0x6),
    Cycle(write=False, address=5),
    Cycle(write=True, address=42, data=0xF, enable=False),
    Cycle(write=False, address=42),
    Cycle(write=False, address=63, enable=False),
]


def parse(lines):
    sources = {}
    pin = None
    for line in lines:
        header = HEADER.match(line)
        if header:
            assert header.group(1) == header.group(2)
            pin = header.group(1)
            sources[pin] = []
        elif line == "+ )":
            pin = None
        else:
            assert line.startswith("+ ") and pin is not None, line
            sources[pin] += [float(field) for field in line[2:].split()]
    tables = {}
    for pin, fields in sources.items():
        assert len(fields) % 2 == 0
        tables[pin] = (np.array(fields[0::2]), np.array(fields[1::2]))
    return tables


def level(table, at):
    return float(np.interp(at, *table))


def bits_of(cycle, trim):
    bits = {"en": int(cycle.enable), "we": int(cycle.write)}
    bits.update({f"a{bit}": (cycle.address >> bit) & 1 for bit in range(6)})
    bits.update({f"din{bit}": (cycle.data >> bit) & 1 for bit in range(4)})
    bits.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(3)})
    return bits


# ------------------------------------------------------------------
# Sources and clock
# ------------------------------------------------------------------

def test_one_source_per_pin_with_rising_times():
    tables = parse(Stimulus(CYCLES, PERIOD, VDD, trim=5).sources())
    assert sorted(tables) == sorted(PINS)
    for time, value in tables.values():
        assert time[0] == 0.0
        assert np.all(np.diff(time) > 0)
        assert set(np.round(value, 9)) <= {0.0, VDD}


def test_edges_match_clock_crossings():
    stimulus = Stimulus(CYCLES, PERIOD, VDD, trim=5)
    time, value = parse(stimulus.sources())["clk"]
    edges = stimulus.edges()
    rises = measure.crossings(time, value, VDD / 2, "rise")
    falls = measure.crossings(time, value, VDD / 2, "fall")
    assert len(edges) == len(CYCLES)
    assert np.allclose(rises, edges, rtol=0, atol=1e-15)
    assert np.allclose(falls, np.array(edges) + PERIOD / 2, rtol=0, atol=1e-15)
    assert edges[0] == pytest.approx(5e-9 + EDGE / 2, abs=1e-15)
    assert np.allclose(np.diff(edges), PERIOD, rtol=0, atol=1e-15)
    assert level((time, value), 0.0) == 0.0
    assert stimulus.stop_time() == pytest.approx(edges[-1] + PERIOD, abs=1e-15)


def test_sources_carry_vdd():
    tables = parse(Stimulus(CYCLES, PERIOD, 1.62, trim=7).sources())
    assert level(tables["trim2"], 1e-9) == pytest.approx(1.62)
    assert level(tables["clk"], 5.5e-9) == pytest.approx(1.62)


# ------------------------------------------------------------------
# Input timing
# ------------------------------------------------------------------

def test_inputs_change_after_previous_edge():
    stimulus = Stimulus(CYCLES, PERIOD, VDD, trim=5, change=2e-9)
    tables = parse(stimulus.sources())
    edges = stimulus.edges()
    for index, cycle in enumerate(CYCLES):
        for pin, bit in bits_of(cycle, 5).items():
            assert level(tables[pin], edges[index]) == pytest.approx(bit * VDD), (index, pin)
            if index > 0:
                assert level(tables[pin], edges[index - 1] + 2e-9) == pytest.approx(
                    bits_of(CYCLES[index - 1], 5)[pin] * VDD), (index, pin)

    # A2 goes 1, 0, 1 over the first three cycles.
    moves = measure.crossings(*tables["a2"], VDD / 2, "either")
    assert np.allclose(moves[:2], [edges[0] + 2e-9 + EDGE / 2, edges[1] + 2e-9 + EDGE / 2],
                       rtol=0, atol=1e-15)


def test_window_holds_value_only_inside():
    setup, hold = 0.4e-9, 0.3e-9
    stimulus = Stimulus(CYCLES, PERIOD, VDD, trim=5, window=(setup, hold))
    tables = parse(stimulus.sources())
    for index, (edge, cycle) in enumerate(zip(stimulus.edges(), CYCLES)):
        for pin, bit in bits_of(cycle, 5).items():
            time, value = tables[pin]
            inside = (time > edge - setup) & (time < edge + hold)
            held = np.concatenate(([level(tables[pin], edge - setup),
                                    level(tables[pin], edge + hold)], value[inside]))
            assert np.allclose(held, bit * VDD), (index, pin)
            # Complement from the midpoints to either neighbour up to the ramps
            before = np.linspace(edge - PERIOD / 2 + EDGE, edge - setup - EDGE - 1e-12, 50)
            after = np.linspace(edge + hold + EDGE + 1e-12, edge + PERIOD / 2 - EDGE, 50)
            outside = np.concatenate((before[before > EDGE], after))
            assert np.allclose(np.interp(outside, time, value), (1 - bit) * VDD), (index, pin)


def test_window_must_fit_period():
    with pytest.raises(ValueError):
        Stimulus(CYCLES, PERIOD, VDD, trim=5, window=(5e-9, 5e-9))
    with pytest.raises(ValueError):
        Stimulus(CYCLES, PERIOD, VDD, trim=5, window=(6e-9, 0.1e-9))
    with pytest.raises(ValueError):
        Stimulus(CYCLES, PERIOD, VDD, trim=5, change=9.95e-9)
    with pytest.raises(ValueError):
        Stimulus(CYCLES, PERIOD, VDD, trim=8)


# ------------------------------------------------------------------
# Read samples
# ------------------------------------------------------------------

def test_read_samples_follow_writes():
    stimulus = Stimulus(CYCLES, PERIOD, VDD, trim=5)
    edges = stimulus.edges()
    samples = stimulus.read_samples(margin=0.2e-9)
    assert [(index, word) for index, _, word in samples] == [(2, 0xA), (4, 0x6), (6, 0x3)]
    for index, time, _ in samples:
        assert time == pytest.approx(edges[index] + PERIOD - 0.2e-9, abs=1e-15)
        assert time < stimulus.stop_time()


def test_read_of_unwritten_address_fails():
    with pytest.raises(ValueError, match="never written"):
        Stimulus([Cycle(write=True, address=1, data=3), Cycle(write=False, address=2)],
                 PERIOD, VDD, trim=0)
    with pytest.raises(ValueError, match="never written"):
        Stimulus([Cycle(write=True, address=1, data=3, enable=False),
                  Cycle(write=False, address=1)], PERIOD, VDD, trim=0)


def test_cycle_range_checks():
    with pytest.raises(ValueError):
        Cycle(write=True, address=64)
    with pytest.raises(ValueError):
        Cycle(write=True, address=3, data=16)


# ------------------------------------------------------------------
# Checkerboard
# ------------------------------------------------------------------

def cells(pattern):
    # Bit b of word (row r, column c) sits in cell (r, 4 b + c).
    grid = np.full((16, 16), -1)
    for address, word in pattern:
        row, column = divmod(address, 4)
        for bit in range(4):
            grid[row, 4 * bit + column] = (word >> bit) & 1
    return grid


@pytest.mark.parametrize("inverse", [False, True])
def test_checkerboard_alternates_by_cell(inverse):
    pattern = checkerboard(inverse)
    assert sorted(address for address, _ in pattern) == list(range(64))
    words = [word for _, word in pattern]
    assert words.count(0xF) == 32 and words.count(0x0) == 32
    grid = cells(pattern)
    assert np.all(grid[:, 1:] != grid[:, :-1])
    assert np.all(grid[1:, :] != grid[:-1, :])
    assert grid[0, 0] == int(inverse)


def test_inverse_is_complement():
    normal = dict(checkerboard())
    inverse = dict(checkerboard(inverse=True))
    assert all(inverse[address] == normal[address] ^ 0xF for address in range(64))
    assert normal[0] == 0x0 and normal[1] == 0xF and normal[4] == 0xF


def test_initial_contents_feed_reads_and_accesses():
    cycles = [Cycle(False, 9), Cycle(True, 9, 0x3), Cycle(False, 9), Cycle(False, 2, enable=False)]
    stimulus = Stimulus(cycles, 10e-9, 1.8, trim=0, initial={9: 0xC, 2: 0x1})
    assert [(index, word) for index, at, word in stimulus.read_samples()] == [(0, 0xC), (2, 0x3)]
    assert stimulus.accesses() == [(0, 9, 0xC), (1, 9, 0x3), (2, 9, 0x3)]
    assert stimulus.memory() == {9: 0x3, 2: 0x1}


def test_initial_word_out_of_range_fails():
    with pytest.raises(ValueError, match="does not fit"):
        Stimulus([Cycle(False, 9)], 10e-9, 1.8, trim=0, initial={9: 0x10})
    with pytest.raises(ValueError, match="does not fit"):
        Stimulus([Cycle(False, 9)], 10e-9, 1.8, trim=0, initial={64: 0x1})
