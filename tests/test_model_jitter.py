import math

import numpy
import pytest

from model.jitter import BLOCK, TransmitJitter
from model.ring import UI_S

SLOTS = 3 * BLOCK + 100


def values(jitter, count=SLOTS):
    return numpy.array([jitter.at(slot) for slot in range(count)])


def test_white_jitter_has_its_rms_and_no_memory():
    found = values(TransmitJitter("white", 10e-12, seed=4))
    assert numpy.std(found) == pytest.approx(10e-12, rel=0.03)
    assert abs(numpy.mean(found)) < 0.3e-12
    assert abs(numpy.corrcoef(found[:-1], found[1:])[0, 1]) < 0.04


def test_lowpass_jitter_follows_its_pole():
    corner = 20e6
    found = values(TransmitJitter("lowpass", 10e-12, corner, seed=4), 40 * BLOCK)
    pole = math.exp(-2 * math.pi * corner * UI_S)
    assert numpy.std(found) == pytest.approx(10e-12, rel=0.08)
    assert numpy.corrcoef(found[:-1], found[1:])[0, 1] == pytest.approx(pole, abs=0.003)
    # the correlation falls by the pole a slot, across the blocks too
    lag = 40
    assert numpy.corrcoef(found[:-lag], found[lag:])[0, 1] == pytest.approx(pole ** lag, abs=0.05)
    assert found[BLOCK] - pole * found[BLOCK - 1] == pytest.approx(0.0, abs=5 * 10e-12 * math.sqrt(1 - pole ** 2))


def test_sine_jitter_at_known_slots():
    jitter = TransmitJitter("sine", 10e-12, 200e6)
    # 200 MHz turns by pi / 4 a UI
    expected = [10e-12 * math.sqrt(2) * math.cos(math.pi * slot / 4) for slot in range(16)]
    assert [jitter.at(slot) for slot in range(16)] == pytest.approx(expected, abs=1e-20)
    shifted = TransmitJitter("sine", 10e-12, 200e6, phase_rad=math.pi / 2)
    assert shifted.at(0) == pytest.approx(0.0, abs=1e-20)
    assert shifted.at(2) == pytest.approx(-10e-12 * math.sqrt(2), rel=1e-12)


def test_one_seed_gives_one_sequence_in_any_order():
    for spectrum, frequency in (("white", None), ("lowpass", 2e6)):
        forward = values(TransmitJitter(spectrum, 10e-12, frequency, seed=9))
        backward = TransmitJitter(spectrum, 10e-12, frequency, seed=9)
        again = [backward.at(slot) for slot in reversed(range(SLOTS))][::-1]
        assert numpy.array_equal(forward, again)
        other = values(TransmitJitter(spectrum, 10e-12, frequency, seed=10))
        assert not numpy.array_equal(forward, other)


def test_zero_rms_is_no_jitter():
    for spectrum, frequency in (("white", None), ("lowpass", 2e6), ("sine", 1e6)):
        assert not numpy.any(values(TransmitJitter(spectrum, 0.0, frequency), 500))


@pytest.mark.parametrize("arguments", [
    ("pink", 10e-12),
    ("White", 10e-12),
    ("white", -1e-12),
    ("white", float("nan")),
    ("white", "10 ps"),
    ("white", 10e-12, 2e6),
    ("lowpass", 10e-12),
    ("lowpass", 10e-12, 0.0),
    ("lowpass", 10e-12, -2e6),
    ("lowpass", 10e-12, 1e9),
    ("sine", 10e-12, float("inf")),
    ("sine", -10e-12, 1e6),
])
def test_garbled_spectrum_or_rms_fails(arguments):
    with pytest.raises(ValueError):
        TransmitJitter(*arguments)


def test_slot_must_be_a_whole_number_from_zero():
    jitter = TransmitJitter("white", 10e-12)
    for slot in (-1, 2.5, "3", None):
        with pytest.raises(ValueError):
            jitter.at(slot)
