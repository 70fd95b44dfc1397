import math
import random
from pathlib import Path

import numpy
import pytest

from model import ring
from model.jitter import TransmitJitter
from model.lane import WORD_S, LaneModel, eye_centre_error_ui
from model.ring import CLOCK_PERIOD_S, UI_S, RingTable

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]
RX_PERIOD_S = 2 * CLOCK_PERIOD_S


@pytest.fixture(scope="module")
def tt():
    return RingTable.from_csv(CASES / "ring_table_tt_025C_1v80.csv")


class Link:
    """A lane fed with seeded random words, each sent a few words ahead of the word asked for."""

    def __init__(self, lane, seed=7):
        self.lane = lane
        self.draw = random.Random(seed)
        self.sent = []
        self.edges = []
        self.received = []

    def run(self, words, ahead=4, actions=None):
        for _ in range(words):
            while len(self.sent) < 8 * (len(self.received) // 8 + ahead):
                bits = [self.draw.randrange(2) for _ in range(8)]
                self.lane.send(len(self.sent) // 8 * WORD_S, bits)
                self.sent += bits
            edge, word = self.lane.next_word()
            self.edges.append(edge)
            self.received += word
        return self

    def shifts(self, first, last):
        """Every shift d with received[i] == sent[i + d] for i from first to last."""
        return [shift for shift in range(-40, 40)
                if all(0 <= i + shift < len(self.sent) and self.received[i] == self.sent[i + shift]
                       for i in range(first, last))]


# EYE CENTRE AND SKEW

def test_samples_at_the_eye_centre_read_every_bit(tt):
    link = Link(LaneModel(tt, skew_ui=0.0, word_parity=0)).run(400)
    assert len(link.shifts(200, len(link.received))) == 1


def test_later_sampling_reads_the_next_bit(tt):
    centre = Link(LaneModel(tt, skew_ui=0.0, word_parity=0)).run(300).shifts(200, 2400)
    later = Link(LaneModel(tt, skew_ui=0.6, word_parity=0)).run(300).shifts(200, 2400)
    earlier = Link(LaneModel(tt, skew_ui=-0.6, word_parity=0)).run(300).shifts(200, 2400)
    assert len(centre) == 1
    assert later == [centre[0] + 1]
    assert earlier == [centre[0] - 1]


def test_skew_puts_ck0_off_the_eye_centre(tt):
    for skew in (0.2, -0.3):
        lane = LaneModel(tt, skew_ui=skew, word_parity=0, transitions=True)
        edge = lane.ring_edge_s(40)
        instant = edge + lane.clock_delay_s
        position = (instant - lane.data_start_s) / UI_S
        assert position - round(position) == pytest.approx(skew, abs=1e-6)


def test_word_parity_moves_the_word_by_half(tt):
    even = Link(LaneModel(tt, word_parity=0)).run(200)
    odd = Link(LaneModel(tt, word_parity=1)).run(200)
    assert odd.edges[0] - even.edges[0] == pytest.approx(CLOCK_PERIOD_S, abs=1e-15)
    assert odd.shifts(100, 1500)[0] - even.shifts(100, 1500)[0] == 4


def test_divider_reset_moves_the_word_by_half(tt):
    link = Link(LaneModel(tt, word_parity=0)).run(100)
    before = link.shifts(200, 790)
    link.lane.reset_divider(1)
    link.run(100)
    assert link.edges[100] - link.edges[99] == pytest.approx(3 * CLOCK_PERIOD_S, abs=1e-15)
    assert link.shifts(900, 1500) == [before[0] + 4]  # one ring period's bits are not presented


def test_rx_clock_edges_of_a_settled_ring(tt):
    link = Link(LaneModel(tt, word_parity=0, clock_delay_s=0.7e-9)).run(50)
    for count, edge in enumerate(link.edges):
        assert edge == pytest.approx((2 + 2 * count) * CLOCK_PERIOD_S + UI_S + 0.7e-9, abs=1e-15)


# CODES, BAND AND INJECTION

@pytest.mark.parametrize("corner", CORNERS)
def test_settled_code_moves_ck0_by_the_table_phase(corner):
    table = RingTable.from_csv(CASES / f"ring_table_{corner}.csv")
    for code in (table.locked_codes[0], 20, 44, table.locked_codes[-1]):
        lane = LaneModel(table, word_parity=0)
        lane.set_detune(code, 0.0)
        edge = lane.ring_edge_s(1000)
        lag_ui = (edge - 1000 * CLOCK_PERIOD_S) / UI_S
        assert lag_ui == pytest.approx(table.phase_ui[code], abs=0.005), code


def test_code_step_follows_the_lag(tt):
    lane = LaneModel(tt, settling_tau_s=30e-9)
    start = lane.frequency_hz(10e-9)
    lane.set_detune(20, 10e-9)
    target = tt.free_running_hz[20]
    assert (lane.frequency_hz(40e-9) - start) / (target - start) == pytest.approx(0.632, abs=1e-3)
    assert lane.frequency_hz(10e-6) == pytest.approx(target, rel=1e-12)


def test_code_step_without_a_given_lag_uses_the_table(tt):
    lane = LaneModel(tt)
    lane.set_detune(7, 0.0)
    assert lane.frequency_tau_s == tt.settling_taus_s[7]


def test_band_frequency(tt):
    lane = LaneModel(tt, frequency_scale=1.05)
    assert lane.band_frequency_hz(tt.band, 32) == pytest.approx(tt.free_running_hz[32] * 1.05)
    assert lane.band_frequency_hz(tt.band + 10, 40) == pytest.approx(
        tt.free_running_hz[40] * 1.05 * (114 + tt.band + 10) / (114 + tt.band))


def ring_frequency_hz(lane, first, last):
    start = lane.ring_edge_s(first)
    return (last - first) / (lane.ring_edge_s(last) - start)


def test_injection_off_runs_free(tt):
    lane = LaneModel(tt)
    lane.set_injection(False, 0.0)
    lane.set_band(tt.band + 6, 0.0)
    expected = lane.band_frequency_hz(tt.band + 6, 32)
    assert ring_frequency_hz(lane, 200, 4200) == pytest.approx(expected, rel=1e-6)
    lane = LaneModel(tt)
    lane.set_injection(False, 0.0)
    lane.set_band(tt.band + 6, 0.0)
    link = Link(lane).run(600)
    rx = (len(link.edges) - 101) / (link.edges[-1] - link.edges[100])
    assert rx == pytest.approx(expected / 2, rel=1e-3)


def test_free_ring_edges_are_even(tt):
    lane = LaneModel(tt)
    lane.set_detune(60, 0.0)
    lane.set_injection(False, 0.0)
    period = 1 / lane.band_frequency_hz(tt.band, 60)
    previous = lane.ring_edge_s(100)
    for cycle in range(101, 1000):
        edge = lane.ring_edge_s(cycle)
        assert edge - previous == pytest.approx(period, rel=1e-6)
        previous = edge


def test_injection_off_and_on_keeps_the_edges_and_locks_again(tt):
    lane = LaneModel(tt)
    lane.set_detune(20, 0.0)
    previous = lane.ring_edge_s(0)
    for cycle in range(1, 3000):
        if cycle == 400:
            lane.set_injection(False, previous)
        if cycle == 1400:
            lane.set_injection(True, previous)
        edge = lane.ring_edge_s(cycle)
        assert 0.9 * CLOCK_PERIOD_S < edge - previous < 1.1 * CLOCK_PERIOD_S
        previous = edge
    lag_ui = (previous - 2999 * CLOCK_PERIOD_S) / UI_S
    assert math.remainder(lag_ui - tt.phase_ui[20], 4) == pytest.approx(0.0, abs=0.005)


def test_unlocked_code_slips_at_the_beat(tt):
    lane = LaneModel(tt)
    lane.set_detune(60, 0.0)
    detune = ring.detune(tt.free_running_hz[60], ring.CLOCK_HZ, tt.offset_hz)
    beat = ring.beat_frequency_hz(detune, tt.lock_range)
    assert beat > 10e6
    assert ring_frequency_hz(lane, 200, 4200) == pytest.approx(ring.CLOCK_HZ + beat, rel=1e-3)
    lane = LaneModel(tt)
    lane.set_detune(0, 0.0)
    assert ring_frequency_hz(lane, 200, 4200) < ring.CLOCK_HZ


def test_locked_codes_hold_the_clock(tt):
    for code in (tt.locked_codes[0], tt.locked_codes[-1]):
        lane = LaneModel(tt)
        lane.set_detune(code, 0.0)
        assert ring_frequency_hz(lane, 400, 2400) == pytest.approx(ring.CLOCK_HZ, rel=1e-6)


def test_ring_that_never_locks(tt):
    lane = LaneModel(tt, locks=False)
    shifted = 1.15 * (tt.free_running_hz[32] - tt.offset_hz)
    assert ring_frequency_hz(lane, 100, 4100) == pytest.approx(shifted, rel=1e-6)
    lane.set_injection(False, 0.0)
    assert ring_frequency_hz(lane, 4200, 8200) == pytest.approx(1.15 * tt.free_running_hz[32], rel=1e-6)


def test_stuck_line_reads_low(tt):
    link = Link(LaneModel(tt, transitions=False)).run(100)
    assert set(link.received) == {0}


def test_one_boundary_table(tt):
    clipped = tt.clipped(10, 40)
    lane = LaneModel(clipped)
    lane.set_detune(45, 0.0)
    assert ring_frequency_hz(lane, 400, 4400) > ring.CLOCK_HZ * 1.001


# LINE

def test_asking_too_early_fails(tt):
    lane = LaneModel(tt)
    with pytest.raises(RuntimeError):
        lane.next_word()
    lane.send(0.0, 0xA5)
    for _ in range(2):
        lane.next_word()
    with pytest.raises(RuntimeError):
        for _ in range(4):
            lane.next_word()


def test_words_must_arrive_in_order(tt):
    lane = LaneModel(tt)
    lane.send(0.0, 0)
    with pytest.raises(ValueError):
        lane.send(2 * WORD_S, 0)
    with pytest.raises(ValueError):
        lane.send(WORD_S + 1e-9, 0)
    with pytest.raises(ValueError):
        lane.send(WORD_S, [0, 1, 2, 0, 0, 0, 0, 0])
    lane.send(WORD_S, [0, 1, 1, 0, 0, 0, 0, 0])


def test_word_as_an_integer_is_bit_zero_first(tt):
    lane = LaneModel(tt)
    lane.send(0.0, 0b00000110)
    assert [lane.bit(index) for index in range(8)] == [0, 1, 1, 0, 0, 0, 0, 0]


def test_same_seed_same_words(tt):
    first = Link(LaneModel(tt, seed=4, closure_s=40e-12, skew_ui=0.5)).run(100)
    second = Link(LaneModel(tt, seed=4, closure_s=40e-12, skew_ui=0.5)).run(100)
    assert first.received == second.received and first.edges == second.edges


def test_sampling_at_the_boundary_is_noisy(tt):
    link = Link(LaneModel(tt, skew_ui=0.5, closure_s=40e-12, word_parity=0)).run(300)
    errors = [min(sum(link.received[i] != link.sent[i + shift] for i in range(200, 2300))
                  for shift in (-16, -15))]
    assert errors[0] > 50


# HELPERS

def test_eye_centre_error(tt):
    assert eye_centre_error_ui(tt, 32, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert eye_centre_error_ui(tt, 32, 0.3) == pytest.approx(0.3, abs=1e-9)
    assert eye_centre_error_ui(tt, 32, 0.7) == pytest.approx(0.3, abs=1e-9)
    assert eye_centre_error_ui(tt, 20, -tt.phase_ui[20]) == pytest.approx(0.0, abs=1e-9)
    assert eye_centre_error_ui(tt, 20, 0.1 - tt.phase_ui[20]) == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(ValueError):
        eye_centre_error_ui(tt, 60, 0.0)


# CLOCK JITTER

def edge_moves(table, jitter, code, cycles=range(100, 2100), injection=True):
    """Move of each ck0 edge with clock_jitter, and the rising edge's own delay in that period."""
    lanes = [LaneModel(table), LaneModel(table, clock_jitter=jitter)]
    for lane in lanes:
        lane.set_detune(code, 0.0)
        lane.set_injection(injection, 0.0)
    moves = [lanes[1].ring_edge_s(cycle) - lanes[0].ring_edge_s(cycle) for cycle in cycles]
    return numpy.array(moves), numpy.array([jitter.at(4 * cycle) for cycle in cycles])


def rms(values):
    return float(numpy.sqrt(numpy.mean(numpy.square(values))))


def test_white_clock_jitter_spreads_the_edges(tt):
    moves, _ = edge_moves(tt, TransmitJitter("white", 5e-12, seed=3), 32)
    assert 0.5e-12 < rms(moves) < 5e-12


@pytest.mark.parametrize("code", [17, 32, 45])
def test_slow_clock_jitter_moves_the_edges_with_the_clock(tt, code):
    # The tap phase falls 0.5 to 1.7 times as fast against theta here as one period a turn, and the edge must
    # still follow a slow clock delay one for one.
    moves, clock = edge_moves(tt, TransmitJitter("sine", 10e-12, 100e3), code)
    assert numpy.max(numpy.abs(clock)) > 10e-12
    assert numpy.max(numpy.abs(moves - clock)) < 0.15e-12


def test_clock_jitter_far_past_the_ring_bandwidth_barely_moves_the_edges(tt):
    # The rising edges alternate by twice 14.1 ps at 200 MHz; the ring's pole near 25 MHz passes about a fifth.
    moves, clock = edge_moves(tt, TransmitJitter("sine", 10e-12, 200e6), 17)
    assert rms(clock) == pytest.approx(14.14e-12, rel=1e-3)
    assert 0.1 < rms(moves) / rms(clock) < 0.3


def test_clock_jitter_inside_the_ring_bandwidth_is_tracked(tt):
    moves, clock = edge_moves(tt, TransmitJitter("sine", 10e-12, 2e6), 17)
    assert rms(moves - clock) < 0.15 * rms(clock)
    assert rms(moves) == pytest.approx(rms(clock), rel=0.05)


def test_free_ring_ignores_clock_jitter(tt):
    # The ring leaves the clock where the clock's first edge had put it, and stays there.
    moves, clock = edge_moves(tt, TransmitJitter("white", 10e-12, seed=3), 32, range(100, 400), injection=False)
    assert numpy.ptp(moves) < 1e-15
    assert numpy.ptp(clock) > 30e-12


def test_clock_jitter_across_injection_off_and_on_keeps_the_edges(tt):
    lane = LaneModel(tt, clock_jitter=TransmitJitter("white", 10e-12, seed=3))
    lane.set_detune(20, 0.0)
    previous = lane.ring_edge_s(0)
    steps = []
    for cycle in range(1, 3000):
        if cycle == 1000:
            lane.set_injection(False, cycle * CLOCK_PERIOD_S)
        if cycle == 2000:
            lane.set_injection(True, cycle * CLOCK_PERIOD_S)
        edge = lane.ring_edge_s(cycle)
        steps.append(edge - previous)
        previous = edge
    assert max(abs(step - CLOCK_PERIOD_S) for step in steps[100:990]) < 0.1e-9
    assert max(abs(step - CLOCK_PERIOD_S) for step in steps[2400:]) < 0.1e-9
    assert math.remainder((previous - 2999 * CLOCK_PERIOD_S) / UI_S - tt.phase_ui[20], 4) == (
        pytest.approx(0.0, abs=0.1))


@pytest.mark.parametrize("skew", [-2.0, 0.0, 2.0])
def test_words_sent_by_the_previous_edge_are_enough(tt, skew):
    lane = LaneModel(tt, skew_ui=skew)
    draw = random.Random(1)
    now, sent = 0.0, 0
    for count in range(600):
        while sent * WORD_S <= now:
            lane.send(sent * WORD_S, draw.randrange(256))
            sent += 1
        if count == 200:
            lane.set_detune(62, now)
        if count == 400:
            lane.set_detune(3, now)
        edge, _ = lane.next_word()
        assert edge > now
        now = edge
