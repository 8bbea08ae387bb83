# ------------------------------------------------------------------
# test_measure.py    measurements on waveforms of known answer
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from draintimer import MeasurementError, measure, waveform

CASES = Path(__file__).parent / "cases"
VDD   = 1.8
PS    = 1e-12
NS    = 1e-9
TIME  = np.linspace(0.0, 20 * NS, 2001)


def ramp(start, low, high, length=100 * PS):
    return np.interp(TIME, [start, start + length], [low, high])


def pulse(rise, fall, length=100 * PS):
    return np.interp(TIME, [rise, rise + length, fall, fall + length], [0.0, VDD, VDD, 0.0])


def wave_of(**vectors):
    names = ["time"] + [f"v({name})" for name in vectors]
    return waveform.Waveform(names, np.column_stack([TIME, *vectors.values()]))


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert np.allclose(measure.crossings(time, values, 0.5, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, values, 0.5, "fall"), [1.75, 3.75])
    assert np.allclose(measure.crossings(time, values, 0.5, "either"), [0.25, 1.75, 2.25, 3.75])


def test_touch_at_level_is_one_rise_and_one_fall():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(time, values, 1.0, "rise"), [1.0])
    assert np.allclose(measure.crossings(time, values, 1.0, "fall"), [1.0])


def test_unknown_direction_fails():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_first_crossing_after():
    clock = pulse(2 * NS, 7 * NS) + pulse(12 * NS, 17 * NS)
    assert measure.first_crossing(TIME, clock, VDD / 2, "rise") == pytest.approx(2.05 * NS, abs=PS / 10)
    assert measure.first_crossing(TIME, clock, VDD / 2, "rise", after=3 * NS) == pytest.approx(12.05 * NS, abs=PS / 10)
    assert measure.first_crossing(TIME, clock, VDD / 2, "fall", after=3 * NS) == pytest.approx(7.05 * NS, abs=PS / 10)


def test_no_crossing_fails():
    flat = np.full_like(TIME, 0.2)
    with pytest.raises(MeasurementError, match="no rise crossing"):
        measure.first_crossing(TIME, flat, VDD / 2, "rise")
    clock = pulse(2 * NS, 7 * NS)
    with pytest.raises(MeasurementError):
        measure.first_crossing(TIME, clock, VDD / 2, "rise", after=3 * NS)


def test_garbled_trace_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, "rise")
    with pytest.raises(MeasurementError, match="time decreases"):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        measure.crossings([], [], 0.5, "rise")
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, "rise")


def test_value_at():
    assert measure.value_at([0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 2.0) == pytest.approx(3.0)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.value_at([0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 3.5)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.value_at([0.0, 1.0, 3.0], [0.0, 1.0, 5.0], -0.1)


# ------------------------------------------------------------------
# Access time
# ------------------------------------------------------------------

def test_access_time_of_two_ramps():
    clock = pulse(2 * NS, 7 * NS)
    dout = ramp(2 * NS + 1234 * PS, 0.0, VDD)
    wave = wave_of(clk=clock, dout0=dout)
    access = measure.access_time(wave, "v(clk)", ["v(dout0)"], 2.05 * NS, VDD)
    assert access == pytest.approx(1234 * PS, abs=PS)


def test_access_time_from_table():
    wave = waveform.load(CASES / "access.txt")
    access = measure.access_time(wave, "v(clk)", ["v(xdut.dout0)", "v(xdut.dout1)"], 1.05 * NS, VDD)
    assert access == pytest.approx(1234 * PS, abs=PS)


def test_access_time_counts_from_rising_clock():
    # The output moves 1.234 ns after the rise and 3.766 ns before the fall.
    clock = pulse(2 * NS, 7 * NS)
    dout = VDD - ramp(3.234 * NS, 0.0, VDD)
    wave = wave_of(clk=clock, dout0=dout)
    access = measure.access_time(wave, "v(clk)", ["v(dout0)"], 2.05 * NS, VDD)
    assert access == pytest.approx(1234 * PS, abs=PS)


def test_access_time_takes_last_output_in_either_order():
    clock = pulse(2 * NS, 7 * NS)
    early = ramp(2.9 * NS, 0.0, VDD)
    late = VDD - ramp(3.4 * NS, 0.0, VDD)
    wave = wave_of(clk=clock, early=early, late=late)
    for outputs in (["v(early)", "v(late)"], ["v(late)", "v(early)"]):
        access = measure.access_time(wave, "v(clk)", outputs, 2.05 * NS, VDD)
        assert access == pytest.approx(1400 * PS, abs=PS)


def test_access_time_picks_cycle_of_edge():
    clock = pulse(2 * NS, 7 * NS) + pulse(12 * NS, 17 * NS)
    dout = ramp(3.0 * NS, 0.0, VDD) - ramp(13.5 * NS, 0.0, VDD)
    wave = wave_of(clk=clock, dout0=dout)
    first = measure.access_time(wave, "v(clk)", ["v(dout0)"], 2.05 * NS, VDD)
    second = measure.access_time(wave, "v(clk)", ["v(dout0)"], 12.05 * NS, VDD)
    assert first == pytest.approx(1000 * PS, abs=PS)
    assert second == pytest.approx(1500 * PS, abs=PS)


def test_access_time_fails_without_output_edge():
    clock = pulse(2 * NS, 7 * NS) + pulse(12 * NS, 17 * NS)
    moving = ramp(3.0 * NS, 0.0, VDD)
    still = np.zeros_like(TIME)
    too_late = ramp(12.5 * NS, 0.0, VDD)
    wave = wave_of(clk=clock, moving=moving, still=still, late=too_late)
    with pytest.raises(MeasurementError, match="v\\(still\\)"):
        measure.access_time(wave, "v(clk)", ["v(moving)", "v(still)"], 2.05 * NS, VDD)
    with pytest.raises(MeasurementError, match="next clock edge"):
        measure.access_time(wave, "v(clk)", ["v(moving)", "v(late)"], 2.05 * NS, VDD)
    with pytest.raises(MeasurementError):
        measure.access_time(wave, "v(clk)", [], 2.05 * NS, VDD)


# ------------------------------------------------------------------
# Write flip and bitline split
# ------------------------------------------------------------------

def test_flip_time():
    wordline = pulse(3 * NS, 5 * NS)
    q = VDD - ramp(3.05 * NS + 221 * PS, 0.0, VDD, length=200 * PS)
    qb = ramp(3.05 * NS + 221 * PS, 0.0, VDD, length=200 * PS)
    wave = wave_of(wl=wordline, q=q, qb=qb)
    flip = measure.flip_time(wave, "v(wl)", "v(q)", "v(qb)", VDD, after=1 * NS)
    assert flip == pytest.approx(321 * PS, abs=PS)
    swapped = measure.flip_time(wave, "v(wl)", "v(qb)", "v(q)", VDD, after=1 * NS)
    assert swapped == pytest.approx(321 * PS, abs=PS)


def test_flip_time_fails_when_cell_holds():
    wordline = pulse(3 * NS, 5 * NS)
    wave = wave_of(wl=wordline, q=np.full_like(TIME, VDD), qb=np.zeros_like(TIME))
    with pytest.raises(MeasurementError):
        measure.flip_time(wave, "v(wl)", "v(q)", "v(qb)", VDD, after=1 * NS)


def test_split_at_sense_enable_is_signed():
    # BL falls 1 mV/ps from 3 ns, SAE crosses vdd/2 at 3.15 ns, so the split is 150 mV.
    sae = pulse(3.1 * NS, 4 * NS)
    bl = VDD - ramp(3 * NS, 0.0, 1.0, length=1000 * PS)
    blb = np.full_like(TIME, VDD)
    wave = wave_of(sae=sae, bl=bl, blb=blb)
    assert measure.split_at(wave, "v(sae)", "v(blb)", "v(bl)", VDD, after=1 * NS) == pytest.approx(0.150, abs=1e-4)
    assert measure.split_at(wave, "v(sae)", "v(bl)", "v(blb)", VDD, after=1 * NS) == pytest.approx(-0.150, abs=1e-4)


def test_split_fails_without_sense_enable():
    wave = wave_of(sae=np.zeros_like(TIME), bl=np.full_like(TIME, VDD), blb=np.full_like(TIME, VDD))
    with pytest.raises(MeasurementError):
        measure.split_at(wave, "v(sae)", "v(blb)", "v(bl)", VDD, after=1 * NS)


# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------

def test_average_of_constant_and_ramp():
    time = np.array([0.0, 10.0, 20.0])
    assert measure.average_current(time, [-2e-4, -2e-4, -2e-4], 1.0, 19.0) == pytest.approx(-2e-4)
    # Ramp 0 to 10 over [0, 10], so its mean over [2, 6] is 4.
    assert measure.average_current([0.0, 10.0], [0.0, 10.0], 2.0, 6.0) == pytest.approx(4.0)


def test_average_of_pulse_train_is_duty_weighted():
    # 1 mA for the first 2 ns of every 10 ns cycle
    time = []
    current = []
    for cycle in range(4):
        start = cycle * 10 * NS
        time += [start, start + 2 * NS, start + 2 * NS + 1e-15, start + 10 * NS - 1e-15]
        current += [1e-3, 1e-3, 0.0, 0.0]
    average = measure.average_current(time, current, 0.0, 30 * NS - 1e-15)
    assert average == pytest.approx(0.2e-3, rel=1e-3)


def test_average_outside_record_fails():
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.average_current([0.0, 10.0], [1.0, 1.0], 0.0, 11.0)
    with pytest.raises(MeasurementError, match="not after"):
        measure.average_current([0.0, 10.0], [1.0, 1.0], 5.0, 5.0)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.average_current([0.0, 5.0, 10.0], [1.0, np.inf, 1.0], 0.0, 10.0)


# ------------------------------------------------------------------
# Bits and errors
# ------------------------------------------------------------------

def test_sample_bits_thresholds():
    levels = [0.1, 1.7, 0.9, 0.7 * VDD + 0.01, 0.7 * VDD - 0.01, 0.3 * VDD + 0.01,
              0.3 * VDD - 0.01]
    wave = wave_of(**{f"d{bit}": np.full_like(TIME, volts) for bit, volts in enumerate(levels)})
    names = [f"v(d{bit})" for bit in range(len(levels))]
    assert measure.sample_bits(wave, names, 5 * NS, VDD) == [0, 1, None, 1, None, None, 0]


def test_sample_bits_fails_outside_record():
    wave = wave_of(d0=np.zeros_like(TIME))
    with pytest.raises(MeasurementError):
        measure.sample_bits(wave, ["v(d0)"], 21 * NS, VDD)
    with pytest.raises(MeasurementError):
        measure.sample_bits(wave, [], 5 * NS, VDD)


def test_count_errors_bit_order():
    assert measure.count_errors(0b1010, [0, 1, 0, 1]) == 0
    assert measure.count_errors(0b0001, [1, 0, 0, 0]) == 0
    assert measure.count_errors(0b0001, [0, 0, 0, 1]) == 2
    assert measure.count_errors(0b1111, [1, 1, 0, 1]) == 1
    assert measure.count_errors(0b0000, [None, 0, None, 0]) == 2


def test_count_errors_bad_input_fails():
    with pytest.raises(MeasurementError):
        measure.count_errors(0x10, [0, 0, 0, 0])
    with pytest.raises(MeasurementError):
        measure.count_errors(0, [0, 2, 0, 0])
    with pytest.raises(MeasurementError):
        measure.count_errors(0, [])


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_in_either_order(values):
    assert measure.worst(values) == 1.0
    assert measure.worst(values, smallest=False) == 3.0
    assert measure.worst(list(reversed(values))) == 1.0
    assert measure.worst(list(reversed(values)), smallest=False) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0], ["fast"]])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(MeasurementError):
        measure.worst(values)


# ------------------------------------------------------------------
# Access checks
# ------------------------------------------------------------------

EDGES = [2.05 * NS, 12.05 * NS]


def test_every_enabled_edge_raised_iclk():
    iclk = pulse(2.3 * NS, 3.1 * NS) + pulse(12.3 * NS, 13.1 * NS)
    assert measure.wrong_accesses(TIME, iclk, EDGES, [True, True], VDD) == []


def test_missing_and_spurious_accesses_are_named():
    only_first = pulse(2.3 * NS, 3.1 * NS)
    assert measure.wrong_accesses(TIME, only_first, EDGES, [True, True], VDD) == [1]
    assert measure.wrong_accesses(TIME, only_first, EDGES, [False, False], VDD) == [0]
    # ICLK held high from before the first edge never rises after it
    stuck = np.full_like(TIME, VDD)
    assert measure.wrong_accesses(TIME, stuck, EDGES, [True, True], VDD) == [0, 1]


def test_iclk_rise_counts_for_its_own_cycle():
    # a rise just before the second edge belongs to the first cycle
    late = pulse(11.9 * NS, 12.5 * NS)
    assert measure.wrong_accesses(TIME, late, EDGES, [True, False], VDD) == []
    assert measure.wrong_accesses(TIME, late, EDGES, [False, True], VDD) == [0, 1]


def test_access_check_bad_input_fails():
    iclk = pulse(2.3 * NS, 3.1 * NS)
    with pytest.raises(MeasurementError, match="2 edges for 1 enables"):
        measure.wrong_accesses(TIME, iclk, EDGES, [True], VDD)
    with pytest.raises(MeasurementError, match="increasing"):
        measure.wrong_accesses(TIME, iclk, EDGES[::-1], [True, True], VDD)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.wrong_accesses(TIME, iclk, [2 * NS, 30 * NS], [True, True], VDD)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.wrong_accesses(TIME, iclk * np.nan, EDGES, [True, True], VDD)


def test_cell_bits_and_errors():
    assert measure.cell_bit(1.75, 0.02, VDD) == 1
    assert measure.cell_bit(0.02, 1.75, VDD) == 0
    assert measure.cell_bit(0.9, 0.9, VDD) is None
    assert measure.cell_bit(1.75, 1.75, VDD) is None
    cells = [(1.75, 0.02, 1), (0.02, 1.75, 0), (0.02, 1.75, 1), (0.9, 0.8, 0)]
    assert measure.cell_errors(cells, VDD) == 2
    assert measure.cell_errors(cells[:2], VDD) == 0


def test_cell_check_bad_input_fails():
    with pytest.raises(MeasurementError, match="no cells"):
        measure.cell_errors([], VDD)
    with pytest.raises(MeasurementError, match="not 0 or 1"):
        measure.cell_errors([(1.75, 0.02, 2)], VDD)
    with pytest.raises(MeasurementError, match="not a number"):
        measure.cell_errors([("high", 0.02, 1)], VDD)


# ------------------------------------------------------------------
# Edges of one access
# ------------------------------------------------------------------
# One read from the clock edge at 2.05 ns: RWL rises at 2.4 ns, RBL
# falls from 2.5 ns at 1 mV/ps to the trip level of 0.9 V, SAE of two
# groups rises at 2.95 and 3.0 ns, the wordline is open from 2.6 to
# 3.2 ns, the select from 2.6 to 3.15 ns and PREB falls at 3.5 ns.

TRIP_LEVEL = 0.9


def read_wave(rbl_start=2.5 * NS, sae_first=2.95 * NS, preb_fall=3.5 * NS, wl_fall=3.2 * NS):
    return wave_of(
        rwl=pulse(2.4 * NS - 50 * PS, 3.3 * NS),
        rbl=VDD - ramp(rbl_start, 0.0, VDD, length=1800 * PS),
        trip=np.full_like(TIME, TRIP_LEVEL),
        sae0=pulse(sae_first - 50 * PS, 3.6 * NS),
        sae1=pulse(3.0 * NS - 50 * PS, 3.6 * NS),
        wl=pulse(2.6 * NS - 50 * PS, wl_fall - 50 * PS),
        sel=pulse(2.6 * NS - 50 * PS, 3.15 * NS - 50 * PS),
        preb=pulse(2.2 * NS - 50 * PS, preb_fall - 50 * PS),
        dl=VDD - ramp(2.9 * NS, 0.0, 0.3) + ramp(3.7 * NS, 0.0, 0.5),
        dlb=np.full_like(TIME, VDD),
    )


SENSES = ["v(sae0)", "v(sae1)"]


def test_replica_timing_known_answer():
    window, replica = measure.replica_timing(read_wave(), "v(rwl)", "v(rbl)", "v(trip)", SENSES,
                                             EDGES[0], VDD)
    assert window == pytest.approx(550 * PS, abs=PS)
    # RBL reaches 0.9 V after 900 ps at 1 mV/ps
    assert replica == pytest.approx(1000 * PS, abs=PS)


def test_replica_timing_picks_earliest_sense_in_either_order():
    wave = read_wave(sae_first=3.05 * NS)
    for senses in (SENSES, SENSES[::-1]):
        window, replica = measure.replica_timing(wave, "v(rwl)", "v(rbl)", "v(trip)", senses,
                                                 EDGES[0], VDD)
        assert window == pytest.approx(600 * PS, abs=PS)


def test_replica_tripping_before_rwl_is_negative():
    wave = read_wave(rbl_start=1.0 * NS)
    window, replica = measure.replica_timing(wave, "v(rwl)", "v(rbl)", "v(trip)", SENSES,
                                             0.5 * NS, VDD)
    assert replica == pytest.approx(-500 * PS, abs=PS)


def test_wordline_close_known_answer_and_sign():
    assert measure.wordline_close(read_wave(), "v(wl)", SENSES, EDGES[0], VDD) == \
        pytest.approx(250 * PS, abs=PS)
    early = read_wave(wl_fall=2.8 * NS)
    assert measure.wordline_close(early, "v(wl)", SENSES, EDGES[0], VDD) == \
        pytest.approx(-150 * PS, abs=PS)


def test_precharge_gap_takes_latest_closing_signal_in_either_order():
    wave = read_wave()
    for closing in (["v(wl)", "v(sel)"], ["v(sel)", "v(wl)"]):
        assert measure.precharge_gap(wave, "v(preb)", closing, EDGES[0], VDD) == \
            pytest.approx(300 * PS, abs=PS)


def test_precharge_returning_first_is_negative():
    wave = read_wave(preb_fall=3.0 * NS)
    assert measure.precharge_gap(wave, "v(preb)", ["v(wl)", "v(sel)"], EDGES[0], VDD) == \
        pytest.approx(-200 * PS, abs=PS)


def test_edge_checks_without_pulse_fail():
    wave = read_wave()
    flat = wave_of(preb=np.zeros_like(TIME), wl=pulse(2.55 * NS, 3.15 * NS))
    with pytest.raises(MeasurementError, match="no rise crossing"):
        measure.precharge_gap(flat, "v(preb)", ["v(wl)"], EDGES[0], VDD)
    with pytest.raises(MeasurementError):
        measure.precharge_gap(wave, "v(preb)", [], EDGES[0], VDD)
    with pytest.raises(MeasurementError):
        measure.wordline_close(wave, "v(wl)", [], EDGES[0], VDD)
    with pytest.raises(MeasurementError, match="no vector"):
        measure.replica_timing(wave, "v(rwl)", "v(rbl)", "v(missing)", SENSES, EDGES[0], VDD)


def test_data_line_peak_after_sense():
    # DL climbs 0.5 V above its level from 3.7 ns, after SAE falls at 3.6 ns
    wave = read_wave()
    peak = measure.peak_after_sense(wave, ["v(dl)", "v(dlb)"], "v(sae0)", EDGES[0], EDGES[1], VDD)
    assert peak == pytest.approx(VDD + 0.2, abs=1e-3)
    for lines in (["v(dl)", "v(dlb)"], ["v(dlb)", "v(dl)"]):
        assert measure.peak_after_sense(wave, lines, "v(sae0)", EDGES[0], 3.7 * NS, VDD) == \
            pytest.approx(VDD, abs=1e-3)


def test_data_line_peak_window_errors():
    wave = read_wave()
    with pytest.raises(MeasurementError, match="after the window ends"):
        measure.peak_after_sense(wave, ["v(dl)"], "v(sae0)", EDGES[0], 3.0 * NS, VDD)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.peak_after_sense(wave, ["v(dl)"], "v(sae0)", EDGES[0], 30 * NS, VDD)
    with pytest.raises(MeasurementError):
        measure.peak_after_sense(wave, [], "v(sae0)", EDGES[0], EDGES[1], VDD)


def test_write_pulse_ratio_known_answer():
    # open 600 ps, cell flips 200 ps after the wordline rises
    wordline = pulse(3 * NS - 50 * PS, 3.6 * NS - 50 * PS)
    q = VDD - ramp(3.1 * NS, 0.0, VDD, length=200 * PS)
    qb = ramp(3.1 * NS, 0.0, VDD, length=200 * PS)
    wave = wave_of(wl=wordline, q=q, qb=qb)
    assert measure.write_pulse_ratio(wave, "v(wl)", "v(q)", "v(qb)", 2 * NS, VDD) == \
        pytest.approx(3.0, rel=1e-2)
    assert measure.write_pulse_ratio(wave, "v(wl)", "v(qb)", "v(q)", 2 * NS, VDD) == \
        pytest.approx(3.0, rel=1e-2)


def test_write_pulse_ratio_below_one_and_lost_write():
    wordline = pulse(3 * NS - 50 * PS, 3.1 * NS - 50 * PS)
    q = VDD - ramp(3.1 * NS, 0.0, VDD, length=200 * PS)
    qb = ramp(3.1 * NS, 0.0, VDD, length=200 * PS)
    assert measure.write_pulse_ratio(wave_of(wl=wordline, q=q, qb=qb), "v(wl)", "v(q)", "v(qb)",
                                     2 * NS, VDD) == pytest.approx(0.5, rel=1e-2)
    held = wave_of(wl=wordline, q=np.full_like(TIME, VDD), qb=np.zeros_like(TIME))
    with pytest.raises(MeasurementError):
        measure.write_pulse_ratio(held, "v(wl)", "v(q)", "v(qb)", 2 * NS, VDD)


def test_edge_time_and_pulse_fall():
    wave = read_wave()
    assert measure.edge_time(wave, "v(wl)", "rise", EDGES[0], VDD / 2) == \
        pytest.approx(2.6 * NS, abs=PS)
    assert measure.pulse_fall(wave, "v(wl)", EDGES[0], VDD) == pytest.approx(3.2 * NS, abs=PS)
    # a pulse that started before the edge is not this access's pulse
    with pytest.raises(MeasurementError):
        measure.pulse_fall(wave, "v(wl)", 2.7 * NS, VDD)
