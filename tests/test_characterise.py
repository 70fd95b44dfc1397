import math

import numpy
import pytest

from model.ring import RingTable
from santilo import characterise, tables
from santilo.measure import MeasurementError

CENTRE = 418e6
LOCK_RANGE = 40e6
CODES = [0, 4, 8, 16, 24, 28, 31, 32, 33, 36, 40, 48, 56, 63]


def frequency(code):
    return 370e6 + 1.4e6 * code + 0.004e6 * code * code


def adler_ui(code, centre=CENTRE, lock_range=LOCK_RANGE):
    return -2 / math.pi * math.asin((frequency(code) - centre) / lock_range)


def measured(codes=CODES, centre=CENTRE, lock_range=LOCK_RANGE):
    free = {code: frequency(code) for code in codes}
    phases = {}
    for code in codes:
        inside = abs(free[code] - centre) < lock_range
        phases[code] = adler_ui(code, centre, lock_range) - adler_ui(32, centre, lock_range) if inside else None
    return free, phases


# LOCK EDGES

def test_lock_edges_lie_midway_between_the_last_locked_and_first_unlocked_codes():
    free, phases = measured()
    assert phases[4] is None and phases[8] is not None and phases[48] is not None and phases[56] is None
    (low, low_half), (high, high_half) = characterise.lock_edges(free, phases)
    assert low == pytest.approx((frequency(4) + frequency(8)) / 2)
    assert low_half == pytest.approx((frequency(8) - frequency(4)) / 2)
    assert high == pytest.approx((frequency(48) + frequency(56)) / 2)
    assert low < CENTRE - LOCK_RANGE + 2 * low_half and high > CENTRE + LOCK_RANGE - 2 * high_half


def test_lock_edges_stop_at_the_first_unlocked_code_and_miss_a_side_that_stays_locked():
    free, phases = measured(lock_range=2 * LOCK_RANGE)
    low, high = characterise.lock_edges(free, phases)
    assert low is None and high is None
    free, phases = measured()
    phases[40] = None
    assert characterise.lock_edges(free, phases)[1][0] == pytest.approx((frequency(36) + frequency(40)) / 2)


def test_lock_edges_reject_missing_input():
    free, phases = measured()
    with pytest.raises(MeasurementError):
        characterise.lock_edges(free, phases | {32: None})
    with pytest.raises(MeasurementError):
        characterise.lock_edges({code: value for code, value in free.items() if code != 33}, phases)


# ANCHORED PHASES

def test_anchored_phases_start_from_the_anchor_and_stop_at_the_first_unlocked_code():
    ui, period = 625e-12, 2.5e-9
    lags = {16: 1.2e-9, 15: 1.23e-9, 8: 1.55e-9, 4: None, 0: 1.9e-9}
    found = characterise.anchored_phases(lags, 0.5, ui, period)
    assert found[16] == pytest.approx(0.5)
    assert found[15] == pytest.approx(0.548)
    assert found[8] == pytest.approx(1.06)
    assert found[4] is None and found[0] is None

    # an earlier lag that wraps to the end of the period still counts from the anchor
    high = characterise.anchored_phases({48: 0.02e-9, 52: 2.4825e-9, 56: 2.42e-9}, -0.38, ui, period)
    assert high[52] == pytest.approx(-0.38 - 0.06)
    assert high[56] == pytest.approx(-0.38 - 0.16)


def test_anchored_phases_need_a_locked_anchor():
    with pytest.raises(MeasurementError):
        characterise.anchored_phases({16: None, 15: 1.2e-9}, 0.5, 625e-12, 2.5e-9)
    with pytest.raises(MeasurementError):
        characterise.anchored_phases({}, 0.5, 625e-12, 2.5e-9)


# RING TABLE

def built_table(tmp_path, theta=True):
    free, phases = measured()
    rows = characterise.table_rows(free, phases, {}, CENTRE if theta else None, LOCK_RANGE if theta else None)
    path = tmp_path / "table.csv"
    tables.write(path, ["Ring table at tt_025C_1v80: --corner tt_025C_1v80, band code 49."], rows)
    return RingTable.from_csv(path), rows, free, phases


def test_table_keeps_measured_codes_and_follows_adler_between(tmp_path):
    table, rows, free, phases = built_table(tmp_path)
    for code, value in phases.items():
        assert table.locked[code] == (value is not None)
        if value is not None:
            assert table.phase_ui[code] == pytest.approx(value, abs=1e-4)
    for code in (12, 20, 26, 38, 44):
        assert table.phase_ui[code] == pytest.approx(adler_ui(code) - adler_ui(32), abs=0.01)
    assert float(rows[20][5]) == pytest.approx((free[16] + free[24]) / 2e6, abs=1e-3)


def test_table_without_theta_interpolates_in_frequency(tmp_path):
    table, _, free, phases = built_table(tmp_path, theta=False)
    share = (table.free_running_hz[20] - frequency(16)) / (frequency(24) - frequency(16))
    assert table.phase_ui[20] == pytest.approx(phases[16] + share * (phases[24] - phases[16]), abs=1e-3)


def test_table_locks_unmeasured_codes_inside_the_measured_edges(tmp_path):
    table, _, free, phases = built_table(tmp_path)
    (low, low_half), (high, high_half) = characterise.lock_edges(free, phases)
    for code in range(64):
        if code not in CODES:
            inside = low < float(numpy.interp(code, CODES, [free[c] for c in CODES])) < high
            assert table.locked[code] == inside
    assert table.lock_range_hz == pytest.approx((high - low) / 2, abs=(low_half + high_half) / 2)
    assert table.lock_range_hz == pytest.approx(LOCK_RANGE, rel=0.1)


def test_table_needs_both_end_codes():
    free, phases = measured()
    del free[63]
    with pytest.raises(MeasurementError):
        characterise.table_rows(free, phases, {}, CENTRE, LOCK_RANGE)


# SETTLING

def test_settling_time_constant_round_trip(tmp_path):
    table, _, _, _ = built_table(tmp_path)
    for tau in (10e-9, 30e-9):
        spread = table.step_lag_spread_ps(32, 31, 60e-9, tau)
        assert characterise.settling_tau_s(table, 32, 31, 60e-9, spread) == pytest.approx(tau, rel=0.02)
    slow = table.step_lag_spread_ps(32, 31, 60e-9, 40e-9)
    assert characterise.settling_tau_s(table, 32, 31, 60e-9, slow) > 2 * 15e-9


# SLICER

def edge_waveform(time, at, level_from, level_to, edge=50e-12):
    return level_from + (level_to - level_from) * numpy.clip((time - at) / edge + 0.5, 0, 1)


def test_decisions_read_the_side_that_falls_and_its_delay():
    vdd, period = 1.8, 2.5e-9
    time = numpy.arange(0, 10e-9, 1e-12)
    clock = numpy.zeros_like(time)
    positive = numpy.full_like(time, vdd)
    negative = numpy.full_like(time, vdd)
    for cycle, bit in enumerate([1, 0, 1]):
        rise = 1e-9 + cycle * period
        clock += edge_waveform(time, rise, 0, vdd) - edge_waveform(time, rise + period / 2, 0, vdd)
        side = positive if bit else negative
        side -= edge_waveform(time, rise + 120e-12 + 10e-12 * cycle, 0, vdd)
        side += edge_waveform(time, rise + period / 2 + 50e-12, 0, vdd)
    found = characterise.decisions(time, clock, positive, negative, vdd)
    assert [bit for _, bit, _ in found] == [1, 0, 1]
    assert [delay for *_, delay in found] == pytest.approx([120e-12, 130e-12, 140e-12], abs=1e-12)
    with pytest.raises(MeasurementError):
        characterise.decisions(time, clock, numpy.full_like(time, vdd), numpy.full_like(time, vdd), vdd)


def test_sweep_by_sense_gathers_each_slicers_edges_by_their_cycle():
    ui, period, start = 625e-12, 2.5e-9, 2.5e-9
    plan = [(2, 0, -5e-12, True), (2, 1, 0.0, False), (2, 2, 5e-12, True), (2, 3, 10e-12, False),
            (3, 0, 15e-12, True), (3, 1, 20e-12, False)]
    decided = {slicer: [] for slicer in range(4)}
    for cycle, slicer, offset, rising in plan:
        rise = start + cycle * period + slicer * ui
        decided[slicer].append((rise, int(rising) if offset < 8e-12 else int(not rising), 100e-12 + offset))
    decided[3].append((start + 5 * period + 3 * ui, 1, 90e-12))  # a decision no edge was planned for
    found = characterise.sweep_by_sense(plan, decided, start, period, ui)
    offsets, bits, delays = found[True]
    assert offsets == pytest.approx((-5e-12, 5e-12, 15e-12)) and bits == (1, 1, 0)
    assert delays == pytest.approx((95e-12, 105e-12, 115e-12))
    offsets, bits, delays = found[False]
    assert offsets == pytest.approx((0.0, 10e-12, 20e-12)) and bits == (0, 1, 1)
    assert delays == pytest.approx((100e-12, 110e-12, 120e-12))

    # decisions a period late leave the first planned cycle without one
    shifted = dict(decided)
    shifted[0] = [(rise + period, bit, delay) for rise, bit, delay in decided[0]]
    with pytest.raises(MeasurementError):
        characterise.sweep_by_sense(plan, shifted, start, period, ui)
    del decided[1][0]
    with pytest.raises(MeasurementError):
        characterise.sweep_by_sense(plan, decided, start, period, ui)


def sweep(flip, width, rising=True):
    offsets = numpy.arange(-60e-12, 61e-12, 2e-12)
    new, old = (1, 0) if rising else (0, 1)
    bits = numpy.where(offsets < flip, new, old)
    delays = 150e-12 + numpy.where(numpy.abs(offsets - flip) < width / 2, 40e-12, 0.0)
    return offsets, bits, delays


def test_aperture_finds_flip_and_width_either_way():
    for rising in (True, False):
        flip, width, settled = characterise.aperture(*sweep(5e-12, 12e-12, rising), rising, 20e-12)
        assert flip == pytest.approx(5e-12, abs=1.1e-12)
        assert width == pytest.approx(12e-12, abs=2.1e-12)
        assert settled == pytest.approx(150e-12)
    offsets, bits, delays = sweep(-7e-12, 24e-12)
    assert characterise.aperture(offsets[::-1], bits[::-1], delays[::-1], True, 20e-12)[1] == pytest.approx(
        24e-12, abs=2.1e-12)


def test_aperture_rejects_a_sweep_that_never_flips_or_flips_twice():
    offsets, bits, delays = sweep(5e-12, 12e-12)
    with pytest.raises(MeasurementError):
        characterise.aperture(offsets, numpy.ones_like(bits), delays, True, 20e-12)
    twice = bits.copy()
    twice[-3] = 1
    with pytest.raises(MeasurementError):
        characterise.aperture(offsets, twice, delays, True, 20e-12)
    with pytest.raises(MeasurementError):
        characterise.aperture(offsets, bits, delays, False, 20e-12)


# CLOCK PAD TO DECISION

def test_pad_delays_pick_the_decision_near_the_expected_one():
    period = 2.5e-9
    pads = numpy.arange(5) * period
    decisions = pads + 0.7e-9 + numpy.array([0, 1, 0, 1, 0]) * 1e-12
    delay, spread = characterise.pad_delays(pads, decisions, period, 0.6e-9)
    assert delay == pytest.approx(0.7004e-9, abs=1e-13)
    assert spread == pytest.approx(1e-12)
    later, _ = characterise.pad_delays(pads, decisions, period, 0.7e-9 + period)
    assert later - delay == pytest.approx(period, abs=1e-13)
    with pytest.raises(MeasurementError):
        characterise.pad_delays(pads[:1], decisions, period, 0.7e-9)


def test_pin_delays_split_the_pad_to_decision_delay_at_the_pin():
    period = 2.5e-9
    pads = numpy.arange(6) * period + 0.1e-9
    pins = pads + 1.232e-9
    decisions = pins + 45e-12
    to_pin, to_decision = characterise.pin_delays(pads, pins, decisions, period, 1.3e-9, 200e-12)
    assert to_pin == pytest.approx(1.232e-9, abs=1e-15)
    assert to_decision == pytest.approx(45e-12, abs=1e-15)

    # the quarter phases' pins all rise in every period, so the last rise before the decision is taken
    others = numpy.sort(numpy.concatenate([pins, pins + 625e-12, pins - 625e-12]))
    assert characterise.pin_delays(pads, others, decisions, period, 1.3e-9, 200e-12)[0] == pytest.approx(1.232e-9)


def test_pin_delays_reject_a_decision_with_no_pin_before_it():
    period = 2.5e-9
    pads = numpy.arange(6) * period
    decisions = pads + 1.3e-9
    with pytest.raises(MeasurementError):
        characterise.pin_delays(pads, pads + 0.9e-9, decisions, period, 1.3e-9, 200e-12)
    with pytest.raises(MeasurementError):
        characterise.pin_delays(pads, [], decisions, period, 1.3e-9, 200e-12)


def test_source_delay_on_the_circle_of_a_period():
    period = 2.5e-9
    pads = 2.5e-9 + numpy.arange(8) * period + 0.7262e-9 + numpy.array([1, -1] * 4) * 1e-12
    assert characterise.source_delay(pads, 2.5e-9, period) == pytest.approx(0.7262e-9, abs=1e-15)
    # a delay just short of a period does not average to half a period
    late = 2.5e-9 + numpy.arange(8) * period + period - 1e-12 + numpy.array([1, -1] * 4) * 2e-12
    assert characterise.source_delay(late, 2.5e-9, period) == pytest.approx(period - 1e-12, abs=1e-14)
    with pytest.raises(MeasurementError):
        characterise.source_delay(pads[:1], 2.5e-9, period)
    with pytest.raises(MeasurementError):
        characterise.source_delay(pads + numpy.arange(8) * 0.1e-9, 2.5e-9, period)


def test_sampling_delays_remove_the_tap_and_the_locked_phase():
    ui = 625e-12
    phases = {16: 0.513, 32: 0.0, 48: -0.383}
    errors = [3e-12, 5e-12, -3e-12, -1e-12]
    pins = {(code, tap): 1.2e-9 + (tap + phase) * ui + errors[tap] for code, phase in phases.items()
            for tap in range(4)}
    delay, spacing = characterise.sampling_delays(pins, phases, 34.5e-12, ui)
    assert delay == pytest.approx(1.2355e-9, abs=1e-16)
    assert spacing == pytest.approx([2e-12, 4e-12, -4e-12, -2e-12], abs=1e-16)
    with pytest.raises(MeasurementError):
        characterise.sampling_delays(pins, {16: 0.513, 32: 0.0}, 34.5e-12, ui)
    del pins[(48, 2)]
    with pytest.raises(MeasurementError):
        characterise.sampling_delays(pins, phases, 34.5e-12, ui)
    with pytest.raises(MeasurementError):
        characterise.sampling_delays({}, phases, 34.5e-12, ui)
