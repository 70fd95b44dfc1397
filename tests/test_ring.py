import math

import numpy
import pytest

from santilo import ring


def square(frequency, delay, time):
    return numpy.sin(2 * math.pi * frequency * (time - delay))


TIME = numpy.linspace(0, 20e-9, 40001)


def test_crossings_of_a_sine():
    edges = ring.crossings(TIME, square(400e6, 100e-12, TIME))
    assert edges[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert numpy.diff(edges) == pytest.approx(2.5e-9, abs=0.1e-12)


def test_period_catches_a_factor_of_two():
    assert ring.period(ring.crossings(TIME, square(400e6, 0, TIME))) == pytest.approx(2.5e-9, rel=1e-4)
    assert ring.period(ring.crossings(TIME, square(800e6, 0, TIME))) == pytest.approx(1.25e-9, rel=1e-4)


def test_lag_has_the_right_sense():
    clock = ring.crossings(TIME, square(400e6, 0, TIME))
    late = ring.crossings(TIME, square(400e6, 300e-12, TIME))
    assert numpy.mean(ring.lags(clock, late, 5e-9)) == pytest.approx(300e-12, abs=0.1e-12)
    assert numpy.mean(ring.lags(late, clock, 5e-9)) == pytest.approx(2.2e-9, abs=0.1e-12)


def test_locked_rejects_a_slipping_ring():
    clock = ring.crossings(TIME, square(400e6, 0, TIME))
    assert ring.locked(clock, ring.crossings(TIME, square(400e6, 50e-12, TIME)), 5e-9)
    assert not ring.locked(clock, ring.crossings(TIME, square(410e6, 50e-12, TIME)), 5e-9)


def test_spacing_error_is_the_worst_of_four():
    assert ring.spacing_error([630e-12, 620e-12, 625e-12, 625e-12], 2.5e-9) == pytest.approx(5e-12)
    assert ring.spacing_error([625e-12, 625e-12, 611e-12, 639e-12], 2.5e-9) == pytest.approx(14e-12)
    with pytest.raises(ValueError):
        ring.spacing_error([625e-12] * 3, 2.5e-9)


def test_spacings_in_order():
    phases = [ring.crossings(TIME, square(400e6, delay, TIME)) for delay in (0, 600e-12, 1250e-12, 1875e-12)]
    values = ring.spacings(*phases, 5e-9)
    assert values == pytest.approx([600e-12, 650e-12, 625e-12, 625e-12], abs=0.1e-12)


@pytest.mark.parametrize("centre, lock_range, offset", [(405e6, 35e6, 0.7), (395e6, 30e6, -1.2)])
def test_adler_fit_known_answer(centre, lock_range, offset):
    frequencies = [390e6, 400e6, 410e6]
    phases = [offset + math.asin((frequency - centre) / lock_range) for frequency in frequencies]
    fitted = ring.adler_fit(frequencies, phases)
    assert fitted[0] == pytest.approx(centre, rel=1e-6)
    assert fitted[1] == pytest.approx(lock_range, rel=1e-6)
    assert math.remainder(fitted[2] - offset, 2 * math.pi) == pytest.approx(0, abs=1e-6)


def test_adler_fit_order_does_not_matter():
    frequencies = [410e6, 390e6, 400e6]
    phases = [0.3 + math.asin((frequency - 402e6) / 33e6) for frequency in frequencies]
    assert ring.adler_fit(frequencies, phases)[0] == pytest.approx(402e6, rel=1e-6)


def test_adler_fit_rejects_garbled_input():
    with pytest.raises(ValueError):
        ring.adler_fit([390e6, 400e6], [0.1, 0.2])
    with pytest.raises(ValueError):
        ring.adler_fit([400e6, 400e6, 410e6], [0.1, 0.2, 0.3])


def test_count_window():
    assert ring.count(400e6) == 1024
    assert ring.count(200e6) == 512


def test_search_keeps_the_nearer_neighbour():
    # target 0.9 LSB above code 70: the search stops at 70 and keeps 71
    assert ring.search(lambda code: 1000 + 10 * (code - 70), target=1009) == 71
    # target 0.1 LSB above code 70 keeps 70
    assert ring.search(lambda code: 1000 + 10 * (code - 70), target=1001) == 70
    assert ring.search(lambda code: 900 + code, target=2000) == 127
    assert ring.search(lambda code: 900 + code, target=100) == 0


def test_interpolate_needs_rising_frequency():
    model = ring.interpolate([0, 64, 127], [300e6, 400e6, 480e6])
    assert model(64) == pytest.approx(400e6)
    with pytest.raises(ValueError):
        ring.interpolate([0, 64, 127], [480e6, 400e6, 300e6])
    with pytest.raises(ValueError):
        ring.interpolate([0, 64], [300e6, 400e6])


def test_crossings_reject_unequal_arrays():
    with pytest.raises(ValueError):
        ring.crossings(TIME, TIME[:-1])
    with pytest.raises(ValueError):
        ring.period([1e-9, 2e-9])
