import random

import pytest

from model import sampling
from model.ring import UI_S

BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1]
FIRST_CENTRE_S = 3e-9


def decided(sample_s, closure_s=30e-12, aperture_s=22e-12, offset_s=0.0, seed=1):
    """Bit read from BITS at sample_s, with bit 0's eye centre at FIRST_CENTRE_S."""
    draw = random.Random(seed)
    later = sampling.later_bit(sample_s, FIRST_CENTRE_S)
    before, after = BITS[later - 1], BITS[later]
    boundary = FIRST_CENTRE_S + (later - 0.5) * UI_S
    crossing = sampling.UniformClosure(closure_s).crossing_s(boundary, before, after, draw)
    return sampling.sampled_bit(sample_s, crossing, before, after, draw, aperture_s, offset_s)


def centre_s(index):
    return FIRST_CENTRE_S + index * UI_S


def test_eye_centre_reads_its_bit():
    for index in range(1, len(BITS) - 1):
        assert decided(centre_s(index)) == BITS[index]


def test_later_and_earlier_samples_read_the_neighbours():
    for index in range(1, len(BITS) - 1):
        assert decided(centre_s(index) + 0.6 * UI_S) == BITS[index + 1]
        assert decided(centre_s(index) - 0.6 * UI_S) == BITS[index - 1]
        assert decided(centre_s(index) + 0.4 * UI_S) == BITS[index]
        assert decided(centre_s(index) - 0.4 * UI_S) == BITS[index]


def test_later_bit_of_the_nearest_boundary():
    assert sampling.later_bit(centre_s(4) - 0.01 * UI_S, FIRST_CENTRE_S) == 4
    assert sampling.later_bit(centre_s(4) + 0.49 * UI_S, FIRST_CENTRE_S) == 5
    assert sampling.later_bit(centre_s(4) + 0.51 * UI_S, FIRST_CENTRE_S) == 5
    assert sampling.later_bit(centre_s(4) + 1.01 * UI_S, FIRST_CENTRE_S) == 6


def test_aperture_gives_a_coin_toss():
    draw = random.Random(3)
    bits = [sampling.sampled_bit(1e-9 + 5e-12, 1e-9, 0, 1, draw, 22e-12) for _ in range(4000)]
    assert 0.45 < sum(bits) / len(bits) < 0.55
    assert sampling.sampled_bit(1e-9 + 12e-12, 1e-9, 0, 1, draw, 22e-12) == 1
    assert sampling.sampled_bit(1e-9 - 12e-12, 1e-9, 0, 1, draw, 22e-12) == 0
    assert sampling.sampled_bit(1e-9 + 10e-12, 1e-9, 0, 1, draw, 44e-12) in (0, 1)
    assert sampling.sampled_bit(1e-9, 1e-9, 1, 1, draw, 22e-12) == 1


def test_offset_delays_rising_and_advances_falling_crossings():
    draw = random.Random(0)
    assert sampling.sampled_bit(1e-9 + 20e-12, 1e-9, 0, 1, draw, 10e-12, offset_s=30e-12) == 0
    assert sampling.sampled_bit(1e-9 + 20e-12, 1e-9, 0, 1, draw, 10e-12, offset_s=0.0) == 1
    assert sampling.sampled_bit(1e-9 - 20e-12, 1e-9, 1, 0, draw, 10e-12, offset_s=30e-12) == 0
    assert sampling.sampled_bit(1e-9 - 20e-12, 1e-9, 1, 0, draw, 10e-12, offset_s=0.0) == 1


def test_crossings_spread_uniformly_over_the_closure():
    draw = random.Random(2)
    closure = sampling.UniformClosure(40e-12)
    moves = [closure.crossing_s(5e-9, 0, 1, draw) - 5e-9 for _ in range(20000)]
    assert max(moves) < 20e-12 and min(moves) > -20e-12
    assert max(moves) > 19.5e-12 and min(moves) < -19.5e-12
    assert sum(moves) / len(moves) == pytest.approx(0.0, abs=0.5e-12)
    inner = sum(abs(move) < 10e-12 for move in moves) / len(moves)
    assert inner == pytest.approx(0.5, abs=0.02)
    with pytest.raises(ValueError):
        sampling.UniformClosure(-1e-12)


def test_sample_near_a_boundary_follows_the_drawn_crossing():
    late = [decided(centre_s(2) + 0.5 * UI_S + 27e-12, seed=seed) for seed in range(200)]
    assert set(late) == {BITS[3]}
    near = [decided(centre_s(2) + 0.5 * UI_S + 5e-12, seed=seed) for seed in range(400)]
    assert 0 < sum(near) < len(near)


def test_sampling_instants_of_the_quarter_phases():
    for tap in range(4):
        instant = sampling.sampling_instant_s(10e-9, tap, 0.7e-9, 2e-12 * tap)
        assert instant == pytest.approx(10e-9 + tap * 625e-12 + 0.7e-9 + 2e-12 * tap, abs=1e-18)
