# ------------------------------------------------------------------
# measure.py    delays, splits, currents and bits from waveforms
# ------------------------------------------------------------------

import math

import numpy as np

from draintimer.errors import MeasurementError

DIRECTIONS    = ("rise", "fall", "either")
CLOCK_EARLY   = 0.2e-9
HIGH_FRACTION = 0.7
LOW_FRACTION  = 0.3


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(
            f"time of shape {time.shape} and values of shape {values.shape} do not pair")
    if time.size < 2:
        raise MeasurementError(f"trace of {time.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time decreases in the trace")
    return time, values


def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} {value!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} {value} is not finite")
    return value


def _supply(vdd):
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasurementError(f"vdd {vdd} must be positive")
    return vdd


def _inside(time, at, what):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(
            f"{what} {at:.6e} s lies outside the record [{time[0]:.6e}, {time[-1]:.6e}] s")


# ------------------------------------------------------------------
# Crossings and values
# ------------------------------------------------------------------

def crossings(time, values, level, direction):
    time, values = _trace(time, values)
    level = _number(level, "level")
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction {direction!r} is not one of {DIRECTIONS}")

    # A sample exactly at the level counts as above it, so rises and
    # falls always alternate and a touch is never counted twice.
    above = values >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        found = rising
    elif direction == "fall":
        found = falling
    else:
        found = rising | falling

    index = np.flatnonzero(found)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, direction, after=0.0):
    after = _number(after, "after")
    times = crossings(time, values, level, direction)
    later = times[times >= after]
    if later.size == 0:
        raise MeasurementError(
            f"no {direction} crossing of {level:.4g} V at or after {after:.6e} s")
    return float(later[0])


def value_at(time, values, at):
    time, values = _trace(time, values)
    at = _number(at, "time")
    _inside(time, at, "time")
    return float(np.interp(at, time, values))


# ------------------------------------------------------------------
# Macro timing
# ------------------------------------------------------------------

def access_time(wave, clock, outputs, edge, vdd):
    vdd = _supply(vdd)
    edge = _number(edge, "edge")
    outputs = list(outputs)
    if not outputs:
        raise MeasurementError("no outputs to time")
    half = vdd / 2

    # Clock edge and the end of its cycle
    start = first_crossing(wave.time, wave[clock], half, "rise", after=edge - CLOCK_EARLY)
    following = crossings(wave.time, wave[clock], half, "rise")
    following = following[following > start]
    limit = following[0] if following.size else math.inf

    # Last output to settle
    arrivals = []
    for name in outputs:
        try:
            arrival = first_crossing(wave.time, wave[name], half, "either", after=start)
        except MeasurementError as error:
            raise MeasurementError(
                f"{name} does not cross after the clock edge: {error}") from error
        if arrival >= limit:
            raise MeasurementError(
                f"{name} crosses at {arrival:.6e} s, after the next clock edge {limit:.6e} s")
        arrivals.append(arrival)
    return max(arrivals) - start


def flip_time(wave, wordline, q, qb, vdd, after):
    vdd = _supply(vdd)
    start = first_crossing(wave.time, wave[wordline], vdd / 2, "rise", after=after)
    difference = wave[q] - wave[qb]
    flip = first_crossing(wave.time, difference, 0.0, "either", after=start)
    return flip - start


def split_at(wave, sae, high, low, vdd, after):
    vdd = _supply(vdd)
    fire = first_crossing(wave.time, wave[sae], vdd / 2, "rise", after=after)
    return value_at(wave.time, wave[high], fire) - value_at(wave.time, wave[low], fire)


# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------

def average_current(time, current, start, stop):
    time, current = _trace(time, current)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    _inside(time, start, "start")
    _inside(time, stop, "stop")
    if stop <= start:
        raise MeasurementError(f"stop {stop:.6e} s is not after start {start:.6e} s")

    inner = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inner], [stop]))
    level = np.concatenate(([np.interp(start, time, current)], current[inner],
                            [np.interp(stop, time, current)]))
    charge = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span))
    return float(charge / (stop - start))


# ------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------

def sample_bits(wave, names, at, vdd):
    vdd = _supply(vdd)
    names = list(names)
    if not names:
        raise MeasurementError("no vectors to sample")
    bits = []
    for name in names:
        level = value_at(wave.time, wave[name], at)
        if level > HIGH_FRACTION * vdd:
            bits.append(1)
        elif level < LOW_FRACTION * vdd:
            bits.append(0)
        else:
            bits.append(None)
    return bits


def count_errors(expected_word, bits):
    bits = list(bits)
    if not bits:
        raise MeasurementError("no bits to compare")
    if isinstance(expected_word, bool) or not isinstance(expected_word, (int, np.integer)):
        raise MeasurementError(f"expected word {expected_word!r} is not an integer")
    if not 0 <= expected_word < 2 ** len(bits):
        raise MeasurementError(f"expected word {expected_word} does not fit {len(bits)} bits")

    errors = 0
    for index, bit in enumerate(bits):
        if bit not in (0, 1, None):
            raise MeasurementError(f"bit {index} is {bit!r}, not 0, 1 or None")
        if bit is None or bit != (expected_word >> index) & 1:
            errors += 1
    return errors


def worst(values, smallest=True):
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"values are not numbers: {error}") from error
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    return float(values.min() if smallest else values.max())


# ------------------------------------------------------------------
# Access checks
# ------------------------------------------------------------------

def wrong_accesses(time, iclk, edges, enabled, vdd):
    # Cycles whose ICLK did not rise between their edge and the next one,
    # or rose in a cycle with EN low
    vdd = _supply(vdd)
    edges = [_number(edge, "edge") for edge in edges]
    enabled = list(enabled)
    if not edges or len(enabled) != len(edges):
        raise MeasurementError(f"{len(edges)} edges for {len(enabled)} enables")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError("clock edges are not in increasing order")
    time, iclk = _trace(time, iclk)
    _inside(time, edges[-1], "last edge")

    rises = crossings(time, iclk, vdd / 2, "rise")
    wrong = []
    for index, (start, wanted) in enumerate(zip(edges, enabled)):
        stop = edges[index + 1] if index + 1 < len(edges) else math.inf
        rose = bool(np.any((rises >= start) & (rises < stop)))
        if rose != bool(wanted):
            wrong.append(index)
    return wrong


def cell_bit(q, qb, vdd):
    vdd = _supply(vdd)
    q = _number(q, "q")
    qb = _number(qb, "qb")
    if q > HIGH_FRACTION * vdd and qb < LOW_FRACTION * vdd:
        return 1
    if qb > HIGH_FRACTION * vdd and q < LOW_FRACTION * vdd:
        return 0
    return None


def cell_errors(cells, vdd):
    # cells holds (q, qb, expected bit); a cell between the rails counts
    cells = list(cells)
    if not cells:
        raise MeasurementError("no cells to check")
    errors = 0
    for q, qb, expected in cells:
        if expected not in (0, 1):
            raise MeasurementError(f"expected bit {expected!r} is not 0 or 1")
        if cell_bit(q, qb, vdd) != expected:
            errors += 1
    return errors


# ------------------------------------------------------------------
# Edges of one access
# ------------------------------------------------------------------
# Every edge is searched from the clock edge that starts the access, so
# an edge that comes too early still gives a time, and a negative
# difference shows the order was wrong.

def edge_time(wave, name, direction, start, level):
    return first_crossing(wave.time, wave[name], level, direction, after=start)


def pulse_fall(wave, name, start, vdd):
    # falling edge of the first pulse after start
    half = _supply(vdd) / 2
    rise = first_crossing(wave.time, wave[name], half, "rise", after=start)
    return first_crossing(wave.time, wave[name], half, "fall", after=rise)


def replica_timing(wave, rwl, rbl, trip, senses, start, vdd):
    # (RWL to the first SAE, RWL to RBL through the detector's trip level)
    half = _supply(vdd) / 2
    senses = list(senses)
    if not senses:
        raise MeasurementError("no sense enables to time")
    rwl_rise = edge_time(wave, rwl, "rise", start, half)
    detect = first_crossing(wave.time, wave[rbl] - wave[trip], 0.0, "fall", after=start)
    sense = min(edge_time(wave, name, "rise", start, half) for name in senses)
    return sense - rwl_rise, detect - rwl_rise


def wordline_close(wave, wordline, senses, start, vdd):
    # first SAE rising to the selected wordline falling
    half = _supply(vdd) / 2
    senses = list(senses)
    if not senses:
        raise MeasurementError("no sense enables to time")
    sense = min(edge_time(wave, name, "rise", start, half) for name in senses)
    return pulse_fall(wave, wordline, start, vdd) - sense


def precharge_gap(wave, precharge_bar, closing, start, vdd):
    # Smallest time from a closing signal falling to PREB falling, which
    # turns the precharge back on; negative if the precharge came first
    closing = list(closing)
    if not closing:
        raise MeasurementError("no closing signals to time")
    precharge_on = pulse_fall(wave, precharge_bar, start, vdd)
    return min(precharge_on - pulse_fall(wave, name, start, vdd) for name in closing)


def peak_after_sense(wave, lines, sense, start, stop, vdd):
    # highest level of the data lines from SAE falling to stop
    lines = list(lines)
    if not lines:
        raise MeasurementError("no data lines to watch")
    stop = _number(stop, "stop")
    _inside(wave.time, stop, "stop")
    begin = pulse_fall(wave, sense, start, vdd)
    if stop <= begin:
        raise MeasurementError(f"SAE falls at {begin:.6e} s, after the window ends at {stop:.6e} s")

    inside = (wave.time > begin) & (wave.time < stop)
    peaks = []
    for name in lines:
        ends = [value_at(wave.time, wave[name], at) for at in (begin, stop)]
        peaks.append(max(ends + list(wave[name][inside])))
    return float(max(peaks))


def write_pulse_ratio(wave, wordline, q, qb, start, vdd):
    # wordline open time over the time from its rise to the cell flipping
    half = _supply(vdd) / 2
    opens = edge_time(wave, wordline, "rise", start, half)
    closes = first_crossing(wave.time, wave[wordline], half, "fall", after=opens)
    flip = flip_time(wave, wordline, q, qb, vdd, after=start)
    if flip <= 0:
        raise MeasurementError(f"flip time {flip:.3e} s is not positive")
    return (closes - opens) / flip
